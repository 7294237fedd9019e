from dataclasses import dataclass

from .geometry import Rect, bounding
from .mag import read_layers

GATES = ("nmos", "nmoslvt", "pmos", "pmoslvt", "pmoshvt")
DIFFUSIONS = ("ndiff", "pdiff", "ndiffc", "pdiffc") + GATES
CONTACTS = ("ndiffc", "pdiffc")


@dataclass(frozen=True)
class DeviceSpec:
    flavour: str
    polarity: str
    finger_um: float
    l_um: float
    nf: int

    def parameters(self):
        # viagate 0 keeps the gate contacts on li, so that drain metal can pass them
        return (f"w {self.finger_um:.3f} l {self.l_um:.3f} nf {self.nf} m 1 guard 0 "
                "topc 1 botc 1 viasrc 100 viadrn 100 viagate 0 full_metal 1")

    def generator(self):
        return f"sky130::{self.flavour}"


def to_grid(value_um):
    # the generator centres every gate, so it rounds its length and width up to 10 nm
    return round(value_um + 0.004999, 2)


def spec(flavour, polarity, width_um, length_um, fingers):
    return DeviceSpec(flavour, polarity, to_grid(width_um / fingers), to_grid(length_um), fingers)


@dataclass
class Pad:
    contact: Rect
    li: Rect


class DeviceGeometry:
    """What the routing needs of one generated device, read back from its .mag."""

    def __init__(self, spec, cell, path):
        self.spec = spec
        self.cell = cell
        layers = read_layers(path)
        self.layers = layers
        self.diff = bounding(r for name in DIFFUSIONS for r in layers.get(name, []))
        contacts = sorted((r for name in CONTACTS for r in layers.get(name, [])), key=lambda r: r.x1)
        self.columns = contacts
        metal = layers.get("metal1", []) + layers.get("viali", [])
        self.column_metal = []
        for column in contacts:
            pieces = [r for r in metal if r.x2 > column.x1 and r.x1 < column.x2]
            self.column_metal.append(bounding(pieces))
        self.pads = []
        li = layers.get("locali", [])
        for contact in layers.get("polycont", []):
            rect = contact
            for piece in li:
                if piece.y1 == contact.y1 and piece.y2 == contact.y2 and (
                        piece.x2 == rect.x1 or piece.x1 == rect.x2):
                    rect = rect.union(piece)
            self.pads.append(Pad(contact, rect))
        self.top_pads = sorted((p for p in self.pads if p.contact.cy > 0), key=lambda p: p.contact.x1)
        self.bottom_pads = sorted((p for p in self.pads if p.contact.cy < 0), key=lambda p: p.contact.x1)
        self.poly = bounding(layers["poly"])
        wells = layers.get("nwell", [])
        self.nwell = bounding(wells) if wells else None
        everything = [r for rects in layers.values() for r in rects]
        self.bbox = bounding(everything)
        if len(self.columns) != spec.nf + 1:
            raise ValueError(f"{cell}: {len(self.columns)} diffusion contacts for {spec.nf} fingers")

    @property
    def finger_drawn_um(self):
        return self.diff.height * 0.005

    @property
    def length_drawn_um(self):
        gates = [r for name in GATES for r in self.layers.get(name, [])]
        return max(r.width for r in gates) * 0.005

    @property
    def interleaved(self):
        # short multi-finger devices get their gate contacts alternately at top and bottom
        fingers_with_both = len(self.top_pads) == self.spec.nf and len(self.bottom_pads) == self.spec.nf
        return not fingers_with_both

    def column_x(self, index):
        return self.columns[index].cx


def drawn_errors(geometry, width_um, length_um):
    """Relative differences of the drawn total width and length from the sizes."""
    width = geometry.finger_drawn_um * geometry.spec.nf
    return abs(width - width_um) / width_um, abs(geometry.length_drawn_um - length_um) / length_um
