import re

import pytest

from arum import kits, sizes
from arum.sizing import footprint, report, scan, size
from arum.sizes import CellSize

KIT = kits.get("sky130")
SS = scan.Point("ss", 125)
POINTS = scan.sizing_points(KIT)


def rows_with(widths):
    """Seven sized cells on a 20 mV line at every point but ss, 125 C, where the codes have the given widths."""
    at_ss = [0.6]
    for width in widths:
        at_ss.append(at_ss[-1] + 0.02 * width)
    found = []
    for k in range(7):
        cell = CellSize(k + 1, 0.6 + 0.02 * k, "sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.4, 1,
                        "sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.4, 1, 0.6 + 0.02 * k)
        vth = {p: (at_ss[k] if p == SS else 0.6 + 0.02 * k) for p in POINTS}
        found.append(sizes.Sized(cell, vth, 4.0, 4.5, 0.5, 0.8, 20.0, 33.2, "feasible"))
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_sizing_report_takes_the_magnitude_of_a_narrow_code(reverse, tmp_path):
    # code 3 half an LSB wide and code 4 wider by 30%, so the worst DNL and INL are both negative
    widths = [1.1, 1.1, 0.5, 1.3, 1.0, 1.0]
    if reverse:
        widths.reverse()
    rows = rows_with(widths)
    outcome = size.Outcome(rows=rows, built=footprint.Footprint({k: 1.7 for k in range(1, 8)}, 11.6))
    options = size.Options(kit=KIT, trials=4)
    text = "\n".join(report.cells_section(options, outcome, POINTS, str(tmp_path / "sizing.rst")))
    assert re.search(r"\| worst DNL, predicted +\| 0\.500 LSB at ss 125 C +\|", text)
    assert re.search(r"\| worst INL, predicted +\| 0\.300 LSB at ss 125 C +\|", text)
