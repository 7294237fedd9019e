from ..contacts import ContactRules
from . import Corner, Flavour, Kit

NFETS = (
    Flavour("sky130_fd_pr__nfet_01v8", "n", 0.15, "nfet_01v8"),
    Flavour("sky130_fd_pr__nfet_01v8_lvt", "n", 0.15, "nfet_01v8_lvt"),
)

# pfet_01v8_lvt has no model bin below L = 0.35 um
PFETS = (
    Flavour("sky130_fd_pr__pfet_01v8", "p", 0.15, "pfet_01v8"),
    Flavour("sky130_fd_pr__pfet_01v8_hvt", "p", 0.15, "pfet_01v8_hvt"),
    Flavour("sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, "pfet_01v8_lvt"),
)

CORNERS = (
    Corner("tt", "tt", 27),
    Corner("ss", "ss", 125),
    Corner("ff", "ff", -40),
    Corner("sf", "sf", -40),
    Corner("fs", "fs", 125),
)

# licon and mcon columns as the kit's device generator draws them and the tech file's cifoutput cuts
# them, with the resistances of the tech file's extract section (licon as the kit's rcn and rcp)
CONTACTS = ContactRules(
    cut_um=0.17,
    cut_space_um=0.17,
    diff_enclosure_um=0.06,
    via_cut_um=0.17,
    via_space_um=0.19,
    cut_ohms={"n": 185.0, "p": 585.0},
    via_ohms=9.3,
    sheet_ohms={"n": 120.0, "p": 197.0},
    # Magic's resistance extraction takes the diffusion from the gate edge up to the cut centres
    gate_to_cut_um=0.145,
    pitch_length_um=0.19,
    metal_ohms_per_um=0.125 / 0.23,
    # metal1 and rail beyond half the finger, about 1 ohm, fitted to the extraction of the cells' own
    # Magic views; the cell's height is not known while it is sized
    metal_reach_um=2.0,
)

KIT = Kit(
    name="sky130",
    folder="sky130",
    vdd=1.8,
    range_v=(0.55, 1.15),
    w_min=0.42,
    w_max=80.0,
    l_min=0.15,
    l_max=8.0,
    # the kit's device generator draws L and each finger's W on a 10 nm grid
    grid=0.01,
    finger_w_max=4.0,
    nfets=NFETS,
    pfets=PFETS,
    model_lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
    sections={"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"},
    mismatch_sections={"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"},
    corners=CORNERS,
    temps=(-40, 27, 125),
    spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck"),
    model_files=("$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",),
    layout=True,
    contacts=CONTACTS,
    extra={"stdcells": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd",
           "magicrc": "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"},
)
