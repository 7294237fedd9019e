import os
import subprocess
import sys

import numpy as np
import pytest

from arum.post import measure
from conftest import CASES, ROOT, split_ramp, write_ramp

DC_CASES = os.path.join(CASES, "dc")
RAMP_CASES = os.path.join(CASES, "dc_ramp")
BENCH = ["--step", "0.00025", "--coarse-step", "0.002", "--span", "0.3:1.5", "--margin", "0.01"]
STEP = 0.25e-3
FINE_STEP = 1e-5


def ramp(widths, lead=1000, tail=1000, step=STEP, start=0.3, idd=None):
    """A clean transfer: code 0 for lead points, then codes 1 to 30 for their widths in points."""
    assert len(widths) == 30
    edges = lead + np.concatenate(([0], np.cumsum(widths)))
    index = np.arange(edges[-1] + tail)
    code = np.searchsorted(edges, index, side="right")
    vin = start + index * step
    current = np.full(len(vin), 2e-3) if idd is None else idd(vin)
    return vin, code, current, edges


def result_of(vin, code, current):
    return measure.transfer(measure.sweep_from(vin, code, current))


def deviated(deviations, lsb_points=1000):
    """Widths in points of a fine sweep with the given DNL of each code, LSB 1000 points."""
    widths = [lsb_points] * 30
    for k, dnl in deviations.items():
        widths[k - 1] = round(lsb_points * (1 + dnl))
    assert sum(widths) == 30 * lsb_points
    return widths


def fine_figures(widths):
    vin, code, current, _ = ramp(widths, lead=500, tail=500, step=FINE_STEP)
    return result_of(vin, code, current)


# hand calculation

