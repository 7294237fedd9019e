import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from ..errors import ArumError
from . import settle

BITS = 5
FULL = 2 ** BITS - 1
SWEEP_FILE = "dc_sweep.txt"
COLUMNS = ("vin", "code", "idd")
STEP_TOLERANCE = 1e-3


class MeasureError(ArumError):
    """A sweep that reads but gives no transfer, which is a failed measurement."""


class SweepError(MeasureError):
    """A missing or garbled sweep, or one that is not the bench's, which is bad input."""

    def __init__(self, message):
        super().__init__(message, code=2)


@dataclass
class Sweep:
    vin: np.ndarray
    code: np.ndarray
    idd: np.ndarray
    step: float
    source: str = "sweep"


@dataclass
class Transfer:
    t1: float
    t31: float
    lsb: float
    widths: dict
    dnl: dict
    transitions: dict
    inl: dict
    missing: list
    out_of_sequence: int
    idd_mid: float

    @property
    def range_v(self):
        return self.t31 - self.t1

    def worst_dnl(self):
        return max(self.dnl.items(), key=lambda item: abs(item[1]))

    def worst_inl(self):
        return max(self.inl.items(), key=lambda item: abs(item[1]))


def sweep_from(vin, code, idd, source="sweep"):
    vin = np.asarray(vin, dtype=float)
    code_values = np.asarray(code, dtype=float)
    idd = np.asarray(idd, dtype=float)
    if not (len(vin) == len(code_values) == len(idd)):
        raise SweepError(f"{source}: columns of unequal length")
    if len(vin) < 3:
        raise SweepError(f"{source}: {len(vin)} sweep points, too few to measure a transfer")
    for name, values in zip(COLUMNS, (vin, code_values, idd)):
        if not np.all(np.isfinite(values)):
            raise SweepError(f"{source}: column {name} holds a value that is not finite")

    code = np.rint(code_values).astype(int)
    off = np.flatnonzero((np.abs(code_values - code) > 1e-6) | (code < 0) | (code > FULL))
    if off.size:
        index = off[0]
        raise SweepError(f"{source}: code {code_values[index]:.9g} at vin = {vin[index]:.6g} V "
                         f"is not a whole number from 0 to {FULL}")

    # the code density needs one step for every point
    steps = np.diff(vin)
    step = (vin[-1] - vin[0]) / (len(vin) - 1)
    if step <= 0 or np.any(np.abs(steps - step) > STEP_TOLERANCE * step):
        index = int(np.argmax(np.abs(steps - step)))
        raise SweepError(f"{source}: vin is not swept upwards in equal steps "
                         f"(step {steps[index]:.6g} V at {vin[index]:.6g} V, mean {step:.6g} V)")
    return Sweep(vin, code, idd, step, source)


def read_sweep(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no sweep file, so the deck wrote no decoded sweep")
    try:
        with open(path, errors="replace") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"{path}: cannot read the sweep file ({error.strerror})") from None
    if not lines:
        raise SweepError(f"{path}: the sweep file is empty")

    # wrdata with wr_vecnames heads the columns with the scale and vector names
    header, rows = lines[0], lines[1:]
    if len(header) != len(COLUMNS) or header[1:] != list(COLUMNS[1:]):
        raise SweepError(f"{path}: header {' '.join(header)!r} is not 'v-sweep code idd'")
    if not rows:
        raise SweepError(f"{path}: the sweep file holds a header and no points")

    values = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}, line {number}: {' '.join(fields)!r} is not three numbers") from None
    table = np.array(values)
    return sweep_from(table[:, 0], table[:, 1], table[:, 2], source=path)


