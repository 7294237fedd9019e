import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from arum import plots
from conftest import CASES, ROOT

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


def plotted(axis, label):
    line = next(line for line in axis.get_lines() if line.get_label() == label)
    return dict(zip(line.get_xdata(), line.get_ydata()))


def test_panels_hold_the_dnl_and_inl_of_the_sweeps(tmp_path):
    results = plots.transfers(folder_with(tmp_path / "runs", ("ss", -40)))
    upper, lower = plots.draw(results, str(tmp_path / "dc.png"), "case")
    assert upper.get_ylabel() == "DNL (LSB)" and lower.get_ylabel() == "endpoint INL (LSB)"

    # at ss -40 C code 12 holds 120 points and code 13 holds 40, with an LSB of 80 points, so
    # transition 13 is 40 points late and transition 14 is back in place
    dnl, inl = plotted(upper, "ss -40 C"), plotted(lower, "ss -40 C")
    assert dnl[12] == pytest.approx(0.5, abs=1e-9) and dnl[13] == pytest.approx(-0.5, abs=1e-9)
    assert inl[13] == pytest.approx(0.5, abs=1e-9)
    assert inl[12] == pytest.approx(0, abs=1e-9) and inl[14] == pytest.approx(0, abs=1e-9)

    # the other points are 8 points off at codes 5 and 6
    dnl, inl = plotted(upper, "ff 125 C"), plotted(lower, "ff 125 C")
    assert dnl[5] == pytest.approx(0.1, abs=1e-9) and dnl[6] == pytest.approx(-0.1, abs=1e-9)
    assert inl[6] == pytest.approx(0.1, abs=1e-9) and dnl[12] == pytest.approx(0, abs=1e-9)


def test_missing_point_exits_2(tmp_path, capsys):
    folder = folder_with(tmp_path / "runs", ("tt", 27))
    os.remove(folder / "ff_temp_-40" / "dc_sweep.txt")
    assert plots.main(["dc", str(folder), str(tmp_path / "dc.png")]) == 2
    assert "no sweep for ff, -40 C" in capsys.readouterr().err
    assert not (tmp_path / "dc.png").exists()


@pytest.mark.parametrize("case, status, message", [
    ("garbled_line.txt", 2, "line 7"),
    ("never_31.txt", 1, "never reaches code 31"),
])
def test_exit_code_of_a_bad_point(tmp_path, case, status, message):
    folder = folder_with(tmp_path / "runs", ("tt", 27))
    shutil.copy(os.path.join(CASES, "dc", case), folder / "ss_temp_125" / "dc_sweep.txt")
    done = subprocess.run([sys.executable, "-m", "arum.plots", "dc", str(folder), str(tmp_path / "dc.png")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == status and done.stdout == ""
    assert done.stderr.startswith("arum.plots dc: ") and message in done.stderr and "ss_temp_125" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "dc.png").exists()


def test_drift_plots_each_threshold_against_its_own_endpoint_line(tmp_path):
    from arum import scan, window

    tt, ss = scan.Point("tt", 27), scan.Point("ss", 125)
    family = scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.5, "sky130_fd_pr__pfet_01v8_lvt", 0.35)
    straight = tuple(0.8 + 0.02 * k for k in range(31))
    bowed = tuple(0.7 + 0.018 * k + (0.009 if k == 15 else 0.0) for k in range(31))
    chosen = window.Window(family, 0.8, 0.6, (), (), {tt: straight, ss: bowed}, 0.5, 0.5, ss, ss, 0.0)
    plotted = plots.drift(chosen, str(tmp_path / "drift.png"), "test")
    assert max(abs(v) for v in plotted[tt]) < 1e-9
    assert plotted[ss][15] == pytest.approx(0.5)
    assert [k for k, v in enumerate(plotted[ss]) if abs(v) > 1e-9] == [15]
