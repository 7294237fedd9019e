import math

import numpy as np
import pytest

from arum import devices, kits, spice
from device_case import sg13g2_table, sky130_table

SKY130 = kits.get("sky130")
SG13G2 = kits.get("ihp-sg13g2")

TWO_POINTS = """* two drain currents in saturation, W 1 um, L 1 um, Vds = 1.8 V
{library}
vdd vdd 0 1.8
vgn gn 0 0.70
vgp gp 0 0.75
vdn dn 0 1.8
vdp dp 0 0
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xp dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.control
set numdgt=10
op
let idn1 = -i(vdn)
let idp1 = i(vdp)
print idn1 idp1
alter vgn dc = 0.95
alter vgp dc = 0.50
op
let idn2 = -i(vdn)
let idp2 = i(vdp)
print idn2 idp2
.endc
.end
"""


ONE_NFET = """* two drain currents of {device} in saturation, W 1 um, L {length} um, Vds = {vds} V
{library}
vg g 0 {vgs1}
vd d 0 {vds}
xn d g 0 0 {device} {geometry}
.control
set numdgt=10
op
let id1 = -i(vd)
print id1
alter vg dc = {vgs2}
op
let id2 = -i(vd)
print id2
.endc
.end
"""


def two_point_line(vgs1, id1, vgs2, id2, w_um, l_um):
    slope = (math.sqrt(id2) - math.sqrt(id1)) / (vgs2 - vgs1)
    vt = vgs1 - math.sqrt(id1) / slope
    return vt, 2 * slope ** 2 * l_um / w_um


def test_extraction_matches_two_drain_currents(tmp_path):
    deck = spice.Deck("two_points", TWO_POINTS.format(library=spice.library(SKY130)),
                      ("idn1", "idn2", "idp1", "idp2"))
    currents = spice.run(SKY130, deck, str(tmp_path / "two_points"))

    # nfet at Vgs 0.70 V and 0.95 V, pfet at Vsg 1.05 V and 1.30 V, all inside Vt + 0.1 V to Vt + 0.4 V
    vtn, kpn = two_point_line(0.70, currents["idn1"], 0.95, currents["idn2"], 1, 1)
    vtp, kpp = two_point_line(1.05, currents["idp1"], 1.30, currents["idp2"], 1, 1)
    table = sky130_table()
    nfet = table[("sky130_fd_pr__nfet_01v8", 1.0)]
    pfet = table[("sky130_fd_pr__pfet_01v8", 1.0)]
    assert nfet.vt == pytest.approx(vtn, abs=0.01)
    assert pfet.vt == pytest.approx(vtp, abs=0.01)
    assert nfet.kp == pytest.approx(kpn, rel=0.05)
    assert pfet.kp == pytest.approx(kpp, rel=0.05)
    assert 0.4 < vtn < 0.8 and 0.7 < vtp < 1.1


@pytest.mark.parametrize("kit, table, device, length, vgs", [
    (SKY130, sky130_table, "sky130_fd_pr__nfet_01v8_lvt", 1.0, (0.60, 0.80)),
    (SG13G2, sg13g2_table, "sg13_lv_nmos", 1.0, (0.35, 0.55)),
], ids=["nfet_01v8_lvt", "sg13_lv_nmos"])
def test_second_device_matches_two_drain_currents(tmp_path, kit, table, device, length, vgs):
    # both gate voltages lie inside Vt + 0.1 V to Vt + 0.4 V, Vt being 0.45 V and 0.21 V
    text = ONE_NFET.format(device=device, length=f"{length:g}", vds=kit.vdd, vgs1=vgs[0], vgs2=vgs[1],
                           library=spice.library(kit), geometry=devices.geometry(kit, 1, length))
    currents = spice.run(kit, spice.Deck("two_points", text, ("id1", "id2")), str(tmp_path / "two_points"))
    vt, kp = two_point_line(vgs[0], currents["id1"], vgs[1], currents["id2"], 1, length)

    extracted = table()[(device, length)]
    assert vgs[0] - 0.4 <= vt <= vgs[0] - 0.1 and vgs[1] - 0.4 <= vt <= vgs[1] - 0.1
    assert extracted.vt == pytest.approx(vt, abs=0.01)
    assert extracted.kp == pytest.approx(kp, rel=0.05)


def test_every_flavour_at_every_length():
    table = sky130_table()
    for flavour in SKY130.nfets + SKY130.pfets:
        extracted = sorted(l for name, l in table if name == flavour.name)
        assert extracted[0] == flavour.l_min
        assert extracted == devices.lengths(SKY130, flavour)
    assert devices.lengths(SKY130, SKY130.flavour("pfet_01v8_lvt")) == [0.35, 0.5, 1.0, 2.0, 4.0]
    for params in table.values():
        assert 0.1 < params.vt < 1.2 and 10e-6 < params.kp < 500e-6


def test_fit_of_an_ideal_square_law():
    # Id = (k'/2)(W/L)(Vgs - Vt)^2 with k' 200 uA/V2, W/L = 1/0.5, Vt 0.45 V, and a leakage floor
    vgs = np.arange(0, 361) * 0.005
    current = 0.5 * 200e-6 * 2.0 * np.maximum(vgs - 0.45, 0) ** 2 + 1e-12
    vt, slope = devices.fit(vgs, current, "ideal")
    assert vt == pytest.approx(0.45, abs=1e-4)
    assert 2 * slope ** 2 * 0.5 / 1.0 == pytest.approx(200e-6, rel=1e-3)


@pytest.mark.parametrize("below, above, expected", [
    # the steeper line is the one from zero at 0.4 V
    (3.0, 1.0, 0.4),
    # the steeper line runs through 0.4 at 0.8 V and crosses zero at 0.8 - 0.4/3 V
    (1.0, 3.0, 0.8 - 0.4 / 3),
])
def test_first_vt_is_taken_at_the_steepest_slope(below, above, expected):
    # sqrt(Id) rises from zero at 0.4 V with one slope up to a knee at 0.8 V and another above it
    vgs = np.arange(0, 361) * 0.005
    root = np.where(vgs < 0.8, below * np.maximum(vgs - 0.4, 0), below * 0.4 + above * (vgs - 0.8))
    assert devices.tangent_vt(vgs, root) == pytest.approx(expected, abs=1e-9)


def test_fit_without_room_for_its_window_fails():
    vgs = np.arange(0, 361) * 0.005
    current = 0.5 * 200e-6 * np.maximum(vgs - 1.6, 0) ** 2 + 1e-12
    with pytest.raises(devices.ExtractError, match=r"late: the fit window .* at Vt = 1.600 V leaves the 0 V to 1.8 V sweep"):
        devices.fit(vgs, current, "late")
