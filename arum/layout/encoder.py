from dataclasses import dataclass

from . import channel, stdcells
from .geometry import Label, LayoutError, Placement, Rect, Shape, box, bounding, units

U = units

# the nand2b of each Gray term sits over its own two columns, and the other gates fill the room over
# the wide columns between them, so that the row stays inside the core's width
ORDER = ("term0_1", "term0_2", "term0_3", "low0", "term0_4", "term0_5", "term0_6", "high0", "inner0",
         "term0_7", "term0_8", "gray0", "out0",
         "term1_1", "term1_2", "gray1", "term1_3", "out1", "term1_4", "out2",
         "term2_1", "gray2", "term2_2", "par3", "out3", "term3_1", "inv4", "out4")

TERM = "nand2b_1"
TAP_PITCH = U(10.0)
ROW_Y = U(0.5)
TRACK_BASE = stdcells.HEIGHT + U(0.7)
MARGIN = U(0.32)

MCON = 34
PAD = (52, 64)
VIA1 = 52
VIA1_END = 32
PIN = U(0.3)

# a met1 pad outside these heights lies flat, to keep its spacing to the rails
PAD_UPRIGHT = (108, 436)


@dataclass
class Cell:
    instance: str
    cell: str
    x: int
    width: int
    gate: object = None


@dataclass
class Encoder:
    name: str
    width: int
    height: int
    bbox: Rect
    cells: list
    shapes: list
    placements: list
    labels: list
    ports: list
    t_lines: dict
    outputs: dict
    rails: dict


