from . import Corner, Flavour, Kit

NFETS = (Flavour("sg13_lv_nmos", "n", 0.13, "lv_nmos"),)
PFETS = (Flavour("sg13_lv_pmos", "p", 0.13, "lv_pmos"),)

CORNERS = (
    Corner("tt", "tt", 27),
    Corner("ss", "ss", 125),
    Corner("ff", "ff", -40),
    Corner("sf", "sf", -40),
    Corner("fs", "fs", 125),
)

KIT = Kit(
    name="ihp-sg13g2",
    folder="sg13g2",
    vdd=1.2,
    range_v=(0.35, 0.8),
    w_min=0.15,
    w_max=20.0,
    l_min=0.13,
    l_max=8.0,
    grid=0.005,
    finger_w_max=4.0,
    nfets=NFETS,
    pfets=PFETS,
    model_lib="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"},
    mismatch_sections={"tt": "mos_tt_mismatch", "ss": "mos_ss_mismatch", "ff": "mos_ff_mismatch"},
    corners=CORNERS,
    temps=(-40, 27, 125),
    spiceinit=(
        "setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )",
        "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
        "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'",
        "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'",
    ),
    model_files=("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",),
    reference_lengths=(0.13, 0.5, 1.0, 2.0, 4.0),
    layout=False,
    # the PSP models read metres, and .option scale does not reach them
    finger_parameter="ng",
    geometry_unit="u",
    extra={"stdcells": "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"},
)