def test_hand_calculation():
    # LSB of 80 points is 20 mV: T1 = 0.55 V, T31 = 1.15 V
    widths = [80] * 30
    widths[8], widths[9] = 80 + 32, 80 - 32
    widths[18], widths[19] = 80 - 24, 80 + 24
    vin, code, current, _ = ramp(widths, idd=lambda v: 2e-3 + 1e-3 * (v - 0.3))
    result = result_of(vin, code, current)

    assert result.t1 == pytest.approx(0.55, abs=1e-12)
    assert result.t31 == pytest.approx(1.15, abs=1e-12)
    assert result.lsb == pytest.approx(0.020, abs=1e-12)

    # W9 = 28 mV, W10 = 12 mV, W19 = 14 mV, W20 = 26 mV
    expected_dnl = {k: 0.0 for k in range(1, 31)}
    expected_dnl.update({9: 0.4, 10: -0.4, 19: -0.3, 20: 0.3})
    assert result.dnl == pytest.approx(expected_dnl, abs=1e-9)

    # transition 10 is 8 mV late, transition 20 is 6 mV early
    expected_inl = {k: 0.0 for k in range(1, 32)}
    expected_inl[10] = 0.4
    expected_inl[20] = -0.3
    assert result.inl == pytest.approx(expected_inl, abs=1e-9)
    assert result.transitions[10] == pytest.approx(0.55 + 8 * 0.020 + 0.028, abs=1e-12)

    values = measure.figures(result)
    assert values["range_v"] == pytest.approx(0.6, abs=1e-12)
    assert values["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert values["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert values["missing_codes"] == 0 and values["no_missing"] == 1
    assert values["out_of_sequence"] == 0
    # idd at (0.55 + 1.15) / 2 = 0.85 V is 2 mA + 0.55 mA
    assert values["idd_mid_ma"] == pytest.approx(2.55, abs=1e-9)


# limits

def test_range_just_past_and_inside():
    narrow = [67] * 16 + [66] * 14
    wide = [67] * 24 + [66] * 6
    assert sum(narrow) * STEP == pytest.approx(0.499) and sum(wide) * STEP == pytest.approx(0.501)

    past = measure.figures(result_of(*ramp(narrow)[:3]))["range_v"]
    inside = measure.figures(result_of(*ramp(wide)[:3]))["range_v"]
    assert past == pytest.approx(0.499, abs=1e-9) and past < 0.5
    assert inside == pytest.approx(0.501, abs=1e-9) and inside > 0.5


def spread(total, codes):
    """Take total points away from the given codes, as evenly as whole points allow."""
    sign = 1 if total >= 0 else -1
    share, extra = divmod(abs(total), len(codes))
    return {k: -sign * (share + (1 if n < extra else 0)) / 1000 for n, k in enumerate(codes)}


@pytest.mark.parametrize("dnl, expected", [(0.501, 0.501), (0.499, 0.499), (-0.501, 0.501), (-0.499, 0.499)])
def test_dnl_just_past_and_inside(dnl, expected):
    others = [k for k in range(1, 31) if k != 5]
    deviations = spread(round(dnl * 1000), others)
    deviations[5] = dnl
    figure = measure.figures(fine_figures(deviated(deviations)))["dnl_lsb"]
    assert figure == pytest.approx(expected, abs=1e-9)
    assert (figure > 0.5) == (expected > 0.5)


@pytest.mark.parametrize("bow, expected", [(1001, 1.001), (999, 0.999), (-1001, 1.001), (-999, 0.999)])
def test_inl_just_past_and_inside(bow, expected):
    # codes 1 to 7 carry the bow and codes 8 to 30 give it back, so transition 8 is furthest off
    rising = spread(-bow, list(range(1, 8)))
    falling = spread(bow, list(range(8, 31)))
    result = fine_figures(deviated({**rising, **falling}))
    figure = measure.figures(result)["inl_lsb"]
    assert figure == pytest.approx(expected, abs=1e-9)
    assert result.worst_inl()[0] == 8
    assert np.sign(result.inl[8]) == np.sign(bow)


def test_one_missing_code():
    widths = [80] * 30
    widths[11], widths[12] = 0, 160
    values = measure.figures(result_of(*ramp(widths)[:3]))
    assert values["missing_codes"] == 1 and values["no_missing"] == 0

    values = measure.figures(result_of(*ramp([80] * 30)[:3]))
    assert values["missing_codes"] == 0 and values["no_missing"] == 1


@pytest.mark.parametrize("milliamps", [1.001, 0.999])
def test_idd_just_past_and_inside(milliamps):
    # current rises 1 mA/V, so the mid-scale value at 0.85 V is set by the offset
    offset = milliamps * 1e-3 - 0.85e-3
    vin, code, current, _ = ramp([80] * 30, idd=lambda v: offset + 1e-3 * v)
    figure = measure.figures(result_of(vin, code, current))["idd_mid_ma"]
    assert figure == pytest.approx(milliamps, abs=1e-9)


# worst of either sign

@pytest.mark.parametrize("deviations, code, signed", [
    ({5: 0.30, 20: -0.45, 28: 0.15}, 20, -0.45),
    ({5: -0.45, 20: 0.30, 28: 0.15}, 5, -0.45),
    ({5: 0.45, 20: -0.30, 28: -0.15}, 5, 0.45),
    ({5: -0.30, 20: 0.45, 28: -0.15}, 20, 0.45),
])
def test_largest_dnl_of_either_sign(deviations, code, signed):
    result = fine_figures(deviated(deviations))
    assert result.worst_dnl() == (code, pytest.approx(signed, abs=1e-9))
    assert measure.figures(result)["dnl_lsb"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("deviations, plateau, signed", [
    ({4: 0.25, 12: -0.85, 26: 0.60}, range(13, 27), -0.60),
    ({4: -0.25, 12: 0.85, 26: -0.60}, range(13, 27), 0.60),
    ({4: 0.60, 12: -0.85, 26: 0.25}, range(5, 13), 0.60),
    ({4: -0.60, 12: 0.85, 26: -0.25}, range(5, 13), -0.60),
])
def test_largest_inl_of_either_sign(deviations, plateau, signed):
    result = fine_figures(deviated(deviations))
    code, value = result.worst_inl()
    assert code in plateau and value == pytest.approx(signed, abs=1e-9)
    assert measure.figures(result)["inl_lsb"] == pytest.approx(0.60, abs=1e-9)


@pytest.mark.parametrize("offset, whole", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_code_just_off_a_whole_number(offset, whole):
    vin, code, current, edges = ramp([80] * 30)
    code = code.astype(float)
    code[edges[4] + 10] += offset
    if whole:
        assert measure.sweep_from(vin, code, current).code[edges[4] + 10] == 5
    else:
        message = rf"code {5 + offset:.9g} at vin = 0.6325 V is not a whole number"
        with pytest.raises(measure.SweepError, match=message):
            measure.sweep_from(vin, code, current)


@pytest.mark.parametrize("relative, equal", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False),
                                             (-1.001e-3, False)])
def test_step_just_off_the_mean(relative, equal):
    # one point moved lengthens one step and shortens the next by the same amount
    vin, code, current, _ = ramp([80] * 30)
    vin[500] += relative * STEP
    if equal:
        assert measure.sweep_from(vin, code, current).step == pytest.approx(STEP, rel=1e-12)
    else:
        with pytest.raises(measure.SweepError, match="vin is not swept upwards in equal steps"):
            measure.sweep_from(vin, code, current)


@pytest.mark.parametrize("relative, equal", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False),
                                             (-1.001e-3, False)])
