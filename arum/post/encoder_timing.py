import argparse
import datetime
import hashlib
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from .. import runs
from ..errors import ArumError, UsageError
from .measure import text as figure_lines

BITS = 5
WAVEFORM_FILE = "encoder_delay.txt"
TABLE_VARIABLE = "ENCODER_TABLE"
PLOT_VARIABLE = "ENCODER_PLOT"
CSV_VARIABLE = "ENCODER_CSV"
CSV_COLUMNS = ("input", "rise_ns", "fall_ns")
BUDGET_NS = 0.60
BUDGET_CORNER = ("ss", 1.8, 125.0)
# an output must end within this share of vdd from a rail
RAIL_SHARE = 0.1
# an input has left its rail once it is this share of vdd away
EDGE_SHARE = 0.01


class TimingError(ArumError):
    """A waveform that reads but gives no delay, which is a failed measurement."""


class WaveformError(TimingError):
    """A missing or garbled waveform, or one that is not the bench's, which is bad input."""

    def __init__(self, message):
        super().__init__(message, code=2)


@dataclass
class Waveform:
    time: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray
    vdd: np.ndarray
    source: str = "waveform"

    @property
    def half(self):
        return self.vdd / 2


@dataclass
class Event:
    input: int
    rising: bool
    delay_ns: float
    last_bit: int
    before: int
    after: int

    @property
    def name(self):
        return f"{'rise' if self.rising else 'fall'}_{self.input:02d}_ns"

    @property
    def described(self):
        return edge_name(self.input, self.rising)


def edge_name(k, rising):
    return f"t{k} {'rising' if rising else 'falling'}"


def columns(bits):
    inputs = [f"t{k}" for k in range(1, 2 ** bits)]
    outputs = [f"d{i}" for i in range(bits)]
    return inputs, outputs


def read_waveform(path, bits=BITS):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no waveform file, so the deck wrote no wrdata")
    try:
        with open(path, errors="replace") as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read the waveform file ({error.strerror})") from None
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")

    # wrdata with wr_vecnames and wr_singlescale heads the columns with time and the vector names
    header = [name.lower() for name in lines[0][1]]
    inputs, outputs = columns(bits)
    wanted = ["time", *inputs, *outputs, "vdd"]
    if header[:1] != ["time"]:
        raise WaveformError(f"{path}, line {lines[0][0]}: the header starts with {lines[0][1][0]!r}, not 'time'")
    absent = [name for name in wanted if name not in header]
    if absent:
        raise WaveformError(f"{path}: no column {', '.join(absent)} in the header")
    twice = sorted({name for name in wanted if header.count(name) > 1})
    if twice:
        raise WaveformError(f"{path}: column {', '.join(twice)} appears more than once")
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines) - 1} time points, too few for a walk")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_float(field))
            raise WaveformError(f"{path}, line {number}: {bad!r} is not a number") from None
    table = np.array(rows)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(f"{path}, line {lines[row + 1][0]}: {header[column]} is {table[row, column]:g}")

    index = {name: header.index(name) for name in wanted}
    waveform = Waveform(table[:, index["time"]], table[:, [index[name] for name in inputs]].T,
                        table[:, [index[name] for name in outputs]].T, table[:, index["vdd"]], path)
    step = np.flatnonzero(np.diff(waveform.time) <= 0)
    if step.size:
        number = lines[step[0] + 2][0]
        raise WaveformError(f"{path}, line {number}: time {waveform.time[step[0] + 1]:.6g} s does not advance")
    low = np.flatnonzero(waveform.vdd <= 0)
    if low.size:
        raise WaveformError(f"{path}, line {lines[low[0] + 1][0]}: vdd is {waveform.vdd[low[0]]:g} V")
    return waveform


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, values, half):
    """Times at which values cross half, by linear interpolation, and whether each is rising."""
    offset = values - half
    above = offset > 0
    where = np.flatnonzero(above[1:] != above[:-1])
    share = offset[where] / (offset[where] - offset[where + 1])
    times = time[where] + share * (time[where + 1] - time[where])
    return times, above[where + 1], where


