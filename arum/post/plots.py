import argparse
import os
import sys

import numpy as np

from .. import runs
from ..errors import ArumError
from . import measure, settle

POINTS = [(process, temp) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)]
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}
STYLES = {-40: ":", 27: "-", 125: "--"}
OUTPUT_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")
CONTRAST_BITS = (1, 16, 31)
CONTRAST_SHADES = ("0.45", "0.7")
LEAD_NS = 0.5


class PlotError(ArumError):
    """A run folder without the sweeps or tools the plot needs, which is bad input."""

    def __init__(self, message):
        super().__init__(message, code=2)


def run_path(folder, process, temp):
    path = os.path.join(folder, f"{process}_temp_{temp}")
    for name in (measure.COARSE_FILE, measure.FINE_FILE):
        if not os.path.isfile(os.path.join(path, name)):
            raise PlotError(f"{os.path.join(path, name)}: no sweep for {process}, {temp} C; "
                            "run signoff on the dc bench first")
    return path


def transfers(folder):
    return {(process, temp): measure.read_ramp(run_path(folder, process, temp))[1] for process, temp in POINTS}


def load_pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        raise PlotError(f"matplotlib cannot be loaded ({error}), so no plot is drawn") from None
    return pyplot


def save(pyplot, figure, output, title):
    figure.tight_layout()
    try:
        figure.savefig(output, dpi=90, metadata={"Description": title})
    except OSError as error:
        raise PlotError(f"{output}: cannot write ({error.strerror})") from None
    finally:
        pyplot.close(figure)


def draw(results, output, title):
    """Write the PNG and return its DNL and INL axes."""
    pyplot = load_pyplot()

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 7), sharex=True)
    for (process, temp), result in results.items():
        label = f"{process} {temp} C"
        codes = sorted(result.dnl)
        upper.plot(codes, [result.dnl[k] for k in codes], STYLES[temp], color=COLOURS[process],
                   marker=".", label=label)
        codes = sorted(result.inl)
        lower.plot(codes, [result.inl[k] for k in codes], STYLES[temp], color=COLOURS[process],
                   marker=".", label=label)

    for axis, limit, name in ((upper, 0.5, "DNL (LSB)"), (lower, 1.0, "endpoint INL (LSB)")):
        axis.axhline(limit, color="black", linewidth=0.8)
        axis.axhline(-limit, color="black", linewidth=0.8)
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    upper.set_title(title)
    lower.set_xlabel("code")
    upper.legend(ncol=3, fontsize="small")
    save(pyplot, figure, output, title)
    return upper, lower


def drift(chosen, output, title):
    """Each threshold's distance from its point's endpoint line, in that point's LSB, over the points."""
    pyplot = load_pyplot()

    figure, axis = pyplot.subplots(figsize=(8, 4.5))
    plotted = {}
    for point, values in chosen.thresholds.items():
        count = len(values)
        lsb = (values[-1] - values[0]) / (count - 1)
        plotted[point] = [(v - values[0] - lsb * k) / lsb for k, v in enumerate(values)]
        axis.plot(range(1, count + 1), plotted[point], STYLES.get(point.temp, "-"),
                  color=COLOURS.get(point.process, "black"), marker=".", label=point.name)
    axis.axhline(0.85, color="black", linewidth=0.8)
    axis.axhline(-0.85, color="black", linewidth=0.8)
    axis.set_xlabel("cell")
    axis.set_ylabel("distance from the endpoint line (LSB)")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend(ncol=3, fontsize="small")
    save(pyplot, figure, output, title)
    return plotted


def step_title(wave_path):
    corner = runs.corner_named(os.path.dirname(os.path.abspath(wave_path)), PlotError)
    if corner:
        return f"tiq_adc full-scale step at {corner}"
    return f"tiq_adc full-scale step, corner not recorded ({os.path.basename(wave_path)})"