def test_bench_step_just_off_the_sweep(relative, equal):
    sweep = measure.sweep_from(*ramp([80] * 30)[:3])
    bench = sweep.step / (1 + relative)
    if equal:
        measure.check_sweep(sweep, step=bench)
    else:
        with pytest.raises(measure.SweepError, match="the bench sweeps in"):
            measure.check_sweep(sweep, step=bench)


@pytest.mark.parametrize("end, steps, inside", [
    (0, 0.49, True), (0, -0.49, True), (0, 0.51, False), (0, -0.51, False),
    (1, 0.49, True), (1, -0.49, True), (1, 0.51, False), (1, -0.51, False),
])
def test_span_just_off_the_sweep(end, steps, inside):
    sweep = measure.sweep_from(*ramp([80] * 30)[:3])
    span = [sweep.vin[0], sweep.vin[-1]]
    span[end] += steps * STEP
    if inside:
        measure.check_sweep(sweep, span=tuple(span))
    else:
        with pytest.raises(measure.SweepError, match="the bench sweeps"):
            measure.check_sweep(sweep, span=tuple(span))


# stray points

def test_stray_full_code_near_t16_leaves_t31():
    vin, code, current, edges = ramp([80] * 30)
    stray = edges[15] - 5
    code[stray] = 31
    result = result_of(vin, code, current)

    assert result.t1 == pytest.approx(0.55, abs=1e-12)
    assert result.t31 == pytest.approx(1.15, abs=1e-12)
    assert result.range_v == pytest.approx(0.6, abs=1e-12)
    assert result.dnl[15] == pytest.approx(-1 / 80, abs=1e-9)
    assert result.inl[16] == pytest.approx(-1 / 80, abs=1e-9)
    assert result.missing == []
    assert result.out_of_sequence == edges[30] - stray - 1

    # the first code-31 point is far below T31
    assert vin[np.argmax(code == 31)] < 0.85


def test_sparkle_moves_two_widths_only():
    vin, code, current, edges = ramp([80] * 30)
    sparkle = edges[19] + 40
    code[sparkle] = 27
    result = result_of(vin, code, current)

    assert (result.t1, result.t31) == (pytest.approx(0.55, abs=1e-12), pytest.approx(1.15, abs=1e-12))
    assert result.dnl[20] == pytest.approx(-1 / 80, abs=1e-9)
    assert result.dnl[27] == pytest.approx(1 / 80, abs=1e-9)
    assert all(abs(result.dnl[k]) < 1e-9 for k in range(1, 31) if k not in (20, 27))
    assert result.inl[21] == pytest.approx(-1 / 80, abs=1e-9)
    assert result.inl[28] == pytest.approx(0, abs=1e-9)
    assert result.out_of_sequence == edges[26] - sparkle - 1


def test_stray_code_below_t1_leaves_t1():
    vin, code, current, edges = ramp([80] * 30)
    code[200] = 5
    result = result_of(vin, code, current)
    assert result.t1 == pytest.approx(0.55, abs=1e-12)
    assert result.dnl[5] == pytest.approx(1 / 80, abs=1e-9)
    assert result.out_of_sequence == edges[4] - 200 - 1



def test_code_zero_sparkle_above_t1_moves_t1():
    # T1 follows the last code-0 point by definition, so a glitch to code 0 at mid-scale takes T1
    # with it and the range row then fails: the bench reads such a glitch as a fault of the block
    vin, code, current, edges = ramp([80] * 30)
    glitch = edges[15] + 10
    code[glitch] = 0
    result = result_of(vin, code, current)
    assert result.t1 == pytest.approx(vin[glitch + 1], abs=1e-12)
    assert result.range_v < 0.5
    assert result.out_of_sequence == 1


# garbled and one-sided input

