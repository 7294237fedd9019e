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


def finger_width(width_um, fingers):
    # the generator centres each finger, so it rounds the finger up to 10 nm
    return round(width_um / fingers + 0.004999, 2)


def spec(flavour, polarity, width_um, length_um, fingers):
    return DeviceSpec(flavour, polarity, finger_width(width_um, fingers), round(length_um, 3), fingers)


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
    def interleaved(self):
        # short multi-finger devices get their gate contacts alternately at top and bottom
        fingers_with_both = len(self.top_pads) == self.spec.nf and len(self.bottom_pads) == self.spec.nf
        return not fingers_with_both

    def column_x(self, index):
        return self.columns[index].cx


def check_drawn(spec, geometry, width_um):
    drawn = geometry.finger_drawn_um * spec.nf
    return abs(drawn - width_um) / width_um
