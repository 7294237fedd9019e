import math
import os
import subprocess
import sys

import numpy as np
import pytest

from arum.post import measure, settle
from conftest import CASES, ROOT

STEP_CASES = os.path.join(CASES, "step")
LIMIT_NS = 2.0

# every case steps vin at 1.00 ns and back at 7.02 ns with 20 ps edges, so the 50% points are
# 1.01 ns and 7.03 ns; a ramped output takes 0.1 ns from rail to rail and leaves its 10% band
# 0.09 ns after the ramp starts

# unless a case says otherwise, tk is at vdd (31 - k) / 30 at 1.10 ns and 7.10 ns, between its
# rails at 1.02 ns and 1.20 ns on the rise and at 7.04 ns and 7.20 ns on the fall, so t31 is
# last on the rise, at vdd/2 at 1.15 ns, and t1 last on the fall, at vdd/2 at 7.15 ns


def case(name):
    return os.path.join(STEP_CASES, name)


def run_case(capsys, name):
    status = measure.main(["step", "--wave", case(name)])
    output = capsys.readouterr()
    return status, output.out, output.err


def figures_of(capsys, name):
    status, out, err = run_case(capsys, name)
    assert status == 0, err
    assert err == ""
    values = dict(line.split(" = ") for line in out.splitlines())
    assert list(values) == ["settle_rise_ns", "settle_fall_ns", "settle_ns", "last_bit_rise", "last_bit_fall",
                            "thermometer_rise_ns", "thermometer_fall_ns",
                            "last_thermometer_rise", "last_thermometer_fall"]
    return values


# hand calculation

def test_rc_outputs_settle_at_tau_ln_10():
    # rise: v = vdd (1 - exp(-(t - 1.06 ns) / tau)), slowest d2 with tau = 0.40 ns
    # fall: v = vdd exp(-(t - 7.08 ns) / tau), slowest d1 with tau = 0.25 ns
    # each leaves its band at t0 + tau ln 10, 0.921 ns and 0.576 ns after t0
    rise = 1.06 + 0.40 * math.log(10) - 1.01
    fall = 7.08 + 0.25 * math.log(10) - 7.03
    assert rise == pytest.approx(0.971034, abs=1e-6)
    assert fall == pytest.approx(0.625646, abs=1e-6)

    rising, falling = settle.settling(settle.read_wave(case("rc.txt")))
    # linear interpolation between the 20 ps samples of the file is good to 0.2 ps
    assert rising.settle * 1e9 == pytest.approx(rise, abs=5e-4)
    assert falling.settle * 1e9 == pytest.approx(fall, abs=5e-4)
    assert (rising.last_bit, falling.last_bit) == (2, 1)
    assert rising.time == pytest.approx(1.01e-9, abs=1e-15)
    assert falling.time == pytest.approx(7.03e-9, abs=1e-15)


def test_ramped_outputs_settle_at_90_percent_of_the_ramp(capsys):
    # d0 ramps last on both edges, from 1.30 ns and 7.30 ns
    values = figures_of(capsys, "good.txt")
    assert float(values["settle_rise_ns"]) == pytest.approx(1.39 - 1.01, abs=1e-9)
    assert float(values["settle_fall_ns"]) == pytest.approx(7.39 - 7.03, abs=1e-9)
    assert float(values["settle_ns"]) == pytest.approx(0.38, abs=1e-9)
    assert values["last_bit_rise"] == "0" and values["last_bit_fall"] == "0"


def test_last_excursion_counts(capsys):
    # d1 is in its band from 1.29 ns, dips below 1.62 V from 1.62 ns to 1.78 ns;
    # d3 is in its band from 7.14 ns, rises above 0.18 V from 7.83 ns to 7.97 ns;
    # d4 dips to 1.70 V at 2.6 ns, which stays inside its band
    values = figures_of(capsys, "glitch.txt")
    assert float(values["settle_rise_ns"]) == pytest.approx(1.78 - 1.01, abs=1e-9)
    assert float(values["settle_fall_ns"]) == pytest.approx(7.97 - 7.03, abs=1e-9)
    assert values["last_bit_rise"] == "1" and values["last_bit_fall"] == "3"


def test_rising_hold_ends_where_vin_starts_to_fall(capsys):
    # d4 falls within the input edge and gives code 15 at 7.029 ns, before the 50% point of vin;
    # it enters its band at 7.021 + 0.9 * 0.012 ns, 1.8 ps after that point
    values = figures_of(capsys, "fast_fall.txt")
    assert float(values["settle_rise_ns"]) == pytest.approx(0.38, abs=1e-9)
    assert float(values["settle_fall_ns"]) == pytest.approx(0.36, abs=1e-9)

    # with d0 to d3 in their band before the 50% point, d4 is last, 1.8 ps after that point
    wave = settle.read_wave(case("fast_fall.txt"))
    wave.outputs[:4, wave.time >= 7.029e-9] = 0.0
    falling = settle.settling(wave)[1]
    assert falling.last_bit == 4
    assert falling.settle * 1e9 == pytest.approx(7.0318 - 7.03, abs=1e-9)


