from dataclasses import dataclass

from .geometry import LayoutError, Rect, Shape, box

# met3 tracks and the met2 lines that reach them, in internal units
TRACK = 72
PITCH = 136
TRACK_SPACE = 64
TRACK_MIN = 160
LINE = 52
VIA2 = 56
VIA2_PAD = (56, 74)

# met2 lines closer than this must not run side by side
CLOSE = 84


@dataclass
class Net:
    name: str
    # (x, "down" or "up"): a met2 line leaving the track towards the row below or above it
    lines: list
    track: int = None

    @property
    def left(self):
        return min(x for x, _ in self.lines) - TRACK // 2

    @property
    def right(self):
        return max(x for x, _ in self.lines) + TRACK // 2

    def extent(self):
        left, right = self.left, self.right
        if right - left < TRACK_MIN:
            grow = TRACK_MIN - (right - left)
            left -= grow // 2
            right = left + TRACK_MIN
        return left, right


def assign(nets):
    """Tracks from the bottom up by the left-edge rule, with every down line's net below every up line's
    net that shares its column."""
    below = {net.name: set() for net in nets}
    for a in nets:
        for b in nets:
            if a is b:
                continue
            for xa, way_a in a.lines:
                for xb, way_b in b.lines:
                    if abs(xa - xb) >= CLOSE:
                        continue
                    if way_a == way_b:
                        raise LayoutError(f"{a.name} and {b.name} both run {way_a} at x = {xa} and {xb}")
                    if way_a == "down":
                        below[b.name].add(a.name)

    placed = {}
    remaining = sorted(nets, key=lambda net: net.extent()[0])
    track = 0
    while remaining:
        right = None
        chosen = []
        for net in remaining:
            left, end = net.extent()
            if right is not None and left < right + TRACK_SPACE:
                continue
            if any(placed.get(name, track) >= track for name in below[net.name]):
                continue
            chosen.append(net)
            right = end
        if not chosen:
            names = ", ".join(net.name for net in remaining)
            raise LayoutError(f"the channel has a loop of column constraints among {names}")
        for net in chosen:
            net.track = track
            placed[net.name] = track
        remaining = [net for net in remaining if net not in chosen]
        track += 1
    return track


def draw(net, y, ends):
    """Shapes of one net on its track at y; ends gives the far end of each met2 line, by x."""
    left, right = net.extent()
    shapes = [Shape("metal3", Rect(left, y - TRACK // 2, right, y + TRACK // 2))]
    for x, way in net.lines:
        shapes.append(Shape("metal2", box(x, y, *VIA2_PAD)))
        shapes.append(Shape("via2", box(x, y, VIA2, VIA2)))
        end = ends[x]
        low, high = (end, y) if way == "down" else (y, end)
        shapes.append(Shape("metal2", Rect(x - LINE // 2, low, x + LINE // 2, high)))
    return shapes
