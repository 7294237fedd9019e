import functools
import os
import subprocess

from arum import kits, layout, netlist, sizes

KIT = kits.get("sky130")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "tests", "cases", "sizes_flavours.csv")
CONFIG = "tests/cases/layout_flavours.toml"
BUILD = os.path.join(ROOT, "build", "test_layout")

# cell 31 beside cell 2, as in the Gray order of the core
PAIR = "tiq_pair_31_02"
PAIR_ORDER = [31, 2]


def pair_netlist(cells):
    by_number = {cell.cell: cell for cell in cells}
    text = "".join(netlist.cell_netlist(KIT, by_number[k]) for k in PAIR_ORDER)
    ports = " ".join(f"t{k}" for k in PAIR_ORDER)
    text += f".subckt {PAIR} vin {ports} vddq vss\n"
    for k in PAIR_ORDER:
        text += f"xc{k:02d} vin t{k} vddq vss tiq_cell_{k:02d}\n"
    return text + f".ends {PAIR}\n"


@functools.lru_cache(maxsize=None)
def build():
    """Every cell of the flavour case, the two-column pair and tiq_core, with their netlists."""
    status = layout.run(KIT, SIZES, BUILD, rows={PAIR: PAIR_ORDER})
    assert status == 0
    cells = sizes.read(SIZES)
    folder = os.path.join(BUILD, "netlist")
    netlist.write_all(KIT, cells, folder, SIZES)
    with open(os.path.join(folder, f"{PAIR}.spice"), "w") as handle:
        handle.write(pair_netlist(cells))
    return BUILD


def signoff(*arguments):
    result = subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@functools.lru_cache(maxsize=None)
def drc_lvs():
    build()
    return signoff("run", CONFIG, "--only", "drc,lvs")


@functools.lru_cache(maxsize=None)
def extraction():
    build()
    code, text = signoff("extract", CONFIG, "tiq_core")
    assert code == 0, text
    return os.path.join(ROOT, "build", "extracted", "tiq_core.spice")