def step_panel(axis, wave, edge, stop, span):
    """Draw one edge of the step from just before its 50% point to the end of its hold."""
    # one sample ahead of the window, so a sparse waveform still reaches the left end of the axis
    first = max(int(np.searchsorted(wave.time, edge.time - LEAD_NS * 1e-9)) - 1, 0)
    shown = slice(first, int(np.searchsorted(wave.time, stop, side="right")))
    time = (wave.time[shown] - edge.time) * 1e9
    vdd = wave.vdd[shown]

    rails = axis.plot(time, settle.BAND * vdd, ":", color="black", linewidth=0.8, label="10% and 90% of vdd")
    axis.plot(time, (1 - settle.BAND) * vdd, ":", color="black", linewidth=0.8)

    # the last bit is drawn over the others, so it stays visible where they overlap
    others = [bit for bit in CONTRAST_BITS if bit != edge.last_thermometer][:2]
    bits = [axis.plot(time, wave.thermometer[bit - 1, shown], "--", color=shade, linewidth=1.2,
                      label=f"t{bit}")[0]
            for bit, shade in zip(others, CONTRAST_SHADES)]
    bits += axis.plot(time, wave.thermometer[edge.last_thermometer - 1, shown], "--", color="black",
                      linewidth=1.6, label=f"t{edge.last_thermometer}, last to switch")
    outputs = [axis.plot(time, wave.outputs[bit, shown], color=colour, linewidth=1.4, label=f"d{bit}")[0]
               for bit, colour in enumerate(OUTPUT_COLOURS)]

    # vin is read on its own axis, whose ticks give its two levels
    levels = axis.twinx()
    vin = levels.plot(time, wave.vin[shown], color="tab:brown", linewidth=2.2, alpha=0.6, label="vin")
    levels.set_yticks([wave.vin.min(), wave.vin.max()])
    levels.yaxis.set_major_formatter("{x:.3f}")
    levels.tick_params(axis="y", colors="tab:brown")
    levels.set_ylabel("vin (V)", color="tab:brown")

    # the values sit above the rail at two heights on a white ground, so a nearby line cannot strike them out
    top = wave.vdd.max()
    marks = ((edge.thermometer, ":", "tab:gray", "thermometer", 1.09,
              f"t{edge.last_thermometer} at vdd/2, {edge.thermometer * 1e9:.3f} ns"),
             (edge.settle, "-", "black", "settle", 1.21,
              f"settled, {edge.settle * 1e9:.3f} ns (d{edge.last_bit})"))
    for moment, style, colour, name, height, label in marks:
        axis.axvline(moment * 1e9, linestyle=style, color=colour, linewidth=1.2, gid=name)
        late = moment * 1e9 > span / 2
        axis.annotate(label, (moment * 1e9, height * top), xytext=(-4 if late else 4, 0),
                      textcoords="offset points", ha="right" if late else "left", va="center", zorder=5,
                      bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.5})

    axis.set_xlim(-LEAD_NS, span)
    axis.set_ylim(-0.08 * top, 1.3 * top)
    levels.set_ylim(axis.get_ylim())
    axis.set_xlabel("time from the 50% point of vin (ns)")
    axis.grid(True, linewidth=0.3)

    # the legend fills by column, so this order puts the inputs in its first row and d0 to d4 in its second
    upper = vin + bits + rails
    entries = [line for pair in zip(upper, outputs) for line in pair]
    axis.legend(entries, [line.get_label() for line in entries], loc="upper center",
                bbox_to_anchor=(0.5, -0.14), ncol=5, fontsize="small", frameon=False,
                columnspacing=1.5)


def step(wave, output, title):
    """Write the PNG of both edges of the step and return the edges as settle measures them, and the axes."""
    rise, fall, hold_end = settle.input_edges(wave)
    rising, falling = settle.settling(wave)
    pyplot = load_pyplot()

    span = max(hold_end - rise, wave.time[-1] - fall) * 1e9
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(12, 5.6), sharey=True)
    step_panel(left, wave, rising, hold_end, span)
    step_panel(right, wave, falling, wave.time[-1], span)
    left.set_title(f"rising step, code 0 to {settle.FULL}")
    right.set_title(f"falling step, code {settle.FULL} to 0")
    left.set_ylabel("d0 to d4 and thermometer bits (V)")
    figure.suptitle(title)
    save(pyplot, figure, output, title)
    return (rising, falling), (left, right)


def command_dc(args):
    results = transfers(args.folder)
    title = args.title or f"dc ramp of tiq_adc after extraction, from {args.folder}"
    draw(results, args.output, title)
    worst = max(results.items(), key=lambda item: abs(item[1].worst_dnl()[1]))
    print(f"arum.plots: {args.output}, worst DNL {worst[1].worst_dnl()[1]:+.3f} LSB at "
          f"code {worst[1].worst_dnl()[0]}, {worst[0][0]} {worst[0][1]} C")
    return 0


def command_step(args):
    if not args.output.endswith(".png"):
        raise PlotError(f"{args.output}: the plot is written as PNG, so the name must end in .png")
    wave = settle.read_wave(args.wave)
    (rising, falling), _ = step(wave, args.output, step_title(args.wave))
    print(f"arum.plots: {args.output}, settled {rising.settle * 1e9:.3f} ns after the rising edge "
          f"(d{rising.last_bit}) and {falling.settle * 1e9:.3f} ns after the falling edge (d{falling.last_bit})")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arum.post.plots",
                                     description="Plots of sign-off runs.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True
    dc = commands.add_parser("dc", help="DNL and INL of every code at the nine corner points")
    dc.add_argument("folder", help="the dc bench's run folders, such as build/signoff/tiq_sky130/spec/dc")
    dc.add_argument("output", help="PNG to write")
    dc.add_argument("--title")
    dc.set_defaults(handler=command_dc)
    step_command = commands.add_parser("step", help="both edges of the full-scale step with their settling times")
    step_command.add_argument("wave", help=f"the step bench's {settle.WAVE_FILE}")
    step_command.add_argument("output", help="PNG to write")
    step_command.set_defaults(handler=command_step)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return args.handler(args)
    except ArumError as error:
        print(f"arum.plots {args.command}: {error}", file=sys.stderr)
        return error.code


if __name__ == "__main__":
    sys.exit(main())


def cells(rows, inl, output, title):
    """Gate area of every cell above, its threshold error at every point below."""
    pyplot = load_pyplot()

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 6.5), sharex=True)
    numbers = [row.cell.cell for row in rows]
    areas = [row.cell.gate_area_um2 for row in rows]
    upper.bar(numbers, areas, color="grey")
    upper.set_ylabel("gate area (um2)")
    upper.set_title(title)
    upper.grid(True, linewidth=0.3)
    for point, values in inl.items():
        lower.plot(numbers, values, STYLES.get(point.temp, "-"), color=COLOURS.get(point.process, "black"),
                   marker=".", label=point.name)
    lower.axhline(0.85, color="black", linewidth=0.8)
    lower.axhline(-0.85, color="black", linewidth=0.8)
    lower.set_xlabel("cell")
    lower.set_ylabel("threshold error (LSB)")
    lower.grid(True, linewidth=0.3)
    lower.legend(ncol=3, fontsize="small")
    save(pyplot, figure, output, title)
    return areas