def transfer(sweep):
    code = sweep.code
    where = sweep.source

    zeros = np.flatnonzero(code == 0)
    if zeros.size == 0:
        raise MeasureError(f"{where}: no point gives code 0, so the sweep starts above T1")
    last_zero = zeros[-1]
    if last_zero == len(code) - 1:
        raise MeasureError(f"{where}: the sweep never leaves code 0 for good")
    if code[-1] != FULL:
        if not np.any(code == FULL):
            raise MeasureError(f"{where}: the sweep never reaches code {FULL}")
        raise MeasureError(f"{where}: the sweep ends at code {code[-1]}, not in a run of code {FULL}")

    below = np.flatnonzero(code != FULL)
    first_full = below[-1] + 1
    t1 = sweep.vin[last_zero + 1]
    t31 = sweep.vin[first_full]
    if t31 <= t1:
        raise MeasureError(f"{where}: T31 {t31:.6g} V is not above T1 {t1:.6g} V")
    lsb = (t31 - t1) / (FULL - 1)

    counts = np.bincount(code, minlength=FULL + 1)
    widths = {k: counts[k] * sweep.step for k in range(1, FULL)}
    dnl = {k: widths[k] / lsb - 1 for k in range(1, FULL)}

    transitions = {}
    edge = t1
    for k in range(1, FULL + 1):
        transitions[k] = edge
        edge += widths.get(k, 0.0)
    inl = {k: (transitions[k] - (t1 + (k - 1) * lsb)) / lsb for k in transitions}

    missing = [k for k in range(FULL + 1) if counts[k] == 0]
    highest = np.maximum.accumulate(code)
    out_of_sequence = int(np.count_nonzero(code[1:] < highest[:-1]))
    idd_mid = float(np.interp((t1 + t31) / 2, sweep.vin, sweep.idd))
    return Transfer(t1, t31, lsb, widths, dnl, transitions, inl, missing, out_of_sequence, idd_mid)


def figures(result):
    return {
        "range_v": result.range_v,
        "dnl_lsb": abs(result.worst_dnl()[1]),
        "inl_lsb": abs(result.worst_inl()[1]),
        "missing_codes": len(result.missing),
        "no_missing": 0 if result.missing else 1,
        "idd_mid_ma": result.idd_mid * 1e3,
        "out_of_sequence": result.out_of_sequence,
        "t1_v": result.t1,
        "t31_v": result.t31,
        "lsb_mv": result.lsb * 1e3,
    }


def text(values):
    lines = []
    for name, value in values.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def parse_span(text):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise SweepError(f"--span {text!r} must be LOW:HIGH in volts") from None
    return low, high


def check_sweep(sweep, step=None, span=None):
    if step is not None and abs(sweep.step - step) > STEP_TOLERANCE * step:
        raise SweepError(f"{sweep.source}: step {sweep.step:.6g} V, the bench sweeps in {step:.6g} V")
    if span is not None:
        low, high = span
        slack = sweep.step / 2
        if abs(sweep.vin[0] - low) > slack or abs(sweep.vin[-1] - high) > slack:
            raise SweepError(f"{sweep.source}: vin runs from {sweep.vin[0]:.6g} V to {sweep.vin[-1]:.6g} V, "
                             f"the bench sweeps {low:.6g} V to {high:.6g} V")


def command_dc(args):
    path = args.sweep or os.path.join(os.environ.get("SIGNOFF_DIR", "."), SWEEP_FILE)
    sweep = read_sweep(path)
    check_sweep(sweep, args.step, parse_span(args.span) if args.span else None)
    print(text(figures(transfer(sweep))))
    return 0


def command_step(args):
    path = args.wave or os.path.join(os.environ.get("SIGNOFF_DIR", "."), settle.WAVE_FILE)
    rising, falling = settle.settling(settle.read_wave(path))
    print(text(settle.figures(rising, falling)))
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m arum.post.measure",
                                     description="Figures of the DC ramp and the full-scale step.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True
    dc = commands.add_parser("dc", help="figures of the DC ramp")
    dc.add_argument("--sweep", help=f"decoded sweep (default $SIGNOFF_DIR/{SWEEP_FILE})")
    dc.add_argument("--step", type=float, help="the bench's step in volts, checked against the sweep")
    dc.add_argument("--span", help="LOW:HIGH, the bench's sweep in volts, checked against the sweep")
    dc.set_defaults(handler=command_dc)
    step = commands.add_parser("step", help="settling times of the full-scale step")
    step.add_argument("--wave", help=f"step waveform (default $SIGNOFF_DIR/{settle.WAVE_FILE})")
    step.set_defaults(handler=command_step)
    return parser


def main(argv=None):
    args = build_parser().parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return args.handler(args)
    except ArumError as error:
        print(f"arum.measure {args.command}: {error}", file=sys.stderr)
        return error.code


if __name__ == "__main__":
    sys.exit(main())
