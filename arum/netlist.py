import os

from . import sizes as sizes_file
from .templates import render, um


def values(kit):
    return {"kit": kit, "size": lambda value: um(value) + kit.geometry_unit}


def cell_netlist(kit, cell):
    return render("spice/tiq_cell.spice.j2", cell=cell, **values(kit))


def core_netlist(kit, cells, source):
    order = sizes_file.gray_order(sizes_file.bits_of(cells))
    return render("spice/tiq_core.spice.j2", cells=cells, order=order, source=source, **values(kit))


def write_all(kit, cells, folder, source):
    os.makedirs(folder, exist_ok=True)
    written = []
    for cell in cells:
        path = os.path.join(folder, f"{cell.name}.spice")
        with open(path, "w") as handle:
            handle.write(cell_netlist(kit, cell))
        written.append(path)
    path = os.path.join(folder, "tiq_core.spice")
    with open(path, "w") as handle:
        handle.write(core_netlist(kit, cells, source))
    written.append(path)
    return written