def run_case(capsys, *arguments):
    status = measure.main(["dc", *arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


# a garbled sweep is bad input and exits 2, one that reads but gives no transfer is a failed measurement
@pytest.mark.parametrize("name, code, message", [
    ("empty.txt", 2, "empty"),
    ("header_only.txt", 2, "no points"),
    ("bad_header.txt", 2, "header"),
    ("garbled_line.txt", 2, "line 7"),
    ("short_line.txt", 2, "line 7"),
    ("half_code.txt", 2, "whole number"),
    ("code_32.txt", 2, "whole number"),
    ("nan_current.txt", 2, "not finite"),
    ("uneven_step.txt", 2, "equal steps"),
    ("never_31.txt", 1, "never reaches code 31"),
    ("never_leaves_0.txt", 1, "never leaves code 0"),
    ("no_code_0.txt", 1, "no point gives code 0"),
    ("falls_from_31.txt", 1, "ends at code 30"),
])
def test_bad_sweep_fails(capsys, name, code, message):
    status, out, err = run_case(capsys, "--sweep", os.path.join(DC_CASES, name))
    assert status == code
    assert out == ""
    assert message in err and name in err
    assert len(err.strip().splitlines()) == 1


def test_missing_sweep_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run_case(capsys)
    assert status == 2 and out == ""
    assert "no sweep file" in err and str(tmp_path) in err


def test_step_and_span_are_checked(capsys):
    good = os.path.join(DC_CASES, "good.txt")
    status, out, err = run_case(capsys, "--sweep", good, "--step", "0.00025")
    assert status == 2 and out == "" and "step" in err
    status, out, err = run_case(capsys, "--sweep", good, "--step", "0.01", "--span", "0.3:1.5")
    assert status == 2 and out == "" and "1.5" in err


def test_good_case_prints_every_figure(capsys):
    good = os.path.join(DC_CASES, "good.txt")
    status, out, err = run_case(capsys, "--sweep", good, "--step", "0.01", "--span", "0.3:0.64")
    assert status == 0, err
    values = dict(line.split(" = ") for line in out.splitlines())
    assert set(values) >= {"range_v", "dnl_lsb", "inl_lsb", "missing_codes", "no_missing",
                           "idd_mid_ma", "out_of_sequence"}
    assert float(values["range_v"]) == pytest.approx(0.30)
    assert float(values["dnl_lsb"]) == pytest.approx(0, abs=1e-6)
    assert values["missing_codes"] == "0" and values["no_missing"] == "1"
    assert float(values["idd_mid_ma"]) == pytest.approx(1.0)


def test_post_runs_as_module_in_run_folder(tmp_path):
    # 4801 points, 0.3 V to 1.5 V, as the bench sweeps
    vin, code, current, _ = ramp([80] * 30, tail=1401)
    write_ramp(tmp_path, vin, code, current)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "arum.post.measure", "dc", *BENCH],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "range_v = 0.6\n" in done.stdout and "missing_codes = 0\n" in done.stdout


@pytest.mark.parametrize("name, code, message", [
    ("garbled_line.txt", 2, ", line 7: '3.500000000e-01 4.0000x0000e+00 1.000000000e-03' is not three numbers"),
    ("never_leaves_0.txt", 1, ": the sweep never leaves code 0 for good"),
])
def test_post_exit_code_as_module(name, code, message):
    path = os.path.join(DC_CASES, name)
    done = subprocess.run([sys.executable, "-m", "arum.post.measure", "dc", "--sweep", path],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code and done.stdout == ""
    assert done.stderr == f"arum.measure dc: {path}{message}\n"


def test_deck_writes_what_the_post_reads():
    with open(os.path.join(ROOT, "benches", "dc_ramp.sp")) as handle:
        deck = handle.read()
    assert deck.startswith("*")
    assert "dc vvin 0.3 1.5 2m" in deck and "dc vvin $&low $&high 0.25m" in deck
    assert deck.index(f"wrdata {measure.COARSE_FILE} code idd") < deck.index("dc vvin $&low")
    assert deck.index("dc vvin $&low") < deck.index(f"wrdata {measure.FINE_FILE} code idd")
    # the fine sweep starts 10 mV below the coarse point before the first change, a coarse step and the margin
    assert "let low = first - 12m" in deck and "let high = last + 12m" in deck
    assert "tiq_adc" in deck and "{vdd}" in deck


def test_signoff_post_checks_the_deck_sweeps():
    try:
        import tomllib
    except ModuleNotFoundError:
        import tomli as tomllib
    with open(os.path.join(ROOT, "signoff", "tiq_sky130.toml"), "rb") as handle:
        config = tomllib.load(handle)
    dc = next(bench for bench in config["bench"] if bench["name"] == "dc")
    assert dc["deck"] == "benches/dc_ramp.sp"
    assert dc["post"] == "python3 -m arum.post.measure dc " + " ".join(BENCH)


# coarse and fine sweeps

def split(vin, code, current, every=8, margin=40):
    indices, low, high = split_ramp(code, every, margin)
    coarse = measure.sweep_from(vin[indices], code[indices], current[indices], "coarse")
    fine = measure.sweep_from(vin[low:high + 1], code[low:high + 1], current[low:high + 1], "fine")
    return coarse, fine


@pytest.mark.parametrize("widths", [
    deviated({9: 0.4, 10: -0.4, 19: -0.3, 20: 0.3}, lsb_points=80),
    [80] * 11 + [0, 160] + [80] * 17,
    deviated({1: -0.45, 30: 0.45}, lsb_points=80),
])
def test_merged_sweep_gives_the_figures_of_the_whole_fine_sweep(widths):
    vin, code, current, _ = ramp(widths, lead=1000, tail=4801 - 1000 - sum(widths),
                                 idd=lambda v: 2e-3 + 1e-3 * (v - 0.3))
    coarse, fine = split(vin, code, current)
    assert len(coarse.vin) == 601 and fine.vin[0] > 0.3 and fine.vin[-1] < 1.5
    merged = measure.figures(measure.transfer(measure.merge(coarse, fine)))
    whole = measure.figures(result_of(vin, code, current))
    assert merged == pytest.approx(whole, rel=1e-12, abs=1e-12)
    assert measure.text(merged) == measure.text(whole)


@pytest.mark.parametrize("shift", [0, 1, 7])
def test_deck_split_keeps_every_code_change_inside_the_fine_sweep(shift):
    # the transfer moved by part of a coarse step, so that T1 and T31 fall anywhere between coarse points
    vin, code, current, _ = ramp([80] * 30, lead=1000 + shift, tail=1401 - shift)
    indices, low, high = split_ramp(code)
    result = result_of(vin, code, current)
    assert result.t1 - vin[low] >= 0.01 + STEP - 1e-9
    assert vin[high] - result.t31 >= 0.01 - 1e-9
    changes = np.flatnonzero(np.diff(code)) + 1
    assert low < changes[0] and changes[-1] <= high


@pytest.mark.parametrize("where, code, message", [
    (125, 1, "code 1 at vin = 0.55 V, below the fine sweep from 0.788 V to 1.41 V, which starts at code 0"),
    (243, 1, "code 1 at vin = 0.786 V, below the fine sweep from 0.788 V to 1.41 V, which starts at code 0"),
    (575, 30, "code 30 at vin = 1.45 V, above the fine sweep from 0.788 V to 1.41 V, which ends at code 31"),
    (556, 30, "code 30 at vin = 1.412 V, above the fine sweep from 0.788 V to 1.41 V, which ends at code 31"),
])
def test_stray_coarse_code_fails(where, code, message):
    vin, code_values, current, _ = ramp([80] * 30, lead=2000, tail=401)
    coarse, fine = split(vin, code_values, current)
    coarse.code[where] = code
    with pytest.raises(measure.MeasureError, match=message):
        measure.merge(coarse, fine)


@pytest.mark.parametrize("end, points, inside", [
    ("low", 40, True), ("low", 39, False), ("high", 40, True), ("high", 39, False),
])
def test_margin_just_inside_and_outside(end, points, inside):
    vin, code, current, edges = ramp([80] * 30, lead=1000, tail=1401)
    low, high = edges[0] - points, edges[30] + points
    if end == "low":
        high = edges[30] + 40
    else:
        low = edges[0] - 40
    coarse = measure.sweep_from(vin[::8], code[::8], current[::8], "coarse")
    fine = measure.sweep_from(vin[low:high + 1], code[low:high + 1], current[low:high + 1], "fine")
    result = measure.transfer(measure.merge(coarse, fine))
    if inside:
        measure.check_margin(result, coarse, fine, 0.01)
    else:
        with pytest.raises(measure.MeasureError, match="inside the 10 mV margin"):
            measure.check_margin(result, coarse, fine, 0.01)


@pytest.mark.parametrize("end", ["low", "high"])
def test_margin_is_waived_at_the_end_of_the_span(end):
    # T1 5 mV above the span's start, or T31 5 mV below its end, with the fine sweep out to that end
    lead, tail = (20, 4801 - 20 - 2400) if end == "low" else (4801 - 21 - 2400, 21)
    vin, code, current, _ = ramp([80] * 30, lead=lead, tail=tail)
    coarse, fine = split(vin, code, current)
    assert (fine.vin[0] if end == "low" else fine.vin[-1]) == pytest.approx(0.3 if end == "low" else 1.5)
    result = measure.transfer(measure.merge(coarse, fine))
    measure.check_margin(result, coarse, fine, 0.01)


def test_fine_sweep_outside_the_coarse_one_fails():
    vin, code, current, _ = ramp([80] * 30, tail=1401)
    coarse, fine = split(vin, code, current)
    coarse = measure.sweep_from(coarse.vin[:-1], coarse.code[:-1], coarse.idd[:-1], "coarse")
    fine = measure.sweep_from(vin[3000:], code[3000:], current[3000:], "fine")
    with pytest.raises(measure.SweepError, match="outside the coarse sweep from 0.3 V to 1.498 V"):
        measure.merge(coarse, fine)


def ramp_case(capsys, name, *arguments):
    return run_case(capsys, "--folder", os.path.join(RAMP_CASES, name), "--step", "0.00025",
                    "--coarse-step", "0.002", "--span", "0.3:0.5", "--margin", "0.01", *arguments)


def test_ramp_case_prints_every_figure(capsys):
    # codes of 1 mV from T1 = 0.36 V, code 10 1.5 mV wide and code 11 0.5 mV, the fine sweep ends 10 mV above T31
    for name in ("good", "margin_low_inside"):
        status, out, err = ramp_case(capsys, name)
        assert status == 0, err
        values = dict(line.split(" = ") for line in out.splitlines())
        assert float(values["range_v"]) == pytest.approx(0.03)
        assert float(values["dnl_lsb"]) == pytest.approx(0.5)
        assert float(values["inl_lsb"]) == pytest.approx(0.5)
        assert values["missing_codes"] == "0" and values["out_of_sequence"] == "0"
        assert float(values["idd_mid_ma"]) == pytest.approx(1.075)


@pytest.mark.parametrize("name, code, message", [
    ("stray_below", 1, "dc_coarse.txt: code 3 at vin = 0.32 V, below the fine sweep from 0.345 V to 0.4 V"),
    ("stray_above", 1, "dc_coarse.txt: code 30 at vin = 0.45 V, above the fine sweep from 0.345 V to 0.4 V"),
    ("fine_step_0p5", 2, "dc_fine.txt: step 0.0005 V, the bench sweeps in 0.00025 V"),
    ("coarse_step_4m", 2, "dc_coarse.txt: step 0.004 V, the bench sweeps in 0.002 V"),
    ("no_coarse", 2, "dc_coarse.txt: no sweep file"),
    ("no_fine", 2, "dc_fine.txt: no sweep file"),
    ("garbled_coarse", 2, "dc_coarse.txt, line 7: "),
    ("garbled_fine", 2, "dc_fine.txt, line 7: "),
    ("margin_low_outside", 1, "starts at 0.35025 V, 9.75 mV below T1 at 0.36 V, inside the 10 mV margin"),
    ("margin_high_outside", 1, "ends at 0.39975 V, 9.75 mV above T31 at 0.39 V, inside the 10 mV margin"),
])
def test_bad_ramp_case_fails(capsys, name, code, message):
    status, out, err = ramp_case(capsys, name)
    assert status == code and out == ""
    assert message in err and name in err
    assert len(err.strip().splitlines()) == 1


def test_span_of_the_coarse_sweep_is_checked(capsys):
    status, out, err = run_case(capsys, "--folder", os.path.join(RAMP_CASES, "good"), "--span", "0.3:1.5")
    assert status == 2 and out == "" and "dc_coarse.txt: vin runs from 0.3 V to 0.5 V" in err


def test_coarse_options_need_both_sweeps(capsys):
    status, out, err = run_case(capsys, "--sweep", os.path.join(DC_CASES, "good.txt"), "--margin", "0.01")
    assert status == 2 and out == "" and "--margin" in err


def test_coarse_code_inside_the_fine_sweep_is_left_to_the_fine_sweep(capsys):
    # a coarse point on a transition of a Monte Carlo run decoded code 28 where the fine sweep gave 30
    # (CI of 7a3904c, tt sample 27), so inside the fine span only the fine points count
    status, out, err = ramp_case(capsys, "stray_inside")
    good = ramp_case(capsys, "good")
    assert status == 0 and err == "" and out == good[1]