def place(kit, gates, targets):
    """Left edges of the row's cells: gates at their targets or packed, taps at most TAP_PITCH apart."""
    by_name = {item.name: item for item in gates}
    unknown = sorted(set(by_name) - set(ORDER))
    if unknown or len(by_name) != len(ORDER):
        raise LayoutError(f"the encoder row has no place for gates {unknown or sorted(set(ORDER) - set(by_name))}")
    widths = {}

    def width(cell):
        if cell not in widths:
            widths[cell] = stdcells.width(kit, cell)
        return widths[cell]

    site = stdcells.SITE
    tap = width(stdcells.TAP)
    row = [Cell("xtap1", stdcells.TAP, 0, tap)]
    last_tap = 0
    cursor = tap
    for name in ORDER:
        item = by_name[name]
        size = width(item.kit_cell)
        target = targets.get(name)
        x = cursor if target is None else max(cursor, -(-target // site) * site)

        # a tap goes in before the gate that would end too far from the last one
        while x + size > last_tap + TAP_PITCH:
            at = max(cursor, min(x - tap, last_tap + TAP_PITCH) // site * site)
            row.append(Cell(f"xtap{sum(c.cell == stdcells.TAP for c in row) + 1}", stdcells.TAP, at, tap))
            last_tap = at
            cursor = at + tap
            x = max(x, cursor)
        row.append(Cell(f"x{name}", item.kit_cell, x, size, item))
        cursor = x + size
    row.append(Cell(f"xtap{sum(c.cell == stdcells.TAP for c in row) + 1}", stdcells.TAP, cursor, tap))

    filled = []
    end = 0
    count = 0
    for item in row:
        for cell, size in stdcells.fills(item.x - end):
            count += 1
            filled.append(Cell(f"xfill{count}", cell, end, size))
            end += size
        filled.append(item)
        end = item.x + item.width
    return filled


def targets(gates, t_x):
    """Left edge at which each term gate has its two inputs centred over its two core columns."""
    access = stdcells.ACCESS[TERM]
    middle = (access["A_N"].x_line + access["B"].x_line) // 2
    result = {}
    for item in gates:
        if item.cell == TERM:
            columns = [t_x[int(item.net(pin)[1:])] for pin in ("A_N", "B")]
            result[item.name] = sum(columns) // 2 - middle
    return result


def pad(access, x, y):
    if access.x_line != access.x:
        return Rect(min(x, x + access.x_line - access.x) - VIA1_END, y - PAD[0] // 2,
                    max(x, x + access.x_line - access.x) + VIA1_END, y + PAD[0] // 2)
    if PAD_UPRIGHT[0] <= access.y <= PAD_UPRIGHT[1]:
        return box(x, y, *PAD)
    return box(x, y, PAD[1], PAD[0])


def build(kit, name, gates, t_x, bits=5):
    """The encoder row with its pin stubs and its own channel of met3 tracks above the row."""
    row = place(kit, gates, targets(gates, t_x))
    width = row[-1].x + row[-1].width
    shapes = []
    placements = [Placement(cell.cell, cell.instance, cell.x, ROW_Y) for cell in row]

    def paint(layer, rect):
        shapes.append(Shape(layer, rect))

    # rails over the whole row, so that the labels sit on paint of this cell
    rails = {"vss": Rect(0, ROW_Y + stdcells.VGND[0], width, ROW_Y + stdcells.VGND[1]),
             "vdd": Rect(0, ROW_Y + stdcells.VPWR[0], width, ROW_Y + stdcells.VPWR[1])}
    for rect in rails.values():
        paint("metal1", rect)

    # pin access: mcon on the pin, met1 pad, via1 and a met2 line
    pins = {}
    lines = set()
    for cell in row:
        if cell.gate is None:
            continue
        table = stdcells.ACCESS[cell.gate.cell]
        for pin, net in cell.gate.pins:
            access = table[pin]
            x, y = cell.x + access.x, ROW_Y + access.y
            line = cell.x + access.x_line
            if any(abs(line - other) < channel.CLOSE for other in lines):
                raise LayoutError(f"{name}: {cell.instance} {pin} has no free met2 column at x = {line}")
            lines.add(line)
            paint("mcon", box(x, y, MCON, MCON))
            paint("metal1", pad(access, x, y))
            paint("via1", box(line, y, VIA1, VIA1))
            pins.setdefault(net, []).append((line, y))

    thermometer = {net: places for net, places in pins.items() if net[0] == "t" and net[1:].isdigit()}
    inner = {net: places for net, places in pins.items() if net not in thermometer}

    # thermometer inputs leave the row downwards, each to its own stub at the bottom edge
    labels = []
    ports = [f"t{k}" for k in range(1, 2 ** bits)] + [f"d{k}" for k in range(bits)] + ["vdd", "vss"]
    index = {port: k + 1 for k, port in enumerate(ports)}
    t_lines = {}
    for net, places in thermometer.items():
        if len(places) != 1:
            raise LayoutError(f"{name}: {net} drives {len(places)} gate inputs, not one")
        line, y = places[0]
        paint("metal2", Rect(line - channel.LINE // 2, 0, line + channel.LINE // 2, y + VIA1_END))
        labels.append(Label(net, "metal2", Rect(line - channel.LINE // 2, 0, line + channel.LINE // 2, PIN),
                            index[net]))
        t_lines[int(net[1:])] = line
    missing = [k for k in range(1, 2 ** bits) if k not in t_lines]
    if missing:
        raise LayoutError(f"{name}: thermometer bits {missing} reach no gate")

    # inner nets and outputs on met3 tracks above the row
    nets = [channel.Net(net, [(line, "down") for line, _ in places]) for net, places in sorted(inner.items())]
    tracks = channel.assign(nets)
    base = ROW_Y + TRACK_BASE
    outputs = {}
    for net in nets:
        y = base + net.track * channel.PITCH
        ends = {line: y_pin - VIA1_END for line, y_pin in inner[net.name]}
        shapes += channel.draw(net, y, ends)
        if net.name in index:
            left, right = net.extent()
            outputs[net.name] = Rect(left, y - channel.TRACK // 2, right, y + channel.TRACK // 2)
            labels.append(Label(net.name, "metal3", outputs[net.name], index[net.name]))
    if sorted(outputs) != [f"d{k}" for k in range(bits)]:
        raise LayoutError(f"{name}: outputs {sorted(outputs)} are not d0 to d{bits - 1}")
    for net, rect in rails.items():
        labels.append(Label(net, "metal1", Rect(rect.x1, rect.y1, rect.x1 + U(2.0), rect.y2), index[net]))

    height = base + (tracks - 1) * channel.PITCH + channel.TRACK // 2 + MARGIN
    cells = Rect(-stdcells.WELL_OVERHANG, 0, width + stdcells.WELL_OVERHANG, height)
    bbox = bounding([cells] + [s.rect for s in shapes])
    return Encoder(name, width, height, bbox, row, shapes, placements, labels, ports, t_lines, outputs, rails)
