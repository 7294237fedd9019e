import os
from dataclasses import dataclass

from ..kits import expand
from .geometry import LayoutError

SITE = 92
HEIGHT = 544
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILLS = ((8, "sky130_fd_sc_hd__fill_8"), (4, "sky130_fd_sc_hd__fill_4"),
         (2, "sky130_fd_sc_hd__fill_2"), (1, "sky130_fd_sc_hd__fill_1"))

# met1 rails of every hd cell, in the cell's own units
VGND = (-48, 48)
VPWR = (496, 592)
NWELL = (261, 582)
WELL_OVERHANG = 38


@dataclass(frozen=True)
class Access:
    """Where a pin is reached: an mcon on the pin's li at (x, y), and the met2 line at x_line."""
    x: int
    y: int
    x_line: int


def access(x, y, x_line=None):
    return Access(x, y, x if x_line is None else x_line)


# one access point a pin, on the kit's own pin labels, so that no two met2 lines of a cell
# share an x; nor2 Y shares its column with B and is moved one track right on met1
ACCESS = {
    "inv_2": {"A": access(46, 238), "Y": access(138, 238)},
    "inv_4": {"A": access(46, 238), "Y": access(414, 238)},
    "nand2_2": {"A": access(323, 238), "B": access(139, 238), "Y": access(415, 238)},
    "nand2b_1": {"A_N": access(47, 238), "B": access(139, 238), "Y": access(414, 238)},
    "nand2b_2": {"A_N": access(139, 238), "B": access(507, 238), "Y": access(323, 238)},
    "nand3_1": {"A": access(323, 238), "B": access(231, 238), "C": access(47, 238), "Y": access(139, 102)},
    "nand4_1": {"A": access(414, 238), "B": access(231, 102), "C": access(139, 238), "D": access(47, 238),
                "Y": access(323, 102)},
    "nor2_1": {"A": access(230, 238), "B": access(46, 238), "Y": access(47, 442, 138)},
    "xor2_1": {"A": access(230, 238), "B": access(138, 306), "X": access(598, 306)},
    "xor3_1": {"A": access(1518, 238), "B": access(1426, 306), "C": access(414, 238), "X": access(46, 374)},
}


def library(kit):
    return os.path.join(expand(kit.extra["stdcells"]), "mag")


def width(kit, cell):
    """Width of a kit cell from its FIXED_BBOX, in internal units."""
    path = os.path.join(library(kit), cell + ".mag")
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if words[:2] == ["string", "FIXED_BBOX"]:
                    x1, y1, x2, y2 = (int(v) for v in words[2:6])
                    if y2 - y1 != HEIGHT or (x2 - x1) % SITE:
                        raise LayoutError(f"{cell}: {x2 - x1} x {y2 - y1} is not on the unithd site")
                    return x2 - x1
    except OSError as error:
        raise LayoutError(f"cannot read the kit cell {path} ({error.strerror})") from None
    raise LayoutError(f"{path} has no FIXED_BBOX")


def fills(gap):
    """Fill cells for a gap of whole sites, widest first."""
    if gap % SITE:
        raise LayoutError(f"a gap of {gap} units is not a whole number of sites")
    sites = gap // SITE
    result = []
    for count, cell in FILLS:
        while sites >= count:
            result.append((cell, count * SITE))
            sites -= count
    return result