def edges(waveform):
    """The mid-supply point of every input edge and the moment the input left its rail, in the order of the walk."""
    count = len(waveform.inputs)
    found = {}
    for k in range(1, count + 1):
        values = waveform.inputs[k - 1]
        times, rising, where = crossings(waveform.time, values, waveform.half)
        if len(times) == 0:
            raise TimingError(f"{waveform.source}: t{k} never crosses vdd/2, so it has no edge")
        if len(times) != 2 or not rising[0] or rising[1]:
            shown = ", ".join(f"{'up' if up else 'down'} at {time * 1e9:.4f} ns" for time, up in zip(times, rising))
            raise TimingError(f"{waveform.source}: t{k} crosses vdd/2 {shown}; the walk moves it up once and down once")
        for time, up, index in zip(times, rising, where):
            rail = np.zeros_like(values) if up else waveform.vdd
            resting = np.flatnonzero(np.abs(values[:index + 1] - rail[:index + 1]) <= EDGE_SHARE * waveform.vdd[:index + 1])
            start = waveform.time[resting[-1]] if resting.size else waveform.time[0]
            found[(k, bool(up))] = (time, start)

    order = [(k, True) for k in range(1, count + 1)] + [(k, False) for k in range(count, 0, -1)]
    for earlier, later in zip(order, order[1:]):
        if found[later][0] <= found[earlier][0]:
            raise TimingError(f"{waveform.source}: {edge_name(*later)} at {found[later][0] * 1e9:.4f} ns comes before "
                              f"{edge_name(*earlier)} at {found[earlier][0] * 1e9:.4f} ns")
    return [(k, up, *found[(k, up)]) for k, up in order]


def state(waveform, moment):
    """Code and output levels at a moment, with the first output that is between the rails."""
    vdd = float(np.interp(moment, waveform.time, waveform.vdd))
    levels = [float(np.interp(moment, waveform.time, values)) for values in waveform.outputs]
    code = sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)
    between = [bit for bit, level in enumerate(levels) if RAIL_SHARE * vdd < level < (1 - RAIL_SHARE) * vdd]
    return code, levels, vdd, between


def settled(waveform, moment, expected, what):
    code, levels, vdd, between = state(waveform, moment)
    if between:
        bit = between[0]
        raise TimingError(f"{waveform.source}: d{bit} is at {levels[bit]:.3f} V of {vdd:.3f} V at "
                          f"{moment * 1e9:.4f} ns, {what}, so it has not settled")
    if code != expected:
        raise TimingError(f"{waveform.source}: the code is {code} at {moment * 1e9:.4f} ns, {what}, "
                          f"where {expected} is expected")


def measure(waveform):
    walk = edges(waveform)
    output_crossings = [crossings(waveform.time, values, waveform.half)[:2] for values in waveform.outputs]
    settled(waveform, walk[0][3], 0, "before t1 rises")

    events = []
    for number, (k, up, edge, start) in enumerate(walk):
        before, after = (k - 1, k) if up else (k, k - 1)
        described = edge_name(k, up)
        if number + 1 < len(walk):
            following = walk[number + 1]
            end, when = following[3], f"after {described}, as {edge_name(*following[:2])} starts"
        else:
            end, when = waveform.time[-1], f"after {described}, at the end of the run"
        settled(waveform, end, after, when)

        # the last crossing of any output bit in the event's window
        last_time, last_bit = None, None
        for bit, (times, _) in enumerate(output_crossings):
            inside = times[(times >= start) & (times < end)]
            if inside.size and (last_time is None or inside[-1] > last_time):
                last_time, last_bit = inside[-1], bit
        if last_time is None:
            raise TimingError(f"{waveform.source}: no output crosses vdd/2 after {described}")
        events.append(Event(k, up, (last_time - edge) * 1e9, last_bit, before, after))
    return events


def worst(events):
    return max(events, key=lambda event: event.delay_ns)


def figures(events):
    slowest = worst(events)
    values = {
        "worst_ns": slowest.delay_ns,
        "worst_input": slowest.input,
        "worst_rising": int(slowest.rising),
        "worst_rise_ns": worst([event for event in events if event.rising]).delay_ns,
        "worst_fall_ns": worst([event for event in events if not event.rising]).delay_ns,
    }
    for event in sorted(events, key=lambda event: (not event.rising, event.input)):
        values[event.name] = event.delay_ns
    return values


# run folder

