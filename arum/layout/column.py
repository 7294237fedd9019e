from dataclasses import dataclass, field

from .geometry import Label, LayoutError, Placement, Rect, Shape, box, bounding, units

U = units

# rails and taps
RAIL = U(0.5)
TAP_CONTACT = (U(0.24), U(0.41))
TAP_DIFF = (U(0.18), U(0.47))
TAP_END = U(0.12)

# spacings of the layers that meet between inverters and across abutted columns
SPACING = {"diff": U(0.27), "li": U(0.17), "metal1": U(0.14), "metal2": U(0.14)}

# implant edges stay half their 0.38 um spacing inside the column, so that columns of any
# flavours abut. magic grows the select implants 0.125 um around diffusion.
IMPLANT_EDGE = U(0.19)
SELECT_OVER_DIFF = U(0.125)
DIFF_EDGE = IMPLANT_EDGE + SELECT_OVER_DIFF

LI = U(0.17)
LI_SPACE = U(0.17)
PAD = U(0.26)
PAD_TALL = U(0.32)
BAR = U(0.32)
VIA1 = U(0.26)
MCON = U(0.17)
PIN = U(0.3)

# vertical clearances
PC_TO_TAP = U(0.235)
POLY_TO_TAP = U(0.075)
DIFF_TO_TAP = U(0.27)
NPC_GAP = U(0.47)
LVT_HVT_GATE = U(0.74)
NDIFF_TO_NWELL = U(0.34)
NWELL_OVER_PDIFF = U(0.18)
M1_TO_RAIL = U(0.14)


@dataclass
class Inverter:
    n: object
    p: object
    c0: int = 0
    spine: int = 0
    columns_n: list = field(default_factory=list)
    columns_p: list = field(default_factory=list)

    @property
    def interleaved(self):
        return self.n.interleaved or self.p.interleaved


@dataclass
class Column:
    name: str
    width: int
    height: int
    shapes: list
    placements: list
    labels: list
    vin_x: tuple
    t_x: tuple


def lower_need(n):
    """Height from the cell bottom to the nfet centre."""
    need = TAP_CONTACT[1] + LI_SPACE - min(p.li.y1 for p in n.pads)
    need = max(need, TAP_DIFF[1] + PC_TO_TAP - min(p.contact.y1 for p in n.pads))
    need = max(need, TAP_DIFF[1] + POLY_TO_TAP - n.poly.y1)
    need = max(need, TAP_DIFF[1] + DIFF_TO_TAP - n.diff.y1)
    need = max(need, RAIL + M1_TO_RAIL - n.diff.y1)
    return need


def upper_need(p):
    """Height from the pfet centre to the cell top."""
    need = TAP_CONTACT[1] + LI_SPACE + max(q.li.y2 for q in p.pads)
    need = max(need, TAP_DIFF[1] + PC_TO_TAP + max(q.contact.y2 for q in p.pads))
    need = max(need, TAP_DIFF[1] + POLY_TO_TAP + p.poly.y2)
    need = max(need, TAP_DIFF[1] + DIFF_TO_TAP + p.diff.y2)
    need = max(need, RAIL + M1_TO_RAIL + p.diff.y2)
    if p.nwell is not None:
        need = max(need, p.nwell.y2)
    return need


def gap_need(n, p):
    """Least distance from the nfet centre to the pfet centre."""
    need = max(q.contact.y2 for q in n.pads) + NPC_GAP - min(q.contact.y1 for q in p.pads)
    need = max(need, n.diff.y2 + LVT_HVT_GATE - p.diff.y1)
    if p.nwell is not None:
        need = max(need, n.diff.y2 + NDIFF_TO_NWELL - p.nwell.y1)
    need = max(need, n.diff.y2 + NDIFF_TO_NWELL + NWELL_OVER_PDIFF - p.diff.y1)
    return need


def height_need(n, p):
    return lower_need(n) + gap_need(n, p) + upper_need(p)


