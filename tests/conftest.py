import os

import numpy as np
import pytest

from arum.post import measure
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


def split_ramp(code, every=8, margin=40):
    """Index ranges of the DC ramp's coarse and fine sweeps in a ramp of fine points, as the deck picks them."""
    coarse = np.arange(0, len(code), every)
    changed = coarse[code[coarse] != 0]
    short = coarse[code[coarse] != 31]
    if changed.size == 0 or short.size == 0:
        return coarse, 0, len(code) - 1
    low = max(changed[0] - every - margin, 0)
    high = min(short[-1] + every + margin, len(code) - 1)
    return coarse, low, high


def sweep_text(vin, code, current):
    rows = "".join(f" {v:.9e}  {c:.9e}  {i:.9e}\n" for v, c, i in zip(vin, code, current))
    return " v-sweep          code             idd\n" + rows


def write_ramp(folder, vin, code, current, every=8, margin=40):
    """The coarse and fine sweep files that the DC ramp's deck would write for this transfer."""
    coarse, low, high = split_ramp(np.asarray(code), every, margin)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, measure.COARSE_FILE), "w") as handle:
        handle.write(sweep_text(vin[coarse], code[coarse], current[coarse]))
    with open(os.path.join(folder, measure.FINE_FILE), "w") as handle:
        handle.write(sweep_text(vin[low:high + 1], code[low:high + 1], current[low:high + 1]))
    return low, high