def run_of(folder):
    """Corner, netlist and solver of the signoff run folder that holds the waveform."""
    deck = os.path.join(folder, "run.sp")
    netlist = os.path.join(folder, "cells.spice")
    log = os.path.join(folder, "run.log")
    for path in (deck, netlist, log):
        if not os.path.isfile(path):
            raise WaveformError(f"{path}: missing, so the table cannot name the run")
    match = runs.CORNER.match(runs.first_line(deck, WaveformError))
    try:
        process, vdd, temp = match.group(2).lower(), float(match.group(3)), float(match.group(4))
    except (AttributeError, ValueError):
        raise WaveformError(f"{deck}: the first line does not name the corner as '* run at PROCESS, V, C'") from None

    cells = runs.read_text(netlist, WaveformError)
    found = re.search(r"^\*\s*tiq_encoder, extracted by (\w+)", cells, re.MULTILINE)
    body = re.search(r"^\.subckt tiq_encoder\b.*?^\.ends", cells, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not (found and body):
        raise WaveformError(f"{netlist}: holds no extracted tiq_encoder")
    count = {letter: len(re.findall(rf"^{letter}", body.group(0), re.MULTILINE | re.IGNORECASE)) for letter in "xrc"}

    text = runs.read_text(log, WaveformError)
    solver = re.search(r"^Using (.*) as Direct Linear Solver", text, re.MULTILINE)
    modes = re.search(r"^Note: (Compatibility modes selected: .*|No compatibility mode selected)", text, re.MULTILINE)
    return {
        "point": os.path.basename(folder),
        "corner": match.group(1).strip(),
        "conditions": (process, vdd, temp),
        "netlist": os.path.relpath(netlist),
        "extractor": found.group(1),
        "parasitics": "RC" if count["r"] else "C",
        "devices": count["x"],
        "resistors": count["r"],
        "capacitors": count["c"],
        "digest": hashlib.sha256(cells.encode()).hexdigest()[:12],
        "modes": modes.group(1).strip().rstrip("!").lower() if modes else "an unrecorded mode",
        "solver": solver.group(1).strip() if solver else "an unrecorded",
    }


# plot

def draw(events, output, title):
    """Write the PNG of every event's delay against the budget and return its axis."""
    from .plots import load_pyplot, save

    pyplot = load_pyplot()
    slowest = worst(events)
    count = max(event.input for event in events)

    figure, axis = pyplot.subplots(figsize=(10, 5))
    # the two edges of an input sit a little apart, so equal delays do not hide each other
    shift = {True: -0.15, False: 0.15}
    for rising, marker, colour in ((True, "^", "tab:blue"), (False, "v", "tab:orange")):
        chosen = sorted((event for event in events if event.rising == rising), key=lambda event: event.input)
        axis.plot([event.input + shift[rising] for event in chosen], [event.delay_ns for event in chosen],
                  linestyle="none", marker=marker, markersize=7, color=colour,
                  label="rising input" if rising else "falling input")
    axis.axhline(BUDGET_NS, color="tab:red", linestyle="--", linewidth=1.2, label=f"budget {BUDGET_NS:.2f} ns")
    axis.plot([slowest.input + shift[slowest.rising]], [slowest.delay_ns], linestyle="none", marker="o",
              markersize=15, markerfacecolor="none", markeredgecolor="black", markeredgewidth=1.5,
              label=f"worst, {slowest.described} at {slowest.delay_ns:.3f} ns")

    top = max(slowest.delay_ns, BUDGET_NS)
    axis.set_xlim(0.3, count + 0.7)
    axis.set_ylim(0, top * 1.3)
    axis.set_xticks(range(1, count + 1))
    axis.tick_params(axis="x", labelsize="small")
    axis.set_xlabel("thermometer input k (t_k)")
    axis.set_ylabel("delay to the last output crossing (ns)")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper center", ncol=4, fontsize="small")
    save(pyplot, figure, output, title)
    return axis


def plot_title(corner, waveform_path):
    if corner:
        return f"tiq_encoder delay at {corner}"
    return f"tiq_encoder delay, corner not recorded ({os.path.basename(waveform_path)})"


# table

def entry(event, slowest):
    figure = f"{event.delay_ns:.3f}"
    return (f"**{figure}**" if event is slowest else figure), f"d{event.last_bit}"


def table(events, bits, run, waveform_path, config, bench, command, figure=None):
    slowest = worst(events)
    count = 2 ** bits - 1
    over = [event for event in events if event.delay_ns > BUDGET_NS]
    if run["conditions"] != BUDGET_CORNER or run["parasitics"] != "RC":
        judged = "The run is not at the corner of the budget, so it is not compared with the budget."
    elif over:
        judged = f"{len(over)} of the {len(events)} events exceed the budget."
    else:
        judged = f"All {len(events)} events are within the budget."
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(waveform_path), datetime.timezone.utc)

    title = "Encoder delay"
    lines = [
        f".. generated by {command} (make encoder-delay); edit the generator, not this file",
        "",
        title,
        "=" * len(title),
        "",
        f"The testbench walks the thermometer code of ``tiq_encoder`` from 0 to {count} one input at a time and "
        f"back to 0, so every input rises once and falls once. The delay of an event runs from the vdd/2 point "
        f"of the input edge to the last vdd/2 crossing of any output (d0 to d{bits - 1}) before the next input "
        f"moves. Every event must end at its own code with every output within {RAIL_SHARE:.0%} of vdd of a rail. "
        f"The budget is {BUDGET_NS:.2f} ns at ss, 125 °C, 1.8 V after RC extraction.",
        "",
        f"The slowest event is {slowest.described} (code {slowest.before} to {slowest.after}), at "
        f"{slowest.delay_ns:.3f} ns with d{slowest.last_bit} the last output to settle. {judged}",
        "",
    ]
    if figure:
        lines += [
            f".. image:: {figure}",
            "",
            "The figure shows the delay of every input on both edges, with the budget as the dashed line and "
            "the slowest event circled.",
            "",
        ]
    lines += [
        "Run",
        "---",
        "",
        f"The figures come from bench ``{bench}`` of ``{config}`` at corner {run['point']} ({run['corner']}) "
        f"on the extracted netlist ``{run['netlist']}``. The waveform ``{os.path.relpath(waveform_path)}`` "
        f"was written at {stamp:%Y-%m-%d %H:%M} UTC.",
        "",
        f"The netlist holds ``tiq_encoder`` extracted by {run['extractor']} with {run['parasitics']} parasitics: "
        f"{run['devices']} devices, {run['resistors']} resistors and {run['capacitors']} capacitors "
        f"(sha256 of the file {run['digest']}). ngspice ran with {run['modes']} and the {run['solver']} solver.",
        "",
        "Delays",
        "------",
        "",
        "Delays are in ns. Input t_k rising takes the code from k-1 to k, and falling takes it back. "
        "The last output is the one whose crossing ends the event.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - input",
        "     - rising",
        "     - last output",
        "     - falling",
        "     - last output",
    ]
    by_edge = {(event.input, event.rising): event for event in events}
    for k in range(1, count + 1):
        rise, rise_bit = entry(by_edge[(k, True)], slowest)
        fall, fall_bit = entry(by_edge[(k, False)], slowest)
        lines += [f"   * - t{k}", f"     - {rise}", f"     - {rise_bit}", f"     - {fall}", f"     - {fall_bit}"]
    return "\n".join(lines) + "\n"


