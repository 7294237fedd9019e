import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from arum.post import plots, settle
from conftest import CASES, ROOT, write_ramp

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
    write_ramp(os.path.join(folder, f"{process}_temp_{temp}"), vin, code, np.full(len(vin), 1e-4))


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
    os.remove(folder / "ff_temp_-40" / "dc_coarse.txt")
    assert plots.main(["dc", str(folder), str(tmp_path / "dc.png")]) == 2
    assert "no sweep for ff, -40 C" in capsys.readouterr().err
    assert not (tmp_path / "dc.png").exists()


@pytest.mark.parametrize("case, status, message", [
    ("garbled_line.txt", 2, "line 7"),
    ("never_31.txt", 1, "never reaches code 31"),
])
def test_exit_code_of_a_bad_point(tmp_path, case, status, message):
    folder = folder_with(tmp_path / "runs", ("tt", 27))
    # the case stands for both sweeps, so that it is read as it is
    for name in ("dc_coarse.txt", "dc_fine.txt"):
        shutil.copy(os.path.join(CASES, "dc", case), folder / "ss_temp_125" / name)
    done = subprocess.run([sys.executable, "-m", "arum.post.plots", "dc", str(folder), str(tmp_path / "dc.png")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == status and done.stdout == ""
    assert done.stderr.startswith("arum.plots dc: ") and message in done.stderr and "ss_temp_125" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "dc.png").exists()


def test_drift_plots_each_threshold_against_its_own_endpoint_line(tmp_path):
    from arum.sizing import scan, window

    tt, ss = scan.Point("tt", 27), scan.Point("ss", 125)
    family = scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.5, "sky130_fd_pr__pfet_01v8_lvt", 0.35)
    straight = tuple(0.8 + 0.02 * k for k in range(31))
    bowed = tuple(0.7 + 0.018 * k + (0.009 if k == 15 else 0.0) for k in range(31))
    chosen = window.Window(family, 0.8, 0.6, (), (), {tt: straight, ss: bowed}, 0.5, 0.5, ss, ss, 0.0)
    plotted = plots.drift(chosen, str(tmp_path / "drift.png"), "test")
    assert max(abs(v) for v in plotted[tt]) < 1e-9
    assert plotted[ss][15] == pytest.approx(0.5)
    assert [k for k, v in enumerate(plotted[ss]) if abs(v) > 1e-9] == [15]


# step

def step_case(name):
    return os.path.join(CASES, "step", name)


def marked(axis, name):
    line = next(line for line in axis.get_lines() if line.get_gid() == name)
    return line.get_xdata()[0]


def test_step_plot_is_a_png(tmp_path, capsys):
    output = tmp_path / "step.png"
    assert plots.main(["step", step_case("good.txt"), str(output)]) == 0
    data = output.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 10000
    assert capsys.readouterr().out == (f"arum.plots: {output}, settled 0.380 ns after the rising edge (d0) "
                                       f"and 0.360 ns after the falling edge (d0)\n")


@pytest.mark.parametrize("name", ["good.txt", "glitch.txt", "ladder_ends_late.txt", "thermometer_order.txt"])
def test_step_lines_sit_at_the_measured_figures(tmp_path, name):
    measured = settle.settling(settle.read_wave(step_case(name)))
    edges, axes = plots.step(settle.read_wave(step_case(name)), str(tmp_path / "step.png"), "case")
    assert edges == measured
    for edge, axis in zip(measured, axes):
        assert marked(axis, "settle") == pytest.approx(edge.settle * 1e9, abs=1e-9)
        assert marked(axis, "thermometer") == pytest.approx(edge.thermometer * 1e9, abs=1e-9)
        assert f"t{edge.last_thermometer}, last to switch" in [line.get_label() for line in axis.get_lines()]
    assert axes[0].get_xlim() == axes[1].get_xlim()


def test_step_lines_of_the_ramped_case_by_hand(tmp_path):
    # d0 ramps last on both edges and leaves its band 0.38 ns and 0.36 ns after the 50% points
    _, (left, right) = plots.step(settle.read_wave(step_case("good.txt")), str(tmp_path / "step.png"), "case")
    assert marked(left, "settle") == pytest.approx(0.38, abs=1e-9)
    assert marked(right, "settle") == pytest.approx(0.36, abs=1e-9)
    assert marked(left, "thermometer") == pytest.approx(0.14, abs=1e-9)
    assert marked(right, "thermometer") == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("name, status, message", [
    ("no_such_wave.txt", 2, "no waveform file"),
    ("garbled_line.txt", 2, ", line 7: '1.200000000x-09 1.250000000e+00"),
    ("empty.txt", 2, "the waveform file is empty"),
    ("missing_thermometer.txt", 2, "has no column v(xdut.t17)"),
    ("never_settles_rise.txt", 1, "d3 is at 1.5 V at the end of the hold after the rising edge"),
])
def test_step_bad_waveform_writes_no_plot(tmp_path, name, status, message):
    output = tmp_path / "step.png"
    done = subprocess.run([sys.executable, "-m", "arum.post.plots", "step", step_case(name), str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == status and done.stdout == ""
    assert done.stderr.startswith(f"arum.plots step: {step_case(name)}") and message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not output.exists()


@pytest.mark.parametrize("name", ["step.pdf", "step.png.txt", "step"])
def test_step_output_must_be_png(tmp_path, capsys, name):
    output = tmp_path / name
    assert plots.main(["step", step_case("good.txt"), str(output)]) == 2
    assert capsys.readouterr().err == (f"arum.plots step: {output}: the plot is written as PNG, "
                                       f"so the name must end in .png\n")
    assert list(tmp_path.iterdir()) == []


def test_step_title_names_the_corner_of_the_run(tmp_path):
    wave = tmp_path / settle.WAVE_FILE
    shutil.copy(step_case("good.txt"), wave)
    assert plots.step_title(str(wave)) == "tiq_adc full-scale step, corner not recorded (step_wave.txt)"
    (tmp_path / "run.sp").write_text("* run at ss, 1.8 V, 125 C, res high, cap high\n.param MC_MM_SWITCH=0\n")
    assert plots.step_title(str(wave)) == "tiq_adc full-scale step at ss, 1.8 V, 125 C, res high, cap high"
