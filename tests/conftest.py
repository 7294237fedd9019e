import os

import pytest

from arum import sizes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def plain_cells(count=31):
    cells = []
    for index in range(1, count + 1):
        cells.append(sizes.CellSize(
            cell=index, target_v=round(0.55 + 0.02 * (index - 1), 4),
            nfet="sky130_fd_pr__nfet_01v8", wn_um=2.0, ln_um=0.15, fingers_n=1,
            pfet="sky130_fd_pr__pfet_01v8", wp_um=1.0 + 0.25 * index, lp_um=0.15,
            fingers_p=sizes.fingers(1.0 + 0.25 * index, 4.0),
            vth_tt_v=round(0.55 + 0.02 * (index - 1), 4)))
    return cells


@pytest.fixture
def sizes_path(tmp_path):
    path = tmp_path / "sizes.csv"
    sizes.write(path, plain_cells(), "test case")
    return path
