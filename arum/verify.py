import math
import os
import sys
import time
from dataclasses import dataclass

from . import output, spice
from . import sizes as sizes_file
from .netlist import deck_netlist

LIMIT_MV = 0.5
RESOLUTION_V = 0.00005

# the bracket is 0.3 V to 1.5 V at the sky130 supply of 1.8 V and scales with the kit's supply
BRACKET = (1 / 6, 5 / 6)


@dataclass
class Search:
    cell: int
    low: float
    high: float
    low_above: bool = False
    crosses: bool = True
    reason: str = ""

    @property
    def threshold(self):
        return (self.low + self.high) / 2


def step_count(low, high):
    return math.ceil(math.log2((high - low) / RESOLUTION_V) - 1e-9)


def op_deck(kit, vdd, cells, inputs, name, corner="tt", temp=27):
    chosen = [item for item in cells if item.cell in inputs]
    body = [f"* arum verify {name}, {kit.name} {corner} {temp} C, {len(chosen)} cells, each on its own vin",
            spice.library(kit, corner),
            f".temp {temp}",
            f"vdd vddq 0 {vdd:g}"]
    for item in chosen:
        body.append(deck_netlist(kit, item).rstrip("\n"))
    for item in chosen:
        body.append(f"vin{item.cell:02d} vin{item.cell:02d} 0 {inputs[item.cell]:.9f}")
        body.append(f"xc{item.cell:02d} vin{item.cell:02d} t{item.cell:02d} vddq 0 {item.name}")
    body += [".control", "op"]
    for item in chosen:
        body += [f"let t{item.cell:02d} = v(t{item.cell:02d})", f"print t{item.cell:02d}"]
    body += [".endc", ".end", ""]
    needs = tuple(f"t{item.cell:02d}" for item in chosen)
    return spice.Deck(name, "\n".join(body), needs)


def operating_points(kit, vdd, cells, runs, work):
    """Output t of every cell for each (name, {cell: vin}) run, the runs side by side."""
    decks = [op_deck(kit, vdd, cells, inputs, name) for name, inputs in runs]
    results = spice.run_all(kit, decks, work, jobs=len(decks))
    return [{cell: result[f"t{cell:02d}"] for cell in inputs} for (_, inputs), result in zip(runs, results)]


def bisect(kit, vdd, cells, work, out, started):
    low, high = (vdd * fraction for fraction in BRACKET)
    half = vdd / 2
    searches = {item.cell: Search(item.cell, low, high) for item in cells}

    # bracket ends
    ends = operating_points(kit, vdd, cells, [("verify_low", {c: low for c in searches}),
                                              ("verify_high", {c: high for c in searches})], work)
    for cell, search in searches.items():
        t_low, t_high = ends[0][cell], ends[1][cell]
        search.low_above = t_low >= half
        if search.low_above == (t_high >= half):
            search.crosses = False
            search.reason = (f"t does not cross {half:g} V between {low:g} V and {high:g} V "
                             f"(t is {t_low:.4f} V at {low:g} V and {t_high:.4f} V at {high:g} V)")
    active = [s for s in searches.values() if s.crosses]
    print(f"bracket: {len(active)}/{len(searches)} cells cross {half:g} V between {low:g} V and {high:g} V, "
          f"{time.monotonic() - started:.0f} s", file=out, flush=True)

    # halving steps
    steps = step_count(low, high)
    for number in range(1, steps + 1):
        if not active:
            break
        inputs = {s.cell: s.threshold for s in active}
        points = operating_points(kit, vdd, cells, [(f"verify_{number:02d}", inputs)], work)[0]
        for search in active:
            middle = search.threshold
            if (points[search.cell] >= half) == search.low_above:
                search.low = middle
            else:
                search.high = middle
        widest = max(s.high - s.low for s in active)
        print(f"step {number:2d}/{steps}: {len(active)} cells, bracket {widest * 1000:.4f} mV, "
              f"{time.monotonic() - started:.0f} s", file=out, flush=True)
    return searches


def report(cells, searches, out):
    print(f"{'cell':>4} {'sizes V':>9} {'bisected V':>10} {'diff mV':>8}", file=out)
    differences = {}
    for item in cells:
        search = searches[item.cell]
        if search.crosses:
            differences[item.cell] = (search.threshold - item.vth_tt_v) * 1000
            print(f"{item.cell:4d} {item.vth_tt_v:9.6f} {search.threshold:10.6f} "
                  f"{differences[item.cell]:+8.4f}", file=out)
        else:
            print(f"{item.cell:4d} {item.vth_tt_v:9.6f} {'none':>10} {'none':>8}", file=out)

    if differences:
        worst = max(differences, key=lambda cell: abs(differences[cell]))
        print(f"largest difference {differences[worst]:+.4f} mV at cell {worst}", file=out)
    else:
        print("largest difference: none, no cell crosses inside the bracket", file=out)

    failures = []
    for item in cells:
        search = searches[item.cell]
        if not search.crosses:
            failures.append(f"cell {item.cell:2d}: {search.reason}")
        elif not abs(differences[item.cell]) <= LIMIT_MV:
            failures.append(f"cell {item.cell:2d}: bisected {search.threshold:.6f} V against "
                            f"{item.vth_tt_v:.6f} V in the sizes file, {differences[item.cell]:+.4f} mV")
    return failures


def run(kit, source, work, out=None):
    out = out or sys.stdout
    started = time.monotonic()
    cells = sizes_file.read(source, kit)
    output.folder(work, "--work")
    vdd = kit.vdd

    print(f"arum verify: {len(cells)} cells of {source}, {kit.name} tt 27 C, vdd {vdd:g} V", file=out)
    searches = bisect(kit, vdd, cells, os.path.join(work, kit.name), out, started)
    failures = report(cells, searches, out)
    elapsed = time.monotonic() - started
    if failures:
        print(f"{len(failures)} of {len(cells)} cells fail the {LIMIT_MV:g} mV limit, {elapsed:.0f} s:", file=out)
        for line in failures:
            print(f"  {line}", file=out)
        return 1
    print(f"every cell agrees within {LIMIT_MV:g} mV, {elapsed:.0f} s", file=out)
    return 0
