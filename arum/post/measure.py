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
COARSE_FILE = "dc_coarse.txt"
FINE_FILE = "dc_fine.txt"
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


def merge(coarse, fine):
    """The fine sweep over the codes with the coarse points outside it, which must hold its end codes."""
    slack = fine.step / 2
    span = f"the fine sweep from {fine.vin[0]:.6g} V to {fine.vin[-1]:.6g} V"
    if fine.vin[0] < coarse.vin[0] - slack or fine.vin[-1] > coarse.vin[-1] + slack:
        raise SweepError(f"{fine.source}: vin runs from {fine.vin[0]:.6g} V to {fine.vin[-1]:.6g} V, "
                         f"outside the coarse sweep from {coarse.vin[0]:.6g} V to {coarse.vin[-1]:.6g} V")

    below = coarse.vin < fine.vin[0] - slack
    above = coarse.vin > fine.vin[-1] + slack
    for side, outside, end in (("below", below, fine.code[0]), ("above", above, fine.code[-1])):
        stray = np.flatnonzero(outside & (coarse.code != end))
        if stray.size:
            index = stray[0]
            raise MeasureError(f"{coarse.source}: code {coarse.code[index]} at vin = {coarse.vin[index]:.6g} V, "
                               f"{side} {span}, which {'starts' if side == 'below' else 'ends'} at code {end}")

    # coarse points inside the fine span are not compared with it: a point that lands on a transition
    # decodes the half-switched thermometer, and its code depends on the step that reached it
    pieces = ((coarse, below), (fine, slice(None)), (coarse, above))
    vin, code, idd = (np.concatenate([getattr(source, name)[part] for source, part in pieces])
                      for name in COLUMNS)
    return Sweep(vin, code, idd, fine.step, fine.source)


def check_margin(result, coarse, fine, margin):
    """The fine sweep must reach margin beyond T1 and T31, or the ends of the coarse sweep."""
    slack = STEP_TOLERANCE * fine.step
    if fine.vin[0] > max(result.t1 - margin, coarse.vin[0]) + slack:
        raise MeasureError(f"{fine.source}: the fine sweep starts at {fine.vin[0]:.6g} V, "
                           f"{(result.t1 - fine.vin[0]) * 1e3:.6g} mV below T1 at {result.t1:.6g} V, "
                           f"inside the {margin * 1e3:g} mV margin")
    if fine.vin[-1] < min(result.t31 + margin, coarse.vin[-1]) - slack:
        raise MeasureError(f"{fine.source}: the fine sweep ends at {fine.vin[-1]:.6g} V, "
                           f"{(fine.vin[-1] - result.t31) * 1e3:.6g} mV above T31 at {result.t31:.6g} V, "
                           f"inside the {margin * 1e3:g} mV margin")


def read_ramp(folder, step=None, coarse_step=None, span=None, margin=None):
    """The merged sweep of the DC ramp's run folder and its transfer."""
    coarse = read_sweep(os.path.join(folder, COARSE_FILE))
    fine = read_sweep(os.path.join(folder, FINE_FILE))
    check_sweep(coarse, coarse_step, span)
    check_sweep(fine, step)
    sweep = merge(coarse, fine)
    result = transfer(sweep)
    if margin is not None:
        check_margin(result, coarse, fine, margin)
    return sweep, result


def command_dc(args):
    span = parse_span(args.span) if args.span else None
    if args.sweep:
        if args.coarse_step is not None or args.margin is not None:
            raise SweepError("--coarse-step and --margin belong to the coarse and fine sweeps, not to --sweep")
        sweep = read_sweep(args.sweep)
        check_sweep(sweep, args.step, span)
        result = transfer(sweep)
    else:
        folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
        result = read_ramp(folder, args.step, args.coarse_step, span, args.margin)[1]
    print(text(figures(result)))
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
    dc.add_argument("--folder", help=f"run folder with {COARSE_FILE} and {FINE_FILE} (default $SIGNOFF_DIR)")
    dc.add_argument("--sweep", help="one sweep in equal steps in place of the coarse and fine sweeps")
    dc.add_argument("--step", type=float, help="the fine sweep's step in volts (or that of --sweep)")
    dc.add_argument("--coarse-step", type=float, help="the coarse sweep's step in volts")
    dc.add_argument("--span", help="LOW:HIGH, the coarse sweep's span in volts (or that of --sweep)")
    dc.add_argument("--margin", type=float,
                    help="volts of the fine sweep below T1 and above T31, unless it reaches the span's end")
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
