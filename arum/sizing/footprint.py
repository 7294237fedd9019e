from dataclasses import dataclass

from ..layout import Layout, column
from ..layout.geometry import microns

BUDGET_UM2 = 2790.0


@dataclass(frozen=True)
class Footprint:
    widths_um: dict
    height_um: float

    def area(self, cell):
        return self.widths_um[cell] * self.height_um

    @property
    def total_um2(self):
        return sum(self.widths_um.values()) * self.height_um


def columns(kit, cells, work):
    """Column widths at the common height, as arum layout would draw the cells; Magic draws the devices."""
    layout = Layout(kit, cells, work)
    layout.probe()
    widths = {}
    for cell in cells:
        drawn = column.build(cell.name, *layout.geometry(cell), layout.height)
        widths[cell.cell] = microns(drawn.width)
    return Footprint(widths, microns(layout.height))


def over_budget(footprint, budget=BUDGET_UM2):
    """Cells, largest first, whose columns alone hold the excess over the budget."""
    excess = footprint.total_um2 - budget
    if excess <= 0:
        return []
    named = []
    for cell in sorted(footprint.widths_um, key=lambda k: (-footprint.widths_um[k], k)):
        named.append(cell)
        excess -= footprint.area(cell)
        if excess <= 0:
            break
    return named


def candidates(kit, cells, work):
    """(column width, own height need) in um of each cell, one Magic run for them all."""
    from dataclasses import replace

    numbered = [replace(cell, cell=index) for index, cell in enumerate(cells, start=1)]
    layout = Layout(kit, numbered, work)
    layout.probe()
    found = []
    for cell in numbered:
        need = column.snap(column.height_need(*layout.geometry(cell)))
        drawn = column.build(cell.name, *layout.geometry(cell), need)
        found.append((microns(drawn.width), microns(need)))
    return found
