import argparse
import os
import sys

from . import measure
from .errors import ArumError

POINTS = [(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 27, 125)]
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
STYLES = {-40: ":", 27: "-", 125: "--"}


class PlotError(ArumError):
    """A run folder without the sweeps or tools the plot needs, which is bad input."""

    def __init__(self, message):
        super().__init__(message, code=2)


def sweep_path(folder, process, temp):
    path = os.path.join(folder, f"{process}_temp_{temp}", measure.SWEEP_FILE)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no sweep for {process}, {temp} C; run signoff on the dc bench first")
    return path


def transfers(folder):
    return {(process, temp): measure.transfer(measure.read_sweep(sweep_path(folder, process, temp)))
            for process, temp in POINTS}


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


def command_dc(args):
    results = transfers(args.folder)
    title = args.title or f"dc ramp of tiq_adc after extraction, from {args.folder}"
    draw(results, args.output, title)
    worst = max(results.items(), key=lambda item: abs(item[1].worst_dnl()[1]))
    print(f"arum.plots: {args.output}, worst DNL {worst[1].worst_dnl()[1]:+.3f} LSB at "
          f"code {worst[1].worst_dnl()[0]}, {worst[0][0]} {worst[0][1]} C")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arum.plots",
                                     description="Plots of sign-off sweeps.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True
    dc = commands.add_parser("dc", help="DNL and INL of every code at the nine corner points")
    dc.add_argument("folder", help="the dc bench's run folders, such as build/signoff/tiq_sky130/spec/dc")
    dc.add_argument("output", help="PNG to write")
    dc.add_argument("--title")
    dc.set_defaults(handler=command_dc)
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
