import functools
import os
import re
import shutil
import subprocess
from collections import Counter

import pytest

from arum import contact_routes, contacts, kits, layout, netlist, sizes, spice
from arum.layout import gds
from arum.sizing import cellsweep, scan

KIT = kits.get("sky130")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "tests", "cases", "contacts", "sizes_contacts.csv")
CONFIG = "tests/cases/contacts/contacts_rc.toml"
BUILD = os.path.join(ROOT, "build", "test_contacts")
LIMIT_MV = 0.5

# cell 1 has an odd number of cuts in every column, where both extraction routes agree
ODD_CELL = 1
POINTS = (scan.Point("tt", 27), scan.Point("ff", 125))
SWEEP = (0.50, 0.75, 0.00005)


@functools.lru_cache(maxsize=None)
def built():
    cells = sizes.read(SIZES, KIT)
    assert layout.run(KIT, SIZES, BUILD, core=False) == 0
    folder = os.path.join(BUILD, "netlist")
    os.makedirs(folder, exist_ok=True)
    for cell in cells:
        with open(os.path.join(folder, f"{cell.name}.spice"), "w") as handle:
            handle.write(netlist.cell_netlist(KIT, cell))
    return {cell.cell: cell for cell in cells}


@functools.lru_cache(maxsize=None)
def extracted(name):
    built()
    result = subprocess.run(["signoff", "extract", CONFIG, name], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # signoff writes every configuration's cells to one folder, so the file is copied beside the case
    path = os.path.join(BUILD, "extracted", f"{name}.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    shutil.copyfile(os.path.join(ROOT, "build", "extracted", f"{name}.spice"), path)
    return path


def generated(cell):
    """{'n' or 'p': cuts of every column, left to right} of the cell's two generated devices."""
    structures = gds.read(os.path.join(BUILD, "gds", f"{cell.name}.gds"))
    found = {}
    for name, layers in structures.items():
        match = re.match(r"sky130_fd_pr__([np])fet", name)
        if match:
            assert match.group(1) not in found, name
            found[match.group(1)] = gds.column_cuts(layers)
    assert set(found) == {"n", "p"}
    return found


def test_cut_counts_of_the_rule_match_the_gds():
    counts = set()
    for cell in built().values():
        found = generated(cell)
        for polarity, flavour, width, fingers in (("n", cell.nfet, cell.wn_um, cell.fingers_n),
                                                  ("p", cell.pfet, cell.wp_um, cell.fingers_p)):
            expected = contacts.cuts(KIT, flavour, width / fingers)
            assert found[polarity] == [expected] * (fingers + 1), (cell.name, polarity)
            counts.add(expected)
    assert {1, 2, 3, 4, 6, 7, 9, 11} <= counts


def test_extracted_columns_follow_the_deck_columns():
    for cell in built().values():
        found = contact_routes.columns(contact_routes.read_network(extracted(cell.name)), KIT)
        for polarity, fingers in (("n", cell.fingers_n), ("p", cell.fingers_p)):
            drawn = Counter((column.role, "shared" if len(column.fingers) > 1 else "end")
                            for column in contacts.columns(fingers))
            seen = Counter({(role, kind): len(values) for (side, role, kind), values in found.items()
                            if side == polarity})
            assert seen == drawn, (cell.name, polarity)


def sweep_deck(cell, subcircuit, point, name):
    low, high, step = SWEEP
    lines = [f"* {cell.name} {name}, {point.name}", spice.library(KIT, point.process), f".temp {point.temp:g}",
             f"vdd vddq 0 {KIT.vdd:g}", f"vin vin 0 {low}", subcircuit.rstrip("\n"),
             f"xc vin t vddq 0 {cell.name}", ".options klu", ".control", f"dc vin {low} {high} {step}",
             "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt v(t)", "let rows = length(v(t))",
             "print rows", ".endc", ".end", ""]
    return spice.Deck(name, "\n".join(lines))


def swept(deck, folder):
    result = spice.run(KIT, deck, folder)
    vin, table = cellsweep.read_table(os.path.join(folder, "sweep.txt"), 1, deck.name)
    assert result["rows"] == len(vin)
    found = cellsweep.crossing(vin, table[:, 0], KIT.vdd / 2)
    assert found.ok, found
    return found.volts


@pytest.mark.slow
@pytest.mark.parametrize("point", POINTS, ids=lambda point: point.tag)
def test_deck_threshold_matches_the_rc_extraction(point, tmp_path):
    cell = built()[ODD_CELL]
    assert all(count % 2 == 1 for counts in generated(cell).values() for count in counts)
    with open(extracted(cell.name)) as handle:
        extraction = swept(sweep_deck(cell, handle.read(), point, "extracted"), str(tmp_path / "extracted"))

    low, high, step = SWEEP
    sizing = cellsweep.run(KIT, [cell], point, cellsweep.Sweep(low, high, step), str(tmp_path / "sizing"), "sizing")
    assert sizing[0].ok, sizing
    verifying = swept(sweep_deck(cell, netlist.deck_netlist(KIT, cell), point, "verify"), str(tmp_path / "verify"))

    print(f"{cell.name} {point.name}: extraction {extraction:.6f} V, sizing deck "
          f"{(sizing[0].volts - extraction) * 1000:+.4f} mV, verify deck {(verifying - extraction) * 1000:+.4f} mV")
    assert abs(sizing[0].volts - extraction) * 1000 <= LIMIT_MV
    assert abs(verifying - extraction) * 1000 <= LIMIT_MV
