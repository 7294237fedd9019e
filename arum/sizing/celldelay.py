import math
import os
from dataclasses import dataclass

from .. import bins, contacts, kits, spice
from ..errors import UsageError
from ..sizes import CellSize
from ..templates import render, um

# diffusion beyond the gates as the sky130 generator (sky130A.tcl) draws it, diff_extension at an
# end column and twice gate_to_diffcont (0.145 um) between two gates
END_UM = 0.29
INTERIOR_UM = 0.29

# The generator draws multi-finger gates shorter than its min_effl (0.185 um) on the pitch of a
# 0.19 um gate. Interior columns grow by the difference and end columns by half of it.
PITCH_LENGTH_UM = 0.19

LOAD_F = 5e-15
STOP_NS = 20.0
HOLD_NS = 0.2
EDGE_NS = 0.02
STEP_NS = 0.001
MAX_STEP_NS = 0.005
BATCH = 32

EDGES = ("rise", "fall")
LIBRARY = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class Candidate:
    key: str
    cell: CellSize
    edge: str
    start_v: float
    end_v: float


@dataclass(frozen=True)
class Delay:
    key: str
    ns: float
    status: str


def junctions(kit, polarity, width_um, fingers, length_um=None):
    """Per finger (ad, as, pd, ps) in m2 and m, with a column shared by two fingers split in half.

    Without length_um the gate is taken to be at least PITCH_LENGTH_UM long."""
    if kit.name != "sky130":
        raise UsageError(f"junctions: the diffusion lengths are those of sky130, not of kit {kit.name}")
    if polarity not in ("n", "p"):
        raise UsageError(f"junctions: polarity {polarity!r} is neither n nor p")
    if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 1:
        raise UsageError(f"junctions: {fingers} fingers is not a whole number of at least 1")
    if not (math.isfinite(width_um) and width_um > 0):
        raise UsageError(f"junctions: width {width_um} um is not a positive size")

    fingers = int(fingers)
    finger_um = width_um / fingers
    stretch = 0.0
    if fingers > 1 and length_um is not None:
        stretch = max(0.0, PITCH_LENGTH_UM - length_um)

    # area and perimeter of every column, the perimeter with its gate edges as Magic extracts it
    columns = []
    for index in range(fingers + 1):
        end = index in (0, fingers)
        length = END_UM + stretch / 2 if end else INTERIOR_UM + stretch
        share = 1.0 if end else 0.5
        columns.append((share * finger_um * length, share * 2 * (finger_um + length)))

    # the cell layout puts the sources on the even columns
    result = []
    for finger in range(fingers):
        left, right = columns[finger], columns[finger + 1]
        source, drain = (left, right) if finger % 2 == 0 else (right, left)
        result.append((drain[0] * 1e-12, source[0] * 1e-12, drain[1] * 1e-6, source[1] * 1e-6))
    return result


def junction_text(kit, polarity, width_um, length_um, fingers):
    # the kit's model library sets scale=1u, so areas are written in um2 and perimeters in um
    return [f" ad={drain_area * 1e12:.6g} as={source_area * 1e12:.6g} "
            f"pd={drain_perimeter * 1e6:.6g} ps={source_perimeter * 1e6:.6g}"
            for drain_area, source_area, drain_perimeter, source_perimeter
            in junctions(kit, polarity, width_um, fingers, length_um)]


def device_lines(kit, cell, index, with_junctions):
    """Both inverters of one candidate, a finger an instance, with the contact column resistors."""
    lines = []
    for stage, (out, gate) in enumerate((("mid", "vin"), ("t", "mid")), start=1):
        for role, flavour, width, length, count, rail in (
                ("n", cell.nfet, cell.wn_um, cell.ln_um, cell.fingers_n, "0"),
                ("p", cell.pfet, cell.wp_um, cell.lp_um, cell.fingers_p, "vdd")):
            name = kit.flavour(flavour).name
            size = f"l={um(length)} w={um(width / count)} {kit.finger_parameter}=1"
            extra = junction_text(kit, role, width, length, count) if with_junctions else None
            lines += contacts.device_lines(kit, f"{role}{index}_{stage}", name, width, length, count,
                                           f"{out}{index}", f"{gate}{index}", rail, size, extra)
    return lines


