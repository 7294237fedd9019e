import os

import numpy as np
import pytest

from arum import plots

STEP = 0.25e-3


def write_sweep(folder, process, temp, wide_code, extra_points):
    """A ramp of 80 points a code, with one code made wider and its neighbour narrower."""
    widths = [80] * 30
    widths[wide_code - 1] += extra_points
    widths[wide_code] -= extra_points
    edges = 400 + np.concatenate(([0], np.cumsum(widths)))
    index = np.arange(edges[-1] + 400)
    code = np.searchsorted(edges, index, side="right")
    vin = 0.3 + index * STEP
    path = os.path.join(folder, f"{process}_temp_{temp}")
    os.makedirs(path)
    with open(os.path.join(path, "dc_sweep.txt"), "w") as handle:
        handle.write("v-sweep code idd\n")
        for v, c in zip(vin, code):
            handle.write(f"{v:.6f} {c} 1e-4\n")


def folder_with(tmp_path, worst):
    for process, temp in plots.POINTS:
        extra = 40 if (process, temp) == worst else 8
        write_sweep(tmp_path, process, temp, 12 if (process, temp) == worst else 5, extra)
    return tmp_path


@pytest.mark.parametrize("worst", [("ss", -40), ("ff", 125)])
def test_plot_names_the_worst_point(tmp_path, capsys, worst):
    folder = folder_with(tmp_path / "runs", worst)
    output = tmp_path / "dc.png"
    assert plots.main(["dc", str(folder), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = capsys.readouterr().out
    assert f"worst DNL +0.500 LSB at code 12, {worst[0]} {worst[1]} C" in printed


def test_missing_point_fails(tmp_path, capsys):
    folder = folder_with(tmp_path / "runs", ("tt", 27))
    os.remove(folder / "ff_temp_-40" / "dc_sweep.txt")
    assert plots.main(["dc", str(folder), str(tmp_path / "dc.png")]) == 1
    assert "no sweep for ff, -40 C" in capsys.readouterr().err
    assert not (tmp_path / "dc.png").exists()