# thermometer

def test_late_thermometer_bit_by_hand(capsys):
    # vdd is 1.62 V, so the bits are judged at 0.81 V
    # rise: t31 goes from 0 V at 1.20 ns to 1.08 V at 1.50 ns
    # fall: t1 goes from 1.62 V at 8.00 ns to 0.54 V at 9.00 ns
    rise = 1.20 + (1.50 - 1.20) * 0.81 / 1.08 - 1.01
    fall = 8.00 + (9.00 - 8.00) * (1.62 - 0.81) / (1.62 - 0.54) - 7.03
    assert rise == pytest.approx(0.415, abs=1e-9)
    assert fall == pytest.approx(1.72, abs=1e-9)

    values = figures_of(capsys, "ladder_ends_late.txt")
    assert float(values["thermometer_rise_ns"]) == pytest.approx(rise, abs=1e-9)
    assert float(values["thermometer_fall_ns"]) == pytest.approx(fall, abs=1e-9)
    assert values["last_thermometer_rise"] == "31" and values["last_thermometer_fall"] == "1"

    # d0 follows 50 ps after each of them, so it is the last output on both edges
    assert float(values["settle_rise_ns"]) == pytest.approx(1.54 - 1.01, abs=1e-9)
    assert float(values["settle_fall_ns"]) == pytest.approx(8.89 - 7.03, abs=1e-9)


@pytest.mark.parametrize("name, rise, fall, bits", [
    ("good.txt", 1.15 - 1.01, 7.15 - 7.03, ("31", "1")),
    # t7 ramps from 1.10 ns to 1.30 ns, t24 from 7.20 ns to 7.40 ns
    ("thermometer_order.txt", 1.20 - 1.01, 7.30 - 7.03, ("7", "24")),
])
def test_last_thermometer_bit_on_each_edge(capsys, name, rise, fall, bits):
    values = figures_of(capsys, name)
    assert float(values["thermometer_rise_ns"]) == pytest.approx(rise, abs=1e-9)
    assert float(values["thermometer_fall_ns"]) == pytest.approx(fall, abs=1e-9)
    assert (values["last_thermometer_rise"], values["last_thermometer_fall"]) == bits


def test_thermometer_bit_counts_at_its_last_crossing():
    # t12 is back at vdd at 7.40 ns and falls to 0 V at 13.04 ns, crossing vdd/2 on the way up
    # at 7.35 ns and on the way down at 7.40 + 5.64 / 2 = 10.22 ns
    wave = settle.read_wave(case("thermometer_order.txt"))
    wave.thermometer[11, np.isclose(wave.time, 7.40e-9, rtol=0, atol=1e-15)] = 1.8
    falling = settle.settling(wave)[1]
    assert falling.last_thermometer == 12
    assert falling.thermometer * 1e9 == pytest.approx(10.22 - 7.03, abs=1e-9)


def test_thermometer_still_before_the_edge_gives_no_figure():
    wave = settle.read_wave(case("good.txt"))
    wave.thermometer[:, :] = wave.vdd
    with pytest.raises(settle.SettleError, match="no thermometer bit crosses vdd/2 after the rising edge"):
        settle.settle_edge(wave, "rising", 1.01e-9, 7.03e-9, settle.FULL)


# limit

@pytest.mark.parametrize("name, edge, bit, figure", [
    ("past_2ns.txt", "fall", "1", 2.001),
    ("inside_2ns.txt", "rise", "2", 1.999),
])
def test_settle_just_past_and_inside(capsys, name, edge, bit, figure):
    values = figures_of(capsys, name)
    settle_ns = float(values["settle_ns"])
    assert settle_ns == pytest.approx(figure, abs=1e-9)
    assert (settle_ns > LIMIT_NS) == (figure > LIMIT_NS)
    assert float(values[f"settle_{edge}_ns"]) == settle_ns
    assert values[f"last_bit_{edge}"] == bit


# the later edge

@pytest.mark.parametrize("name, rise, fall, later, bits", [
    ("rise_later.txt", 0.9, 0.5, "rise", ("0", "3")),
    ("fall_later.txt", 0.5, 1.2, "fall", ("4", "1")),
])
def test_later_edge_is_reported(capsys, name, rise, fall, later, bits):
    values = figures_of(capsys, name)
    assert float(values["settle_rise_ns"]) == pytest.approx(rise, abs=1e-9)
    assert float(values["settle_fall_ns"]) == pytest.approx(fall, abs=1e-9)
    assert float(values["settle_ns"]) == pytest.approx(max(rise, fall), abs=1e-9)
    assert values["settle_ns"] == values[f"settle_{later}_ns"]
    assert (values["last_bit_rise"], values["last_bit_fall"]) == bits