def check(kit, candidates, vdd, corner):
    """Raise UsageError, naming the candidate, on anything the bench cannot simulate."""
    if kit.name != "sky130":
        raise UsageError(f"cell delay: the bench loads {LIBRARY}__and2b_1, a sky130 cell, "
                         f"not one of kit {kit.name}")
    if corner not in kit.sections:
        raise UsageError(f"cell delay: corner {corner!r} is not one of " + ", ".join(kit.sections))
    if not (math.isfinite(vdd) and vdd > 0):
        raise UsageError(f"cell delay: vdd {vdd} V is not a supply")
    if not candidates:
        raise UsageError("cell delay: no candidates")

    seen = set()
    for item in candidates:
        if not isinstance(item, Candidate):
            raise UsageError(f"cell delay: {item!r} is not a Candidate")
        key = item.key
        if not isinstance(key, str) or not key.strip() or "\n" in key or "\r" in key:
            raise UsageError(f"cell delay: key {key!r} must be text on one line")
        if key in seen:
            raise UsageError(f"cell delay: candidate {key} is given twice")
        seen.add(key)

        if item.edge not in EDGES:
            raise UsageError(f"candidate {key}: edge {item.edge!r} is neither rise nor fall")
        for name in ("start_v", "end_v"):
            value = getattr(item, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= vdd:
                raise UsageError(f"candidate {key}: {name} = {value!r} is outside 0 to {vdd:g} V")
        if item.edge == "rise" and not item.end_v > item.start_v:
            raise UsageError(f"candidate {key}: a rising input must end above its start "
                             f"({item.start_v:g} V to {item.end_v:g} V)")
        if item.edge == "fall" and not item.end_v < item.start_v:
            raise UsageError(f"candidate {key}: a falling input must end below its start "
                             f"({item.start_v:g} V to {item.end_v:g} V)")

        cell = item.cell
        if not isinstance(cell, CellSize):
            raise UsageError(f"candidate {key}: {cell!r} is not a CellSize")
        for polarity, device in (("n", cell.nfet), ("p", cell.pfet)):
            try:
                flavour = kit.flavour(device)
            except kits.KitError as error:
                raise UsageError(f"candidate {key}: {error}") from None
            if flavour.polarity != polarity:
                kind = "an nfet" if polarity == "n" else "a pfet"
                raise UsageError(f"candidate {key}: {device} is not {kind}")
        try:
            bins.check_cell(kit, cell)
        except bins.BinError as error:
            raise UsageError(f"candidate {key}: {error}") from None


def deck(kit, candidates, name, corner="ss", temp=125, vdd=None, load_f=LOAD_F, with_junctions=True,
         stop_ns=STOP_NS):
    vdd = kit.vdd if vdd is None else vdd
    candidates = list(candidates)
    check(kit, candidates, vdd, corner)
    if not math.isfinite(temp):
        raise UsageError(f"cell delay: temperature {temp} C is not a finite number")
    if not (math.isfinite(load_f) and load_f >= 0):
        raise UsageError(f"cell delay: load {load_f} F is not a capacitance")
    if not (math.isfinite(stop_ns) and stop_ns > HOLD_NS + EDGE_NS):
        raise UsageError(f"cell delay: a stop time of {stop_ns} ns leaves no time after the input edge")

    rows = []
    for index, item in enumerate(candidates, start=1):
        cell = item.cell
        rows.append({
            "index": index, "key": item.key, "edge": item.edge,
            "start": f"{item.start_v:.9g}", "end": f"{item.end_v:.9g}",
            "devices": device_lines(kit, cell, index, with_junctions),
        })

    library = os.path.join(kits.expand(kit.extra["stdcells"]), "spice", f"{LIBRARY}.spice")
    text = render("spice/cell_delay.spice.j2", kit=kit, title=name, corner=corner, temp=f"{temp:g}",
                  candidates=rows, library=LIBRARY, models=spice.library(kit, corner), stdcells=library,
                  vdd=f"{vdd:.9g}", half=f"{vdd / 2:.9g}", load=f"{load_f:.6g}",
                  hold=f"{HOLD_NS:g}n", hold_end=f"{HOLD_NS + EDGE_NS:g}n",
                  middle=f"{HOLD_NS + EDGE_NS / 2:g}n", stop=f"{stop_ns:g}n",
                  step=f"{STEP_NS:g}n", max_step=f"{MAX_STEP_NS:g}n")
    needs = tuple(f"{what}_{row['index']}" for row in rows for what in ("first", "reach", "cross"))
    return spice.Deck(name, text, needs)


def delays(candidates, result, vdd, stop_ns=STOP_NS):
    """Delay of every candidate of one deck, or the stop time and the reason there is none."""
    found = {}
    for index, item in enumerate(candidates, start=1):
        if result[f"cross_{index}"]:
            seconds = result[f"delay_{index}"]
            if not seconds > 0:
                raise spice.SpiceError(f"deck {result.deck}: candidate {item.key} crossed {seconds:g} s "
                                       f"from the input edge, not after it; see {result.log}")
            found[item.key] = Delay(item.key, seconds * 1e9, "ok")
            continue
        first = result[f"first_{index}"]
        if item.edge == "rise" and first >= vdd / 2:
            status = "t starts above vdd/2"
        elif item.edge == "fall" and first <= vdd / 2:
            status = "t starts below vdd/2"
        else:
            status = f"no crossing in {stop_ns:g} ns"
        found[item.key] = Delay(item.key, stop_ns, status)
    return found


def run(kit, candidates, work, jobs=1, batch=BATCH, corner="ss", temp=125, load_f=LOAD_F,
        with_junctions=True, stop_ns=STOP_NS, runner=None):
    """Delay of every candidate by key, up to batch candidates a deck and at most jobs decks at once."""
    candidates = list(candidates)
    check(kit, candidates, kit.vdd, corner)
    if isinstance(batch, bool) or int(batch) != batch or not 1 <= batch <= BATCH:
        raise UsageError(f"cell delay: a batch of {batch} candidates is outside 1 to {BATCH}")
    if isinstance(jobs, bool) or int(jobs) != jobs or jobs < 1:
        raise UsageError(f"cell delay: {jobs} jobs; at least one ngspice run is needed")

    groups = [candidates[start:start + batch] for start in range(0, len(candidates), batch)]
    decks = [deck(kit, group, f"celldelay_{number:02d}", corner, temp, load_f=load_f,
                  with_junctions=with_junctions, stop_ns=stop_ns)
             for number, group in enumerate(groups, start=1)]
    if runner is None:
        results = spice.run_all(kit, decks, work, jobs=jobs)
    else:
        results = runner(decks, work)

    found = {}
    for group, result in zip(groups, results):
        found.update(delays(group, result, kit.vdd, stop_ns))
    return {item.key: found[item.key] for item in candidates}
