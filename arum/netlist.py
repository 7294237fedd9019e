import os

from . import encoder
from . import sizes as sizes_file
from .templates import render, um


def values(kit):
    return {"kit": kit, "size": lambda value: um(value) + kit.geometry_unit}


def cell_netlist(kit, cell):
    return render("spice/tiq_cell.spice.j2", cell=cell, **values(kit))


def core_netlist(kit, cells, source):
    order = sizes_file.gray_order(sizes_file.bits_of(cells))
    return render("spice/tiq_core.spice.j2", cells=cells, order=order, source=source, **values(kit))


def encoder_values(cells):
    return {"gates": encoder.gates(sizes_file.bits_of(cells)), "count": len(cells), "library": encoder.LIBRARY}


def encoder_netlist(cells):
    return render("spice/tiq_encoder.spice.j2", **encoder_values(cells))


def adc_netlist(kit, cells, source):
    order = sizes_file.gray_order(sizes_file.bits_of(cells))
    return render("spice/tiq_adc.spice.j2", cells=cells, order=order, source=source,
                  **values(kit), **encoder_values(cells))


def write_all(kit, cells, folder, source):
    os.makedirs(folder, exist_ok=True)
    written = []
    for cell in cells:
        path = os.path.join(folder, f"{cell.name}.spice")
        with open(path, "w") as handle:
            handle.write(cell_netlist(kit, cell))
        written.append(path)
    views = {"tiq_core": core_netlist(kit, cells, source)}
    if kit.name == "sky130":
        views["tiq_encoder"] = encoder_netlist(cells)
        views["tiq_adc"] = adc_netlist(kit, cells, source)
    for name, text in views.items():
        path = os.path.join(folder, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        written.append(path)
    return written
