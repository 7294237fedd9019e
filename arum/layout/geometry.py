from dataclasses import dataclass

from ..errors import ArumError

# magic internal units on sky130 (magscale 1 2): 5 nm
UNIT_UM = 0.005


class LayoutError(ArumError):
    pass


def units(value_um):
    return int(round(value_um / UNIT_UM))


def microns(value):
    return value * UNIT_UM


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def values(self):
        return f"{self.x1} {self.y1} {self.x2} {self.y2}"


def box(cx, cy, width, height):
    """Rectangle of the given size centred on (cx, cy), all in internal units."""
    return Rect(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


def bounding(rects):
    rects = list(rects)
    result = rects[0]
    for item in rects[1:]:
        result = result.union(item)
    return result


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Label:
    name: str
    layer: str
    rect: Rect
    port: int


@dataclass(frozen=True)
class Placement:
    cell: str
    instance: str
    x: int
    y: int
