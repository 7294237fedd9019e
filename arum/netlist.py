import os
import shutil

from . import contacts, encoder, output
from . import sizes as sizes_file
from .templates import render, um


def values(kit):
    return {"kit": kit, "size": lambda value: um(value) + kit.geometry_unit}


def cell_netlist(kit, cell):
    return render("spice/tiq_cell.spice.j2", cell=cell, **values(kit))


def finger_text(kit, width_um, length_um, fingers):
    size = values(kit)["size"]
    return f"l={size(length_um)} w={size(width_um / fingers)} {kit.finger_parameter}=1"


def deck_netlist(kit, cell):
    """The cell for simulation decks, with a resistor for every source and drain column; LVS takes cell_netlist."""
    lines = []
    for stage, (out, gate) in enumerate((("mid", "vin"), ("t", "mid")), start=1):
        for role, flavour, width, length, count, rail in (
                ("n", cell.nfet, cell.wn_um, cell.ln_um, cell.fingers_n, "vss"),
                ("p", cell.pfet, cell.wp_um, cell.lp_um, cell.fingers_p, "vddq")):
            lines += contacts.device_lines(kit, f"{role}{stage}", flavour, width, length, count, out, gate, rail,
                                           finger_text(kit, width, length, count))
    return render("spice/tiq_cell.spice.j2", cell=cell, devices=lines, **values(kit))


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
    """Every netlist of the kit, written beside the folder and moved into place when all are done."""
    texts = {cell.name: cell_netlist(kit, cell) for cell in cells}
    texts["tiq_core"] = core_netlist(kit, cells, source)
    if kit.name == "sky130":
        texts["tiq_encoder"] = encoder_netlist(cells)
        texts["tiq_adc"] = adc_netlist(kit, cells, source)

    staged = output.staging(folder)
    try:
        for name, text in texts.items():
            with open(os.path.join(staged, f"{name}.spice"), "w") as handle:
                handle.write(text)
        output.replace(staged, folder)
    except BaseException:
        shutil.rmtree(staged, ignore_errors=True)
        raise
    return [os.path.join(folder, f"{name}.spice") for name in texts]
