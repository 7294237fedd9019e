from dataclasses import dataclass

from . import channel, row
from .geometry import Label, LayoutError, Placement, Rect, Shape, box, bounding, units

U = units

CHANNEL_BASE = U(0.6)
OVERLAP = U(0.3)

# encoder ground down the left side to the core's vss strap
GROUND_X = (-U(2.0), -U(1.0))
GROUND_STACK = U(2.0)
VIA = 52
VIA_INSET = U(0.1)


@dataclass
class Adc:
    name: str
    width: int
    height: int
    bbox: Rect
    encoder_y: int
    tracks: int
    shapes: list
    placements: list
    labels: list
    ports: list


def core_lines(core):
    """Centre of every t line at the core's top edge."""
    return {int(label.name[1:]): label.rect.cx for label in core.labels
            if label.name[0] == "t" and label.name[1:].isdigit()}


def build(name, core, encoder):
    """tiq_core at the origin, tiq_encoder above it, and the channel of thermometer jogs between them."""
    top = core.height
    core_x = core_lines(core)
    if sorted(core_x) != sorted(encoder.t_lines):
        raise LayoutError(f"{name}: the core and the encoder disagree on the thermometer bits")

    nets = [channel.Net(f"t{k}", [(core_x[k], "down"), (encoder.t_lines[k], "up")]) for k in sorted(core_x)]
    tracks = channel.assign(nets)
    base = top + CHANNEL_BASE
    encoder_y = base + (tracks - 1) * channel.PITCH + channel.TRACK // 2 + CHANNEL_BASE
    encoder_y += encoder_y % 2

    shapes = []

    def paint(layer, rect):
        shapes.append(Shape(layer, rect))

    # thermometer jogs
    for net in nets:
        y = base + net.track * channel.PITCH
        k = int(net.name[1:])
        ends = {core_x[k]: top - OVERLAP, encoder.t_lines[k]: encoder_y + OVERLAP}
        shapes += channel.draw(net, y, ends)

    # encoder ground down to the core's vss strap by its own via stack, so that the encoder's
    # current does not run along the core's met3 rail
    rail = encoder.rails["vss"].moved(0, encoder_y)
    left, right = GROUND_X
    middle = (left + right) // 2
    paint("metal1", Rect(left, rail.y1, OVERLAP, rail.y2))
    paint("via1", box(middle, rail.cy, VIA, VIA))
    paint("metal2", Rect(left, 0, right, rail.y2))
    stack = Rect(left + VIA_INSET, VIA_INSET, right - VIA_INSET, GROUND_STACK - VIA_INSET)
    paint("via2", stack)
    paint("metal3", Rect(left, 0, right, GROUND_STACK))
    paint("via3", stack)
    paint("metal4", Rect(left, 0, OVERLAP, core.strap))

    # ports on paint of the top cell
    ports = ["vin"] + list(sorted(encoder.outputs)) + ["vddq", "vdd", "vss"]
    index = {port: k + 1 for k, port in enumerate(ports)}
    pins = {
        "vin": ("metal3", Rect(0, row.VIN_BUS[0], row.STRAP_PIN, row.VIN_BUS[1])),
        "vddq": ("metal4", Rect(0, top - core.strap, row.STRAP_PIN, top)),
        "vdd": ("metal1", Rect(0, encoder.rails["vdd"].y1, U(2.0), encoder.rails["vdd"].y2).moved(0, encoder_y)),
        "vss": ("metal4", Rect(0, 0, row.STRAP_PIN, core.strap)),
    }
    for net, rect in encoder.outputs.items():
        pins[net] = ("metal3", rect.moved(0, encoder_y))
    labels = []
    for net in ports:
        layer, rect = pins[net]
        paint(layer, rect)
        labels.append(Label(net, layer, rect, index[net]))

    placements = [Placement(core.name, "xcore", 0, 0), Placement(encoder.name, "xencoder", 0, encoder_y)]
    bbox = bounding([Rect(0, 0, core.width, top), encoder.bbox.moved(0, encoder_y)] + [s.rect for s in shapes])
    return Adc(name, bbox.width, bbox.height, bbox, encoder_y, tracks, shapes, placements, labels, ports)