def snap(value, grid=2):
    return -(-value // grid) * grid


def build(name, n, p, height):
    """Shapes of one column: two equal inverters side by side, nfets below, pfets above."""
    yn = lower_need(n)
    yp = height - upper_need(p)
    if yp - yn < gap_need(n, p):
        raise LayoutError(f"{name}: the common height is below the column's own need")

    shapes = []
    placements = []
    labels = []

    def paint(layer, rect):
        shapes.append(Shape(layer, rect))

    n_top = max(q.li.y2 for q in n.top_pads) + yn
    p_bottom = min(q.li.y1 for q in p.bottom_pads) + yp
    y_gap = (n_top + p_bottom) // 2

    inverters = [Inverter(n, p), Inverter(n, p)]
    previous = None
    for index, inverter in enumerate(inverters):
        left = spine_offset(inverter)
        if previous is None:
            c0 = max(DIFF_EDGE - (min(n.diff.x1 - n.column_x(0), p.diff.x1 - p.column_x(0))),
                     SPACING["li"] // 2 + left + LI // 2,
                     SPACING["metal2"] // 2 + left + PAD // 2)
        else:
            c0 = previous_right(previous) + clearance(previous, inverter)
        c0 = snap(c0)
        inverter.c0 = c0
        inverter.spine = c0 - left
        inverter.columns_n = [c0 + n.column_x(k) - n.column_x(0) for k in range(n.spec.nf + 1)]
        inverter.columns_p = [c0 + p.column_x(k) - p.column_x(0) for k in range(p.spec.nf + 1)]
        placements.append(Placement(n.cell, f"xn{index + 1}", c0 - n.column_x(0), yn))
        placements.append(Placement(p.cell, f"xp{index + 1}", c0 - p.column_x(0), yp))
        previous = inverter

    right = max(previous.columns_n[-1] + (n.diff.x2 - n.column_x(n.spec.nf)),
                previous.columns_p[-1] + (p.diff.x2 - p.column_x(p.spec.nf))) + DIFF_EDGE
    right = max(right, previous.columns_n[-1] + LI // 2 + SPACING["li"] // 2,
                previous.columns_p[-1] + LI // 2 + SPACING["li"] // 2)
    width = snap(right)

    # rails and taps
    paint("metal1", Rect(0, 0, width, RAIL))
    paint("metal1", Rect(0, height - RAIL, width, height))
    paint("psd", Rect(DIFF_EDGE, TAP_DIFF[0], width - DIFF_EDGE, TAP_DIFF[1]))
    paint("nsd", Rect(DIFF_EDGE, height - TAP_DIFF[1], width - DIFF_EDGE, height - TAP_DIFF[0]))
    paint("locali", Rect(0, TAP_CONTACT[0], width, TAP_CONTACT[1]))
    paint("locali", Rect(0, height - TAP_CONTACT[1], width, height - TAP_CONTACT[0]))
    inset = DIFF_EDGE + TAP_END
    for layer in ("psc", "mcon"):
        paint(layer, Rect(inset, TAP_CONTACT[0], width - inset, TAP_CONTACT[1]))
    for layer in ("nsc", "mcon"):
        paint(layer, Rect(inset, height - TAP_CONTACT[1], width - inset, height - TAP_CONTACT[0]))

    # nwell over the pfets and the n-tap
    well_bottom = yp + (p.nwell.y1 if p.nwell is not None else p.diff.y1 - NWELL_OVER_PDIFF)
    well_bottom = max(well_bottom, yn + n.diff.y2 + NDIFF_TO_NWELL)
    paint("nwell", Rect(0, well_bottom, width, height))

    for inverter in inverters:
        route_inverter(inverter, yn, yp, y_gap, height, paint)

    first, second = inverters

    # vin on met2 from the bottom edge to the first gate spine
    x_in = first.spine
    paint("metal2", Rect(x_in - PAD // 2, 0, x_in + PAD // 2, y_gap + PAD_TALL // 2))
    paint("via1", box(x_in, y_gap, VIA1, VIA1))
    paint("metal1", box(x_in, y_gap, PAD, PAD_TALL))
    paint("mcon", box(x_in, y_gap, MCON, MCON))

    # mid: first drain bar over to the second gate spine
    drains = drain_columns(first)
    bar_left = min(r.x1 for r in drains)
    paint("metal1", Rect(bar_left, y_gap - BAR // 2, second.spine + PAD // 2, y_gap + BAR // 2))
    paint("mcon", box(second.spine, y_gap, MCON, MCON))

    # t: second drain bar up to the top edge on met2
    drains = drain_columns(second)
    paint("metal1", Rect(min(r.x1 for r in drains), y_gap - BAR // 2,
                         max(r.x2 for r in drains), y_gap + BAR // 2))
    x_t = second.columns_n[1]
    paint("metal1", box(x_t, y_gap, PAD, PAD_TALL))
    paint("via1", box(x_t, y_gap, VIA1, VIA1))
    paint("metal2", Rect(x_t - PAD // 2, y_gap - PAD_TALL // 2, x_t + PAD // 2, height))

    labels.append(Label("vin", "metal2", Rect(x_in - PAD // 2, 0, x_in + PAD // 2, PIN), 1))
    labels.append(Label("t", "metal2", Rect(x_t - PAD // 2, height - PIN, x_t + PAD // 2, height), 2))
    labels.append(Label("vddq", "metal1", Rect(0, height - RAIL, width, height), 3))
    labels.append(Label("vss", "metal1", Rect(0, 0, width, RAIL), 4))

    return Column(name, width, height, shapes, placements, labels,
                  (x_in - PAD // 2, x_in + PAD // 2), (x_t - PAD // 2, x_t + PAD // 2))


def spine_offset(inverter):
    """Distance from the first source column to the gate spine."""
    # interleaved gate contacts need the spine beside the device, from the lower bar to the upper
    if inverter.interleaved:
        return LI // 2 + LI_SPACE + LI // 2 + U(0.03)
    return 0


def previous_right(inverter):
    return max(inverter.columns_n[-1], inverter.columns_p[-1])


def clearance(previous, following):
    """Distance from the last column of one inverter to the first of the next."""
    n, p = previous.n, previous.p
    diff_right = max(n.diff.x2 - n.column_x(n.spec.nf), p.diff.x2 - p.column_x(p.spec.nf))
    diff_left = max(following.n.column_x(0) - following.n.diff.x1, following.p.column_x(0) - following.p.diff.x1)
    left = spine_offset(following)
    need = diff_right + SPACING["diff"] + diff_left
    need = max(need, LI // 2 + SPACING["li"] + left + LI // 2)
    metal_right = max(r.x2 - c.cx for r, c in zip(n.column_metal, n.columns))
    need = max(need, metal_right + SPACING["metal1"] + left + PAD // 2)
    return need


def drain_columns(inverter):
    rects = []
    for device, columns in ((inverter.n, inverter.columns_n), (inverter.p, inverter.columns_p)):
        for k in range(1, device.spec.nf + 1, 2):
            metal = device.column_metal[k]
            half = (metal.x2 - metal.x1) // 2
            rects.append(Rect(columns[k] - half, 0, columns[k] + half, 1))
    return rects


def route_inverter(inverter, yn, yp, y_gap, height, paint):
    n, p = inverter.n, inverter.p
    spine = inverter.spine

    # even columns are sources, so the first column never meets the gate pad in the gap
    for k, x in enumerate(inverter.columns_n):
        metal = n.column_metal[k]
        half = (metal.x2 - metal.x1) // 2
        if k % 2 == 0:
            paint("metal1", Rect(x - half, 0, x + half, yn + metal.y2))
        else:
            paint("metal1", Rect(x - half, yn + metal.y1, x + half, y_gap + BAR // 2))
    for k, x in enumerate(inverter.columns_p):
        metal = p.column_metal[k]
        half = (metal.x2 - metal.x1) // 2
        if k % 2 == 0:
            paint("metal1", Rect(x - half, yp + metal.y1, x + half, height))
        else:
            paint("metal1", Rect(x - half, y_gap - BAR // 2, x + half, yp + metal.y2))

    # gate bars on li, joined by the spine
    dx_n = inverter.c0 - n.column_x(0)
    dx_p = inverter.c0 - p.column_x(0)
    low = high = None
    bars = []
    if n.top_pads:
        bars.append((n.top_pads, dx_n, yn))
    if n.interleaved and n.bottom_pads:
        bars.append((n.bottom_pads, dx_n, yn))
    if p.bottom_pads:
        bars.append((p.bottom_pads, dx_p, yp))
    if p.interleaved and p.top_pads:
        bars.append((p.top_pads, dx_p, yp))
    for pads, dx, dy in bars:
        li = bounding(q.li for q in pads).moved(dx, dy)
        bar = Rect(min(li.x1, spine - LI // 2), li.y1, max(li.x2, spine + LI // 2), li.y2)
        paint("locali", bar)
        low = bar.y1 if low is None else min(low, bar.y1)
        high = bar.y2 if high is None else max(high, bar.y2)
    paint("locali", Rect(spine - LI // 2, low, spine + LI // 2, high))
