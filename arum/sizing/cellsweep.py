import math
import os
from dataclasses import dataclass

import numpy as np

from .. import bins, contacts, spice
from ..errors import CheckError, ToolError, UsageError

STATUSES = ("ok", "below sweep", "above sweep", "not run")


@dataclass(frozen=True)
class Sweep:
    low: float
    high: float
    step: float

    @property
    def count(self):
        return int(round((self.high - self.low) / self.step)) + 1

    @classmethod
    def around(cls, centre, half, step):
        low = round(math.floor((centre - half) / step) * step, 9)
        high = round(math.ceil((centre + half) / step) * step, 9)
        return cls(low, high, step)


@dataclass(frozen=True)
class Threshold:
    """Input where t crosses vdd/2 rising, or the sweep end it lies beyond, with the reason."""
    volts: float
    status: str

    @property
    def ok(self):
        return self.status == "ok"


def devices(kit, cell, index, stage, gate, out, supply="vdd"):
    lines = []
    for role, device, width, length, count, rail in (
            ("n", cell.nfet, cell.wn_um, cell.ln_um, cell.fingers_n, "0"),
            ("p", cell.pfet, cell.wp_um, cell.lp_um, cell.fingers_p, supply)):
        finger = kit.snap(width / count)
        size = f"l={length:g}{kit.geometry_unit} w={finger:g}{kit.geometry_unit} {kit.finger_parameter}=1"
        lines += contacts.device_lines(kit, f"{role}{index}_{stage}", device, width, length, count, out, gate, rail,
                                       size)
    return lines


def deck(kit, cells, point, sweep, name):
    """One DC sweep of a shared vin into every cell, both inverters, writing t of each."""
    if not cells:
        raise UsageError(f"deck {name}: no cells")
    for cell in cells:
        bins.check_cell(kit, cell)
    lines = [f"* arum size cell thresholds, {kit.name} {point.name}, {len(cells)} cells",
             spice.library(kit, point.process),
             f".temp {point.temp:g}",
             f"vdd vdd 0 {kit.vdd:g}",
             f"vin vin 0 {sweep.low:.6f}"]
    for index, cell in enumerate(cells, start=1):
        lines += devices(kit, cell, index, 1, "vin", f"m{index}")
        lines += devices(kit, cell, index, 2, f"m{index}", f"t{index}")
    lines += [".options klu", ".control",
              f"dc vin {sweep.low:.6f} {sweep.high:.6f} {sweep.step:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(f"v(t{k})" for k in range(1, len(cells) + 1)),
              "let rows = length(v(t1))", "print rows",
              ".endc", ".end", ""]
    return spice.Deck(name, "\n".join(lines))


def read_table(path, count, name):
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        raise ToolError(f"deck {name}: ngspice wrote no sweep to {path}")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"deck {name}: cannot read the sweep in {path} ({error})") from None
    if not header or any(_number(word) for word in header):
        raise spice.SpiceError(f"deck {name}: {path} has no line of vector names at its top")
    if len(header) != count + 1 or table.shape[1] != count + 1 or table.shape[0] < 2:
        raise spice.SpiceError(f"deck {name}: {path} holds {table.shape[1]} columns and {table.shape[0]} rows, "
                               f"not vin and {count} outputs")
    if not np.all(np.isfinite(table)):
        raise spice.SpiceError(f"deck {name}: {path} holds a value that is not a number")
    return table[:, 0], table[:, 1:]


def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossing(vin, t, half):
    """First rising crossing of half, linear between sweep steps."""
    if t[0] >= half:
        return Threshold(float(vin[0]), "below sweep")
    above = np.nonzero(t >= half)[0]
    if not len(above):
        return Threshold(float(vin[-1]), "above sweep")
    k = int(above[0])
    fraction = (half - t[k - 1]) / (t[k] - t[k - 1])
    return Threshold(float(vin[k - 1] + fraction * (vin[k] - vin[k - 1])), "ok")


def run(kit, cells, point, sweep, folder, name):
    """Thresholds of every cell at one point, in cell order."""
    text = deck(kit, cells, point, sweep, name)
    result = spice.run(kit, text, folder)
    vin, table = read_table(os.path.join(folder, "sweep.txt"), len(cells), name)
    if result["rows"] != len(vin):
        raise spice.SpiceError(f"deck {name}: the sweep file has {len(vin)} rows, ngspice reported "
                               f"{result['rows']:g}")
    return [crossing(vin, table[:, k], kit.vdd / 2) for k in range(len(cells))]


def currents(kit, cells, point, vin, folder, name="idd"):
    """Static supply current of every cell, both inverters, at one input voltage."""
    for cell in cells:
        bins.check_cell(kit, cell)
    lines = [f"* arum size static current, {kit.name} {point.name}, vin {vin:.6f} V",
             spice.library(kit, point.process),
             f".temp {point.temp:g}",
             f"vin vin 0 {vin:.6f}"]
    for index, cell in enumerate(cells, start=1):
        lines.append(f"vdd{index} vdd{index} 0 {kit.vdd:g}")
        for stage, gate, out in ((1, "vin", f"m{index}"), (2, f"m{index}", f"t{index}")):
            lines += devices(kit, cell, index, stage, gate, out, supply=f"vdd{index}")
    lines += [".options klu", ".control", "op"]
    lines += [f"let idd_{k} = -i(vdd{k})" for k in range(1, len(cells) + 1)]
    lines += [f"print idd_{k}" for k in range(1, len(cells) + 1)]
    lines += [".endc", ".end", ""]
    deck_text = spice.Deck(name, "\n".join(lines), tuple(f"idd_{k}" for k in range(1, len(cells) + 1)))
    result = spice.run(kit, deck_text, folder)
    found = [result[f"idd_{k}"] for k in range(1, len(cells) + 1)]
    for cell, value in zip(cells, found):
        if value < 0:
            raise CheckError(f"cell {cell.cell} draws {value * 1e6:.4g} uA at {point.name}, vin {vin:.4f} V, and a "
                             f"static current cannot be negative, so it was not measured; see {result.log}")
    return found


def mid_scale(first, last, count):
    """Input between the middle two thresholds of the line through the end cells."""
    return first + (last - first) / (count - 1) * (count // 2 + 0.5)
