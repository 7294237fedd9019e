import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from arum import kits, spice
from arum.post import encoder_timing
from conftest import CASES, ROOT

KIT = kits.get("sky130")
ENCODER_CASES = os.path.join(CASES, "encoder")
VDD = 1.8
START, PERIOD, EDGE = 2e-9, 4e-9, 100e-12
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def case(name):
    return os.path.join(ENCODER_CASES, name)


def measured(name, bits=2):
    events = encoder_timing.measure(encoder_timing.read_waveform(case(name), bits))
    return {(event.input, event.rising): event for event in events}


def failure(capsys, *argv):
    code = encoder_timing.main(list(argv))
    captured = capsys.readouterr()
    assert captured.out == ""
    return code, captured.err


def walk_times(count):
    """50% points of the bench's walk: t_k rises at event k and falls at event 2 * count + 1 - k."""
    rise = {k: START + (k - 1) * PERIOD + EDGE / 2 for k in range(1, count + 1)}
    fall = {k: START + (2 * count - k) * PERIOD + EDGE / 2 for k in range(1, count + 1)}
    return rise, fall


def write_waveform(path, time, inputs, outputs, digits=12):
    names = ["time", *(f"t{k}" for k in range(1, len(inputs) + 1)), *(f"d{i}" for i in range(len(outputs))), "vdd"]
    table = np.column_stack([time, *inputs, *outputs, np.full(len(time), VDD)])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")


