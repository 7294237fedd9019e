import os
from dataclasses import dataclass

import numpy as np

from ..errors import ArumError

BITS = 5
FULL = 2 ** BITS - 1
WAVE_FILE = "step_wave.txt"
OUTPUTS = tuple(f"v(d{bit})" for bit in range(BITS))
THERMOMETER = tuple(f"v(xdut.t{k})" for k in range(1, FULL + 1))
COLUMNS = ("time", "v(vin)", *OUTPUTS, "v(vdd)", *THERMOMETER)
BAND = 0.1
HOLD = 6e-9
LEVEL_TOLERANCE = 0.01


class SettleError(ArumError):
    """A waveform that reads but gives no settling time, which is a failed measurement."""


class WaveError(SettleError):
    """A missing or garbled waveform, or one that is not the step bench's, which is bad input."""

    def __init__(self, message):
        super().__init__(message, code=2)


@dataclass
class Wave:
    time: np.ndarray
    vin: np.ndarray
    outputs: np.ndarray
    vdd: np.ndarray
    thermometer: np.ndarray
    source: str = "waveform"


@dataclass
class Edge:
    name: str
    time: float
    settle: float
    last_bit: int
    thermometer: float
    last_thermometer: int


def wave_from(columns, source="waveform"):
    time = np.asarray(columns["time"], dtype=float)
    for name in COLUMNS:
        if not np.all(np.isfinite(columns[name])):
            raise WaveError(f"{source}: column {name} holds a value that is not finite")
    if len(time) < 2:
        raise WaveError(f"{source}: {len(time)} time points, too few for a step")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise WaveError(f"{source}: time does not rise after {time[index]:.6g} s")
    outputs = np.array([columns[name] for name in OUTPUTS], dtype=float)
    thermometer = np.array([columns[name] for name in THERMOMETER], dtype=float)
    return Wave(time, np.asarray(columns["v(vin)"], dtype=float), outputs,
                np.asarray(columns["v(vdd)"], dtype=float), thermometer, source)


def read_wave(path):
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no waveform file, so the deck ran no step (its log gives the reason)")
    try:
        with open(path, errors="replace") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: cannot read the waveform file ({error.strerror})") from None
    if not lines:
        raise WaveError(f"{path}: the waveform file is empty")

    # wrdata with wr_vecnames heads the columns with the scale and vector names
    header, rows = lines[0], lines[1:]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WaveError(f"{path}: header {' '.join(header)!r} has no column {', '.join(missing)}")
    if not rows:
        raise WaveError(f"{path}: the waveform file holds a header and no points")

    values = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise WaveError(f"{path}, line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}, line {number}: {' '.join(fields)!r} is not "
                            f"{len(header)} numbers") from None
    table = np.array(values)
    return wave_from({name: table[:, header.index(name)] for name in COLUMNS}, source=path)


def crossing(time, values, level, index):
    """Time at which values cross level between samples index and index + 1."""
    before, after = values[index] - level, values[index + 1] - level
    return time[index] + before / (before - after) * (time[index + 1] - time[index])


def input_edges(wave):
    level = (wave.vin.min() + wave.vin.max()) / 2
    above = wave.vin > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 2:
        count = {0: "never", 1: "once"}.get(len(changes), f"{len(changes)} times")
        raise WaveError(f"{wave.source}: vin crosses its 50% level of {level:.6g} V {count}, "
                        f"the step bench rises once and falls once")
    if above[0]:
        raise WaveError(f"{wave.source}: vin falls before it rises, the step bench rises first")
    rise, fall = (crossing(wave.time, wave.vin, level, index) for index in changes)

    # the rising hold ends where vin leaves its high level, because a fast block already follows the fall
    high = wave.vin.max() - LEVEL_TOLERANCE * (wave.vin.max() - wave.vin.min())
    held = np.flatnonzero(wave.vin[:changes[1] + 1] >= high)
    hold_end = wave.time[held[-1]]

    # a cut-off run is bad input, not an output that never settles
    if fall - rise < HOLD:
        raise WaveError(f"{wave.source}: vin falls {(fall - rise) * 1e9:.6g} ns after it rises, "
                        f"short of the {HOLD * 1e9:g} ns hold")
    if wave.time[-1] - fall < HOLD:
        raise WaveError(f"{wave.source}: the waveform ends {(wave.time[-1] - fall) * 1e9:.6g} ns after vin "
                        f"falls, short of the {HOLD * 1e9:g} ns hold")
    return rise, fall, hold_end


