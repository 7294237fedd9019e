import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from .. import bins, kits, netlist, spice
from ..encoder import LIBRARY
from ..errors import UsageError
from ..post import measure
from . import cellsweep

# the dc_ramp bench's step
STEP = 0.25e-3
MARGIN_LSB = 10


@dataclass(frozen=True)
class Run:
    seed: int
    missing: tuple
    dnl_lsb: float


@dataclass(frozen=True)
class Summary:
    runs: tuple

    @property
    def clean(self):
        return sum(1 for item in self.runs if not item.missing)

    @property
    def count(self):
        return len(self.runs)


def plain(kit):
    """The kit with ngspice's HSPICE mode unset, for the block decks.

    In that mode the hd cells take about 40 times as long a DC point. Every device of the block is one
    instance a finger, so the cells' thresholds are the same without it, but a seed draws other
    mismatch than it would in that mode."""
    init = tuple(line for line in kit.spiceinit if "ngbehavior" not in line)
    return replace(kit, spiceinit=init + ("unset ngbehavior",))


def span(cells, step=STEP):
    """Ramp from 10 LSB below cell 1's placed threshold to 10 LSB above the last cell's, on the step grid."""
    first, last = cells[0].vth_tt_v, cells[-1].vth_tt_v
    if not last > first:
        raise UsageError(f"cell {cells[-1].cell} is placed at {last:g} V, not above cell 1 at {first:g} V")
    margin = MARGIN_LSB * (last - first) / (len(cells) - 1)
    low = round(math.floor((first - margin) / step) * step, 9)
    high = round(math.ceil((last + margin) / step) * step, 9)
    return low, high


def check(kit, cells):
    if "tt" not in kit.mismatch_sections:
        raise UsageError(f"kit {kit.name} has no mismatch models at tt")
    if "stdcells" not in kit.extra:
        raise UsageError(f"kit {kit.name} has no {LIBRARY} cells, so the block has no encoder")
    cells = list(cells)
    if len(cells) != 2 ** measure.BITS - 1:
        raise UsageError(f"{len(cells)} cells given, the block has {2 ** measure.BITS - 1}")
    numbers = [item.cell for item in cells]
    if numbers != list(range(1, len(cells) + 1)):
        raise UsageError(f"cells are numbered {numbers[:4]}..., not 1 to {len(cells)} in order")
    for item in cells:
        bins.check_cell(kit, item)
    return cells


def deck(kit, cells, seed, name, step=STEP):
    """Whole block at tt, 27 C with mismatch: every cell as the sizing decks draw it, into the encoder."""
    cells = check(kit, cells)
    low, high = span(cells, step)
    count = len(cells)
    library = os.path.join(kits.expand(kit.extra["stdcells"]), "spice", f"{LIBRARY}.spice")
    thermometer = " ".join(f"t{k}" for k in range(1, count + 1))
    lines = [f"* arum block Monte Carlo, {kit.name} tt, 27 C, seed {seed}",
             f".lib {kit.model_path()} {kit.mismatch_sections['tt']}",
             f".include {library}",
             ".temp 27",
             f"vdd vdd 0 {kit.vdd:g}",
             f"vddq vddq 0 {kit.vdd:g}",
             f"vin vin 0 {low:.6f}"]

    # cells
    for index, item in enumerate(cells, start=1):
        lines += cellsweep.devices(kit, item, index, 1, "vin", f"m{index}", supply="vddq")
        lines += cellsweep.devices(kit, item, index, 2, f"m{index}", f"t{index}", supply="vddq")

    # encoder
    lines += netlist.encoder_netlist(cells).splitlines()
    lines.append(f"xencoder {thermometer} d0 d1 d2 d3 d4 vdd 0 tiq_encoder")

    bits = " + ".join(f"{2 ** bit} * (v(d{bit}) gt half)" for bit in range(measure.BITS))
    lines += [f".options klu seed={seed}",
              ".control",
              f"dc vin {low:.6f} {high:.6f} {step:.6g}",
              "let half = v(vdd) / 2",
              f"let code = {bits}",
              "let idd = -(i(vdd) + i(vddq))",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              f"wrdata {measure.SWEEP_FILE} code idd",
              "let rows = length(code)", "print rows",
              ".endc", ".end", ""]
    return spice.Deck(name, "\n".join(lines), ("rows",))


def measured(kit, cells, seed, folder, name, step=STEP):
    text = deck(kit, cells, seed, name, step)
    result = spice.run(plain(kit), text, folder)
    sweep = measure.read_sweep(os.path.join(folder, measure.SWEEP_FILE))
    measure.check_sweep(sweep, step, span(cells, step))
    if result["rows"] != len(sweep.vin):
        raise spice.SpiceError(f"deck {name}: the sweep file has {len(sweep.vin)} rows, ngspice reported "
                               f"{result['rows']:g}")
    return measure.transfer(sweep)


def run(kit, cells, runs, seed, work, jobs=1, progress=None):
    """Missing codes and worst DNL of the block in runs fixed-seed mismatch runs (seed, seed + 1, ...)."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise UsageError(f"--mc {runs}: at least one block run is needed")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise UsageError(f"seed {seed!r} must be a whole number of at least 1")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise UsageError(f"--jobs {jobs}: at least one ngspice run is needed")
    cells = check(kit, cells)

    def one(number):
        name = f"block_mc_{number:03d}"
        found = measured(kit, cells, seed + number, os.path.join(work, name), name)
        if progress:
            progress(name)
        return Run(seed + number, tuple(found.missing), float(abs(found.worst_dnl()[1])))

    with ThreadPoolExecutor(max_workers=min(jobs, runs)) as pool:
        return Summary(tuple(spice.gather([pool.submit(one, number) for number in range(runs)])))