# failed measurements and bad input

@pytest.mark.parametrize("name, code, message", [
    ("never_settles_rise.txt", 1, "d3 is at 1.5 V at the end of the hold after the rising edge, "
                                  "outside 10% of its rail, so it never settles"),
    ("never_settles_fall.txt", 1, "d0 is at 0.4 V at the end of the hold after the falling edge, "
                                  "outside 10% of its rail, so it never settles"),
    ("wrong_code_rise.txt", 1, "the outputs settle to code 27 after the rising edge, not 31"),
    ("wrong_code_fall.txt", 1, "the outputs settle to code 16 after the falling edge, not 0"),
    ("empty.txt", 2, "the waveform file is empty"),
    ("garbled_line.txt", 2, ", line 7: '1.200000000x-09 1.250000000e+00"),
    ("short_line.txt", 2, ", line 7: 38 fields, expected 39"),
    ("missing_column.txt", 2, "has no column v(d3)"),
    ("missing_thermometer.txt", 2, "has no column v(xdut.t17)"),
    ("thermometer_stuck_rise.txt", 1, "t20 is at 1.2 V at the end of the hold after the rising edge, "
                                      "outside 10% of its rail"),
    ("thermometer_stuck_fall.txt", 1, "t5 is at 0.4 V at the end of the hold after the falling edge, "
                                      "outside 10% of its rail"),
    ("one_edge.txt", 2, "vin crosses its 50% level of 0.93 V once, the step bench rises once and falls once"),
    ("short.txt", 2, "the waveform ends 2.97 ns after vin falls, short of the 6 ns hold"),
])
def test_bad_step_fails(capsys, name, code, message):
    status, out, err = run_case(capsys, name)
    assert status == code
    assert out == ""
    assert err.startswith(f"arum.measure step: {case(name)}")
    assert message in err
    assert len(err.strip().splitlines()) == 1


def test_missing_waveform_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = measure.main(["step"])
    output = capsys.readouterr()
    assert status == 2 and output.out == ""
    assert output.err == (f"arum.measure step: {tmp_path / settle.WAVE_FILE}: no waveform file, "
                          f"so the deck ran no step (its log gives the reason)\n")


def test_every_output_in_band_gives_no_figure():
    wave = settle.read_wave(case("good.txt"))
    wave.outputs[:, :] = wave.vdd
    with pytest.raises(settle.SettleError, match="the step moved no output") as raised:
        settle.settle_edge(wave, "rising", 1.01e-9, 7.03e-9, settle.FULL)
    assert raised.value.code == 1


# the bench as run

def test_post_runs_as_module_in_run_folder(tmp_path):
    with open(case("good.txt")) as handle:
        (tmp_path / settle.WAVE_FILE).write_text(handle.read())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "arum.post.measure", "step"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == ("settle_rise_ns = 0.38\nsettle_fall_ns = 0.36\nsettle_ns = 0.38\n"
                           "last_bit_rise = 0\nlast_bit_fall = 0\n"
                           "thermometer_rise_ns = 0.14\nthermometer_fall_ns = 0.12\n"
                           "last_thermometer_rise = 31\nlast_thermometer_fall = 1\n")


@pytest.mark.parametrize("name, code", [("garbled_line.txt", 2), ("wrong_code_rise.txt", 1)])
def test_post_exit_code_as_module(name, code):
    done = subprocess.run([sys.executable, "-m", "arum.post.measure", "step", "--wave", case(name)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code and done.stdout == ""
    assert done.stderr.startswith(f"arum.measure step: {case(name)}")


def test_deck_writes_what_the_post_reads():
    with open(os.path.join(ROOT, "benches", "step.sp")) as handle:
        deck = handle.read()
    assert deck.startswith("*")
    assert "dc vvin 0.3 1.5 1m" in deck
    assert "pulse({vlow} {vhigh} 1n 20p 20p 6n" in deck
    assert "tran 1p 13.04n 0 2p" in deck
    assert f"wrdata {settle.WAVE_FILE} {' '.join(settle.COLUMNS[1:])}" in deck
    for figure in ("t1_v", "t31_v", "lsb_mv"):
        assert f"echo {figure} = " in deck
    for bit in range(settle.BITS):
        assert f"cd{bit} d{bit} 0 10f" in deck
    assert "tiq_adc" in deck and "{vdd}" in deck
    assert " m=" not in deck