def decode(wave, index):
    bits = wave.outputs[:, index] > wave.vdd[index] / 2
    return int(sum(int(bit) << position for position, bit in enumerate(bits)))


def thermometer_edge(wave, name, start, first, last, high):
    """Last crossing of vdd/2 by any thermometer bit after the input edge at start, and that bit."""
    # word at the end of the hold
    values = wave.thermometer[:, last]
    rail = wave.vdd[last] if high else 0.0
    off = np.flatnonzero(np.abs(values - rail) > BAND * wave.vdd[last])
    if off.size:
        bit = off[0]
        more = f" (and {off.size - 1} more bits)" if off.size > 1 else ""
        raise SettleError(f"{wave.source}: t{bit + 1} is at {values[bit]:.6g} V at the end of the hold "
                          f"after the {name} edge, outside {BAND:.0%} of its rail{more}")

    # last crossing of each bit
    window = slice(max(first - 1, 0), last + 1)
    time = wave.time[window]
    signed = wave.thermometer[:, window] - wave.vdd[window] / 2
    above = signed > 0
    moments = {}
    for bit in range(FULL):
        changes = np.flatnonzero(above[bit, 1:] != above[bit, :-1])
        if changes.size == 0:
            continue
        moment = crossing(time, signed[bit], 0.0, changes[-1])
        if moment > start:
            moments[bit + 1] = moment

    if not moments:
        raise SettleError(f"{wave.source}: no thermometer bit crosses vdd/2 after the {name} edge, "
                          f"so the step switched no comparator")
    last_bit = max(moments, key=moments.get)
    return moments[last_bit] - start, last_bit


def settle_edge(wave, name, start, stop, final_code):
    """Settling of every output after the input edge at start, up to the hold's last sample at stop."""
    first = int(np.searchsorted(wave.time, start, side="left"))
    last = int(np.searchsorted(wave.time, stop, side="right")) - 1
    if last <= first:
        raise WaveError(f"{wave.source}: too few time points after the {name} edge")

    # a wrong thermometer word is reported ahead of the code that it gives
    switching, last_thermometer = thermometer_edge(wave, name, start, first, last, final_code == FULL)

    code = decode(wave, last)
    if code != final_code:
        raise SettleError(f"{wave.source}: the outputs settle to code {code} after the {name} edge, "
                          f"not {final_code}")

    # the sample before the edge is kept, so a crossing just after the edge is not lost
    window = slice(max(first - 1, 0), last + 1)
    time = wave.time[window]
    vdd = wave.vdd[window]
    band = BAND * vdd
    rail = vdd if final_code == FULL else np.zeros_like(vdd)
    times = {}
    for bit in range(BITS):
        values = wave.outputs[bit, window]
        outside = np.flatnonzero(np.abs(values - rail) > band)
        if outside.size == 0:
            continue
        index = outside[-1]
        if index == len(time) - 1:
            raise SettleError(f"{wave.source}: d{bit} is at {values[index]:.6g} V at the end of the hold "
                              f"after the {name} edge, outside {BAND:.0%} of its rail, so it never settles")
        bound = rail - band if values[index] < rail[index] else rail + band
        moment = crossing(time, values - bound, 0.0, index)
        if moment > start:
            times[bit] = moment

    if not times:
        raise SettleError(f"{wave.source}: every output is inside its band from the {name} edge on, "
                          f"so the step moved no output")
    last_bit = max(times, key=times.get)
    return Edge(name, start, times[last_bit] - start, last_bit, switching, last_thermometer)


def settling(wave):
    rise, fall, hold_end = input_edges(wave)
    rising = settle_edge(wave, "rising", rise, hold_end, FULL)
    falling = settle_edge(wave, "falling", fall, wave.time[-1], 0)
    return rising, falling


def figures(rising, falling):
    return {
        "settle_rise_ns": rising.settle * 1e9,
        "settle_fall_ns": falling.settle * 1e9,
        "settle_ns": max(rising.settle, falling.settle) * 1e9,
        "last_bit_rise": rising.last_bit,
        "last_bit_fall": falling.last_bit,
        "thermometer_rise_ns": rising.thermometer * 1e9,
        "thermometer_fall_ns": falling.thermometer * 1e9,
        "last_thermometer_rise": rising.last_thermometer,
        "last_thermometer_fall": falling.last_thermometer,
    }
