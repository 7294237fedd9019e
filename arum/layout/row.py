from dataclasses import dataclass

from .column import PIN, RAIL
from .geometry import Label, LayoutError, Placement, Rect, Shape, box, units

U = units

STRAP_SPACE = U(1.6)
STRAP_MIN = U(5.0)
STRAP_PIN = U(2.0)
VIA4_INSET = U(0.12)
VIA4_GAP = U(0.25)

VIN_BUS = (U(0.8), U(1.3))
VIA2 = U(0.28)
VIA2_PAD = U(0.37)

# via stack under each rail, all inside the rail's own height
M2_KEEP = U(0.14)
VIA1_BAND = (U(0.12), U(0.38))
VIA2_BAND = (U(0.11), U(0.39))
VIA3_BAND = (U(0.09), U(0.41))
VIA1_INSET = U(0.03)
VIA2_INSET = U(0.045)
VIA3_INSET = U(0.05)
SEGMENT_MIN = U(0.4)


def least_height():
    return 2 * STRAP_MIN + STRAP_SPACE


@dataclass
class Row:
    name: str
    width: int
    height: int
    strap: int
    shapes: list
    placements: list
    labels: list
    ports: list


def segments(length, keepouts, keep):
    """Pieces of [0, length] that stay keep clear of every keepout."""
    pieces = []
    start = 0
    for low, high in sorted(keepouts):
        end = low - keep
        if end - start >= SEGMENT_MIN:
            pieces.append((start, end))
        start = max(start, high + keep)
    if length - start >= SEGMENT_MIN:
        pieces.append((start, length))
    return pieces


def build(name, columns, numbers):
    """The columns abutted left to right, with the vin bus, the supply straps and their via stacks."""
    height = columns[0].height
    shapes = []
    placements = []
    labels = []

    def paint(layer, rect):
        shapes.append(Shape(layer, rect))

    x = 0
    vin_lines = []
    t_lines = []
    spans = []
    for column, number in zip(columns, numbers):
        placements.append(Placement(column.name, f"xc{number:02d}", x, 0))
        spans.append((x, x + column.width))
        vin_lines.append((x + column.vin_x[0], x + column.vin_x[1]))
        t_lines.append((x + column.t_x[0], x + column.t_x[1]))
        x += column.width
    width = x

    strap = (height - STRAP_SPACE) // 2 // 2 * 2
    if strap < STRAP_MIN:
        raise LayoutError(f"{name}: the row height leaves straps narrower than 5 um")

    # supply straps on met4 and met5, stitched by a via4 block over every column
    bands = {"vss": (0, strap), "vddq": (height - strap, height)}
    for low, high in bands.values():
        paint("metal4", Rect(0, low, width, high))
        paint("metal5", Rect(0, low, width, high))
        for left, right in spans:
            paint("via4", Rect(left + VIA4_GAP, low + VIA4_INSET, right - VIA4_GAP, high - VIA4_INSET))

    # via stacks from the met1 rails up to met4
    for keepouts, flip in ((vin_lines, False), (t_lines, True)):
        def band(pair):
            low, high = pair
            return (height - high, height - low) if flip else (low, high)
        rail = band((0, RAIL))
        paint("metal3", Rect(0, rail[0], width, rail[1]))
        via3 = band(VIA3_BAND)
        paint("via3", Rect(VIA3_INSET, via3[0], width - VIA3_INSET, via3[1]))
        for start, end in segments(width, keepouts, M2_KEEP):
            paint("metal2", Rect(start, rail[0], end, rail[1]))
            via1 = band(VIA1_BAND)
            paint("via1", Rect(start + VIA1_INSET, via1[0], end - VIA1_INSET, via1[1]))
            via2 = band(VIA2_BAND)
            paint("via2", Rect(start + VIA2_INSET, via2[0], end - VIA2_INSET, via2[1]))

    # vin bus on met3, one via2 on each column's vin line
    paint("metal3", Rect(0, VIN_BUS[0], width, VIN_BUS[1]))
    middle = (VIN_BUS[0] + VIN_BUS[1]) // 2
    for low, high in vin_lines:
        centre = (low + high) // 2
        paint("metal2", box(centre, middle, VIA2_PAD, VIA2_PAD))
        paint("via2", box(centre, middle, VIA2, VIA2))

    ports = ["vin"] + [f"t{k}" for k in sorted(numbers)] + ["vddq", "vss"]
    index = {port: k + 1 for k, port in enumerate(ports)}
    labels.append(Label("vin", "metal3", Rect(0, VIN_BUS[0], STRAP_PIN, VIN_BUS[1]), index["vin"]))
    for (low, high), number in zip(t_lines, numbers):
        labels.append(Label(f"t{number}", "metal2", Rect(low, height - PIN, high, height), index[f"t{number}"]))
    for net, (low, high) in bands.items():
        for layer in ("metal4", "metal5"):
            labels.append(Label(net, layer, Rect(0, low, STRAP_PIN, high), index[net]))
            labels.append(Label(net, layer, Rect(width - STRAP_PIN, low, width, high), index[net]))
    return Row(name, width, height, strap, shapes, placements, labels, ports)