def delay_csv(events, bits, command, run):
    by_edge = {(event.input, event.rising): event.delay_ns for event in events}
    lines = [f"# written by: {command} from the waveform of the run at {run['corner']}",
             ",".join(CSV_COLUMNS)]
    for k in range(1, 2 ** bits):
        lines.append(f"t{k},{by_edge[(k, True)]:.4f},{by_edge[(k, False)]:.4f}")
    return "\n".join(lines) + "\n"


def read_csv(path, bits=BITS):
    """Rising and falling delay of every thermometer input, by input number, from a table written here."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read the encoder delay table ({error.strerror})") from None
    if len(lines) < 2 or not lines[0].startswith("# written by:") or lines[1] != ",".join(CSV_COLUMNS):
        raise WaveformError(f"{path}: not an encoder delay table; it must start with '# written by:' and the "
                            f"header {','.join(CSV_COLUMNS)}")
    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            if len(fields) != 3 or not re.fullmatch(r"t\d+", fields[0]):
                raise ValueError
            k, rise, fall = int(fields[0][1:]), float(fields[1]), float(fields[2])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: {line!r} is not INPUT,RISE_NS,FALL_NS") from None
        if not (np.isfinite(rise) and np.isfinite(fall) and rise > 0 and fall > 0):
            raise WaveformError(f"{path}, line {number}: delays must be finite and above 0 ns")
        if k in rows:
            raise WaveformError(f"{path}, line {number}: t{k} is repeated")
        rows[k] = (rise, fall)
    wanted = set(range(1, 2 ** bits))
    if set(rows) != wanted:
        missing = sorted(wanted - set(rows)) or sorted(set(rows) - wanted)
        raise WaveformError(f"{path}: inputs t1 to t{2 ** bits - 1} are needed; t{missing[0]} is missing or extra")
    return rows


def write(path, text):
    # written beside and moved in, so a reader never finds half a table
    folder = os.path.dirname(os.path.abspath(path))
    partial = os.path.join(folder, f".{os.path.basename(path)}.{os.getpid()}")
    try:
        with open(partial, "w") as handle:
            handle.write(text)
        os.replace(partial, path)
    except OSError as error:
        if os.path.exists(partial):
            os.unlink(partial)
        raise UsageError(f"{path}: cannot write the table ({error.strerror})") from None


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m arum.post.encoder_timing",
                                     description="Delay of every event of the encoder walk, from its waveform.")
    parser.add_argument("--waveform", help=f"wrdata of the encoder_delay bench (default $SIGNOFF_DIR/{WAVEFORM_FILE})")
    parser.add_argument("--bits", type=int, default=BITS, help=f"output bits of the encoder (default {BITS})")
    parser.add_argument("--table", help=f"reStructuredText table to write (default ${TABLE_VARIABLE} where set)")
    parser.add_argument("--plot", help=f"PNG of the delays to write (default ${PLOT_VARIABLE} where set)")
    parser.add_argument("--csv", help=f"delay of every input as CSV, read by arum size (default ${CSV_VARIABLE} "
                                      "where set)")
    parser.add_argument("--config", help="signoff configuration of the run, named in the table")
    parser.add_argument("--bench", help="bench of the run, named in the table")
    return parser


def run(args):
    if args.bits < 1:
        raise UsageError(f"--bits {args.bits}: the encoder has at least one output")
    path = args.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", "."), WAVEFORM_FILE)
    table_path = args.table or os.environ.get(TABLE_VARIABLE) or None
    csv_path = args.csv or os.environ.get(CSV_VARIABLE) or None
    if (table_path or csv_path) and not (args.config and args.bench):
        raise UsageError("a table names its run, so --config and --bench are needed with it")

    plot_path = args.plot or os.environ.get(PLOT_VARIABLE) or None
    if plot_path and not plot_path.lower().endswith(".png"):
        raise UsageError(f"{plot_path}: the plot is written as PNG, so its name must end in .png")

    waveform = read_waveform(path, args.bits)
    events = measure(waveform)
    report = figure_lines(figures(events))
    folder = os.path.dirname(os.path.abspath(path))
    run_found = run_of(folder) if (table_path or csv_path) else None

    # the plot goes first, so a table never names a PNG that failed to write
    if plot_path:
        corner = run_found["corner"] if run_found else runs.corner_named(folder, WaveformError)
        draw(events, plot_path, plot_title(corner, path))
    if table_path:
        figure = None
        if plot_path:
            figure = os.path.relpath(os.path.abspath(plot_path), os.path.dirname(os.path.abspath(table_path)))
        command = f"python3 -m arum.post.encoder_timing --config {args.config} --bench {args.bench}"
        write(table_path, table(events, args.bits, run_found, path, args.config, args.bench, command, figure))
    if csv_path:
        command = f"python3 -m arum.post.encoder_timing --config {args.config} --bench {args.bench} (make encoder-delay)"
        write(csv_path, delay_csv(events, args.bits, command, run_found))
    print(report)
    return 0


def main(argv=None):
    args = build_parser().parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return run(args)
    except ArumError as error:
        print(f"arum.encoder_timing: {error}", file=sys.stderr)
        return error.code


if __name__ == "__main__":
    sys.exit(main())