def ramp(time, middle, rising, width=EDGE):
    share = np.clip((time - middle) / width + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def ideal_walk(bits, delay):
    """The bench's walk into an ideal encoder whose output bit b crosses delay(k, rising, b) after the input."""
    count = 2 ** bits - 1
    rise, fall = walk_times(count)
    time = np.arange(0, START + 2 * count * PERIOD + 1e-15, 10e-12)
    inputs = [ramp(time, rise[k], True) - VDD + ramp(time, fall[k], False) for k in range(1, count + 1)]
    outputs = [np.zeros_like(time) for _ in range(bits)]
    code = 0
    for k, rising, middle in sorted([(k, True, rise[k]) for k in rise] + [(k, False, fall[k]) for k in fall],
                                    key=lambda item: item[2]):
        after = k if rising else k - 1
        for bit in range(bits):
            old, new = code >> bit & 1, after >> bit & 1
            if old != new:
                outputs[bit] += ramp(time, middle + delay(k, rising, bit), bool(new), 50e-12) - VDD * old
        code = after
    return time, inputs, outputs


# walks of a 2-bit encoder (t1 to t3) in tests/cases/encoder, delays in ns

def test_walk_by_hand():
    events = measured("walk.txt")
    assert {key: round(event.delay_ns, 9) for key, event in events.items()} == {
        (1, True): 0.30, (2, True): 0.80, (3, True): 1.20, (3, False): 0.35, (2, False): 0.60, (1, False): 0.70}
    assert [events[(k, True)].after for k in (1, 2, 3)] == [1, 2, 3]
    assert [events[(k, False)].after for k in (3, 2, 1)] == [2, 1, 0]


def test_last_of_several_changing_bits_counts():
    # t2 rising: d0 falls at 0.50 and d1 rises at 0.80; t2 falling: d0 rises at 0.45 and d1 falls at 0.60
    events = measured("walk.txt")
    assert (events[(2, True)].delay_ns, events[(2, True)].last_bit) == (pytest.approx(0.80), 1)
    assert (events[(2, False)].delay_ns, events[(2, False)].last_bit) == (pytest.approx(0.60), 1)

    # the same events with the bits the other way round
    swapped = measured("bits_swapped.txt")
    assert (swapped[(2, True)].delay_ns, swapped[(2, True)].last_bit) == (pytest.approx(0.80), 0)
    assert (swapped[(2, False)].delay_ns, swapped[(2, False)].last_bit) == (pytest.approx(0.90), 0)


def test_glitch_counts_at_its_last_crossing():
    # t3 rising: d0 rises at 0.40, d1 dips through vdd/2 at 0.90 and comes back at 1.20
    event = measured("walk.txt")[(3, True)]
    assert event.delay_ns == pytest.approx(1.20)
    assert event.last_bit == 1


@pytest.mark.parametrize("name, rising, other", [("slow_rise.txt", True, 1.0), ("slow_fall.txt", False, 1.0)])
def test_worst_of_unequal_delays(name, rising, other):
    events = list(measured(name).values())
    slowest = encoder_timing.worst(events)
    assert (slowest.input, slowest.rising, slowest.delay_ns) == (2, rising, pytest.approx(1.5))

    values = encoder_timing.figures(events)
    assert values["worst_ns"] == pytest.approx(1.5)
    assert values["worst_input"] == 2 and values["worst_rising"] == int(rising)
    assert values["worst_rise_ns" if rising else "worst_fall_ns"] == pytest.approx(1.5)
    assert values["worst_fall_ns" if rising else "worst_rise_ns"] == pytest.approx(other)


def test_printed_figures(capsys):
    assert encoder_timing.main(["--bits", "2", "--waveform", case("walk.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert list(values)[:5] == ["worst_ns", "worst_input", "worst_rising", "worst_rise_ns", "worst_fall_ns"]
    assert values["worst_ns"] == "1.2" and values["worst_input"] == "3"
    assert values["rise_02_ns"] == "0.8" and values["fall_01_ns"] == "0.7"
    assert len(values) == 5 + 6


# failures

def test_wrong_final_code(capsys):
    # t3 falling drops d1 in place of d0, so the code goes from 3 to 1
    code, message = failure(capsys, "--bits", "2", "--waveform", case("wrong_code.txt"))
    assert code == 1
    assert "the code is 1 at 18.0000 ns, after t3 falling" in message and "where 2 is expected" in message


def test_bit_that_never_settles(capsys):
    code, message = failure(capsys, "--bits", "2", "--waveform", case("unsettled.txt"))
    assert code == 1
    assert "d1 is at 0.700 V of 1.800 V at 22.0000 ns, after t2 falling" in message
    assert "has not settled" in message


def test_input_with_no_edge(capsys):
    code, message = failure(capsys, "--bits", "2", "--waveform", case("no_edge.txt"))
    assert code == 1
    assert "t2 never crosses vdd/2, so it has no edge" in message


@pytest.mark.parametrize("name, expected", [
    ("missing.txt", "no waveform file"),
    ("empty.txt", "the waveform file is empty"),
    ("garbled_line.txt", "garbled_line.txt, line 14: '1,8' is not a number"),
])
def test_unreadable_waveform(capsys, name, expected):
    code, message = failure(capsys, "--bits", "2", "--waveform", case(name))
    assert code == 2
    assert expected in message


def test_waveform_of_another_bench(capsys):
    # the 2-bit walk read as the bench's own 5-bit one
    code, message = failure(capsys, "--waveform", case("walk.txt"))
    assert code == 2
    assert "no column t4, t5" in message


def test_table_needs_the_run(capsys, tmp_path):
    code, message = failure(capsys, "--bits", "2", "--waveform", case("walk.txt"), "--table", str(tmp_path / "t.rst"))
    assert code == 2
    assert "--config and --bench" in message
    assert not (tmp_path / "t.rst").exists()


# checks against a second calculation

def test_rc_output_by_hand(tmp_path):
    # d0 follows t1 through an RC whose input steps 20 ps after t1 crosses vdd/2, so d0 crosses at
    # t0 + tau ln 2: 20 + 150 ln 2 = 123.97 ps rising and 20 + 400 ln 2 = 297.26 ps falling
    rise, fall = walk_times(1)
    time = np.arange(0, START + 2 * PERIOD, 1e-12)
    t1 = ramp(time, rise[1], True) - VDD + ramp(time, fall[1], False)
    step_up, step_down = rise[1] + 20e-12, fall[1] + 20e-12
    d0 = np.where(time < step_up, 0.0, VDD * (1 - np.exp(-(time - step_up) / 150e-12)))
    d0 = np.where(time < step_down, d0, d0[np.searchsorted(time, step_down)] * np.exp(-(time - step_down) / 400e-12))
    write_waveform(tmp_path / "rc.txt", time, [t1], [d0])

    waveform = encoder_timing.read_waveform(str(tmp_path / "rc.txt"), 1)
    events = {event.rising: event for event in encoder_timing.measure(waveform)}
    assert events[True].delay_ns == pytest.approx(0.12397, abs=1e-5)
    assert events[False].delay_ns == pytest.approx(0.29726, abs=1e-5)
    assert events[True].delay_ns == pytest.approx((20e-12 + 150e-12 * math.log(2)) * 1e9, abs=1e-6)


BUFFER = """* two inverters into 10 fF, delay by meas and by wrdata
{library}
vvdd vdd 0 1.8
vt1 t1 0 pwl(0 0 1n 0 1.1n 1.8 5n 1.8 5.1n 0)
xn1 mid t1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 mid t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 d0 mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 d0 mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
c0 d0 0 10f
.control
set num_threads=1
tran 1p 9n
meas tran delay_rise trig v(t1) val=0.9 rise=1 targ v(d0) val=0.9 rise=1
meas tran delay_fall trig v(t1) val=0.9 fall=1 targ v(d0) val=0.9 fall=1
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata buffer.txt t1 d0 vdd
.endc
.end
"""


def test_buffer_against_ngspice_meas(tmp_path):
    # the narrow output pfet makes the rising delay about twice the falling one, so swapped edges show
    deck = spice.Deck("buffer", BUFFER.format(library=spice.library(KIT)), ("delay_rise", "delay_fall"))
    result = spice.run(KIT, deck, str(tmp_path / "buffer"))
    events = {event.rising: event for event in
              encoder_timing.measure(encoder_timing.read_waveform(str(tmp_path / "buffer" / "buffer.txt"), 1))}

    assert events[True].delay_ns == pytest.approx(result["delay_rise"] * 1e9, abs=1e-4)
    assert events[False].delay_ns == pytest.approx(result["delay_fall"] * 1e9, abs=1e-4)
    assert events[True].delay_ns > 1.3 * events[False].delay_ns
    assert 0.01 < events[False].delay_ns < 0.5


# the bench's own 5-bit walk

def test_ideal_five_bit_walk(tmp_path):
    # output bit b of an ideal encoder crosses 0.3 ns + 10 ps k + 5 ps b after t_k, and 0.1 ns more when t_k falls
    def delay(k, rising, bit):
        return 0.3e-9 + 10e-12 * k + 5e-12 * bit + (0 if rising else 0.1e-9)

    path = tmp_path / "encoder_delay.txt"
    write_waveform(path, *ideal_walk(5, delay))
    events = encoder_timing.measure(encoder_timing.read_waveform(str(path)))

    assert [(event.input, event.rising) for event in events] == \
        [(k, True) for k in range(1, 32)] + [(k, False) for k in range(31, 0, -1)]
    for event in events:
        changed = event.before ^ event.after
        last = changed.bit_length() - 1
        assert event.last_bit == last
        assert event.delay_ns == pytest.approx(delay(event.input, event.rising, last) * 1e9, abs=1e-6)
    values = encoder_timing.figures(events)
    assert len(values) == 5 + 62
    # t31 falling moves d0 alone: 0.3 + 0.31 + 0.1 ns
    assert (values["worst_input"], values["worst_rising"]) == (31, 0)
    assert values["worst_ns"] == pytest.approx(0.71, abs=1e-6)


def run_folder(tmp_path, delay, corner="ss, 1.8 V, 125 C, res high, cap high"):
    """A signoff run folder of the bench, as signoff sim leaves it."""
    folder = tmp_path / "spec" / "encoder_delay" / "ss"
    folder.mkdir(parents=True)
    write_waveform(folder / "encoder_delay.txt", *ideal_walk(5, delay))
    (folder / "run.sp").write_text(f"* run at {corner}\n.end\n")
    (folder / "run.log").write_text("Note: No compatibility mode selected!\nUsing KLU as Direct Linear Solver\n")
    (folder / "cells.spice").write_text(
        "* The cells of bench encoder_delay\n* tiq_encoder, extracted by Magic\n.subckt tiq_encoder t1 d0 vdd vss\n"
        "X0 d0 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nRw0 d0 d0_1 12.5\nCw0 d0_1 vss 1.5e-16\n"
        ".ends tiq_encoder\n")
    return folder


def test_table_as_run_by_signoff(tmp_path):
    def delay(k, rising, bit):
        return (2.5e-9 if (k, rising) == (6, True) else 1e-9) + 10e-12 * bit

    folder = run_folder(tmp_path, delay)
    table = tmp_path / "encoder_delay.rst"
    plot = tmp_path / "encoder_delay.png"
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), ENCODER_TABLE=str(table), ENCODER_PLOT=str(plot),
                       PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "arum.post.encoder_timing", "--config", "benches/encoder_delay.toml",
                           "--bench", "encoder_delay"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^worst_ns = 2\.51$", done.stdout)

    lines = table.read_text().splitlines()
    assert lines[0].startswith(".. generated by python3 -m arum.post.encoder_timing --config benches/encoder_delay.toml")
    text = "\n".join(lines)
    assert "The slowest event is t6 rising (code 5 to 6), at 2.510 ns with d1 the last output to settle." in text
    assert re.search(r"(?m)^The slowest event .*\n\n\.\. image:: encoder_delay\.png\n", text)
    assert plot.read_bytes().startswith(PNG_SIGNATURE)
    run = next(line for line in lines if line.startswith("The figures come from "))
    for part in ("``encoder_delay``", "``benches/encoder_delay.toml``", "corner ss (ss, 1.8 V, 125 C, res high, cap high)",
                 "``spec/encoder_delay/ss/cells.spice``"):
        assert part in run
    assert "extracted by Magic with RC parasitics: 1 devices, 1 resistors and 1 capacitors" in text
    assert "62 of the 62 events exceed the budget." in text
    rows = re.findall(r"(?m)^   \* - t(\d+)\n     - (\S+)\n     - (d\d)\n     - (\S+)\n     - (d\d)$", text)
    assert [int(row[0]) for row in rows] == list(range(1, 32))
    assert rows[5][1:3] == ("**2.510**", "d1")
    assert rows[0][1:] == ("1.000", "d0", "1.000", "d0")


def test_table_off_the_budget_corner(tmp_path):
    folder = run_folder(tmp_path, lambda k, rising, bit: 0.2e-9, corner="tt, 1.8 V, 27 C")
    table = tmp_path / "encoder_delay.rst"
    assert encoder_timing.main(["--waveform", str(folder / "encoder_delay.txt"), "--table", str(table),
                                "--config", "benches/encoder_delay.toml", "--bench", "encoder_delay"]) == 0
    assert "The run is not at the corner of the budget" in table.read_text()
    assert ".. image::" not in table.read_text()


# plot

def test_plot_of_a_small_walk(capsys, tmp_path):
    plot = tmp_path / "walk.png"
    assert encoder_timing.main(["--bits", "2", "--waveform", case("walk.txt"), "--plot", str(plot)]) == 0
    assert "worst_ns = 1.2" in capsys.readouterr().out
    data = plot.read_bytes()
    assert data.startswith(PNG_SIGNATURE) and len(data) > 1000


def test_plotted_data(tmp_path):
    events = encoder_timing.measure(encoder_timing.read_waveform(case("walk.txt"), 2))
    axis = encoder_timing.draw(events, str(tmp_path / "walk.png"), "walk")
    lines = {line.get_label(): line for line in axis.get_lines()}
    rising, falling = lines["rising input"], lines["falling input"]
    assert np.round(rising.get_xdata(), 6).tolist() == [0.85, 1.85, 2.85]
    assert np.round(rising.get_ydata(), 6).tolist() == [0.30, 0.80, 1.20]
    assert np.round(falling.get_xdata(), 6).tolist() == [1.15, 2.15, 3.15]
    assert np.round(falling.get_ydata(), 6).tolist() == [0.70, 0.60, 0.35]
    assert lines["budget 0.60 ns"].get_ydata()[0] == pytest.approx(0.60)
    circled = lines["worst, t3 rising at 1.200 ns"]
    assert (circled.get_xdata()[0], circled.get_ydata()[0]) == (pytest.approx(2.85), pytest.approx(1.20))
    assert axis.get_xlabel() == "thermometer input k (t_k)"
    assert axis.get_ylabel().endswith("(ns)")


def test_plot_names_the_corner_of_its_run(tmp_path):
    folder = run_folder(tmp_path, lambda k, rising, bit: 0.4e-9)
    plot = tmp_path / "encoder_delay.png"
    assert encoder_timing.main(["--waveform", str(folder / "encoder_delay.txt"), "--plot", str(plot)]) == 0
    assert b"tiq_encoder delay at ss, 1.8 V, 125 C, res high, cap high" in plot.read_bytes()


@pytest.mark.parametrize("name, expected", [
    ("wrong_code.txt", 1), ("unsettled.txt", 1), ("no_edge.txt", 1), ("garbled_line.txt", 2)])
def test_failed_measurement_draws_no_plot(capsys, tmp_path, name, expected):
    plot = tmp_path / "walk.png"
    code, _ = failure(capsys, "--bits", "2", "--waveform", case(name), "--plot", str(plot))
    assert code == expected
    assert not plot.exists()


def test_plot_in_a_folder_that_cannot_be_written(capsys, tmp_path):
    # a file in place of the folder, which stops root as well as anyone else
    (tmp_path / "doc").write_text("")
    plot = tmp_path / "doc" / "walk.png"
    code, message = failure(capsys, "--bits", "2", "--waveform", case("walk.txt"), "--plot", str(plot))
    assert code == 2
    assert f"{plot}: cannot write (Not a directory)" in message


def test_failed_plot_leaves_the_table_unwritten(capsys, tmp_path):
    folder = run_folder(tmp_path, lambda k, rising, bit: 0.4e-9)
    table = tmp_path / "encoder_delay.rst"
    code, message = failure(capsys, "--waveform", str(folder / "encoder_delay.txt"), "--table", str(table),
                            "--config", "benches/encoder_delay.toml", "--bench", "encoder_delay",
                            "--plot", str(tmp_path / "missing" / "encoder_delay.png"))
    assert code == 2
    assert "cannot write (No such file or directory)" in message
    assert not table.exists()


def test_plot_that_is_not_a_png(capsys, tmp_path):
    plot = tmp_path / "walk.pdf"
    code, message = failure(capsys, "--bits", "2", "--waveform", case("walk.txt"), "--plot", str(plot))
    assert code == 2
    assert "must end in .png" in message
    assert not plot.exists()


# the bench

def test_bench_walks_every_input_by_its_own_number():
    with open(os.path.join(ROOT, "benches", "encoder_delay.sp")) as handle:
        deck = handle.read()
    sources = re.findall(r"(?m)^vt(\d+) t(\d+) 0 pwl\(0 0 \{up\((\d+)\)\} 0 \{up\((\d+)\)\+edge\} \{vdd\} "
                         r"\{down\((\d+)\)\} \{vdd\} \{down\((\d+)\)\+edge\} 0\)$", deck)
    assert [tuple(map(int, source)) for source in sources] == [(k,) * 6 for k in range(1, 32)]
    assert re.search(r"(?m)^\.param period=4n edge=100p ", deck)
    assert sorted(re.findall(r"(?m)^cd\d (d\d) 0 10f$", deck)) == [f"d{i}" for i in range(5)]

    written = re.search(r"(?m)^wrdata (\S+) ((?:.*\n\+)*.*)$", deck)
    inputs, outputs = encoder_timing.columns(5)
    assert written.group(1) == encoder_timing.WAVEFORM_FILE
    assert written.group(2).replace("\n+", " ").split() == [*inputs, *outputs, "vdd"]


# delay table for the sizing

def test_delay_csv_round_trip(tmp_path):
    def delay(k, rising, bit):
        return (1.0 + 0.01 * k if rising else 0.6 + 0.02 * k) * 1e-9

    folder = run_folder(tmp_path, delay)
    written = tmp_path / "encoder_delay.csv"
    assert encoder_timing.main(["--waveform", str(folder / "encoder_delay.txt"), "--csv", str(written),
                                "--config", "benches/encoder_delay.toml", "--bench", "encoder_delay"]) == 0
    lines = written.read_text().splitlines()
    assert lines[0].startswith("# written by: python3 -m arum.post.encoder_timing --config benches/encoder_delay.toml")
    assert "ss, 1.8 V, 125 C" in lines[0]
    rows = encoder_timing.read_csv(str(written))
    assert rows[1] == pytest.approx((1.01, 0.62), abs=1e-4)
    assert rows[31] == pytest.approx((1.31, 1.22), abs=1e-4)


def test_committed_delay_table_matches_the_encoder_document():
    rows = encoder_timing.read_csv(os.path.join(ROOT, "designs", "sky130", "encoder_delay.csv"))
    with open(os.path.join(ROOT, "doc", "encoder_delay_sky130.rst")) as handle:
        text = handle.read()
    found = re.findall(r"(?m)^   \* - t(\d+)\n     - \**([\d.]+)\**\n     - d\d\n     - \**([\d.]+)\**\n", text)
    assert len(found) == 31
    for k, rise, fall in found:
        assert rows[int(k)] == pytest.approx((float(rise), float(fall)), abs=6e-4)


def delay_table(tmp_path, lines):
    path = tmp_path / "delays.csv"
    path.write_text("\n".join(["# written by: test case", "input,rise_ns,fall_ns"] + lines) + "\n")
    return str(path)


GOOD = [f"t{k},0.5,0.6" for k in range(1, 32)]


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "t31 is missing"),
    (lambda rows: rows + ["t31,0.5,0.6"], "t31 is repeated"),
    (lambda rows: rows[:3] + ["t4,abc,0.6"] + rows[4:], "is not INPUT,RISE_NS,FALL_NS"),
    (lambda rows: rows[:3] + ["t4,0.5"] + rows[4:], "is not INPUT,RISE_NS,FALL_NS"),
    (lambda rows: rows[:3] + ["t4,-0.1,0.6"] + rows[4:], "above 0 ns"),
    (lambda rows: rows[:3] + ["t4,nan,0.6"] + rows[4:], "above 0 ns"),
])
def test_a_garbled_delay_table_is_refused(tmp_path, change, message):
    with pytest.raises(encoder_timing.WaveformError, match=message):
        encoder_timing.read_csv(delay_table(tmp_path, change(list(GOOD))))


def test_a_delay_table_without_its_header_is_refused(tmp_path):
    path = tmp_path / "delays.csv"
    path.write_text("\n".join(["input,rise_ns,fall_ns"] + GOOD) + "\n")
    with pytest.raises(encoder_timing.WaveformError, match="not an encoder delay table"):
        encoder_timing.read_csv(str(path))
    with pytest.raises(encoder_timing.WaveformError, match="cannot read"):
        encoder_timing.read_csv(str(tmp_path / "none.csv"))
