import argparse
import os
import re
import shlex
import sys

from . import bins, kits
from .errors import ArumError, CheckError, ToolError, UsageError
from .sizes import Point, SizesError

# 1 is kept for a check that ran and failed, which the commands return themselves
EXIT_INPUT = 2
EXIT_RUN = 3

# argparse takes a value such as -0.2:2.5 for an option, so these are joined to their option first
RANGE_OPTIONS = ("--range", "--fixed-range")
NEGATIVE_VALUE = re.compile(r"^-[0-9.]")


def kit_argument(parser):
    parser.add_argument("--kit", required=True, metavar="KIT",
                        help="process kit: " + " or ".join(kits.names()))


def default_sizes(kit):
    return os.path.join("designs", kit.folder, "sizes.csv")


def default_build(kit, *parts):
    return os.path.join("build", kit.folder, *parts)


def parse_range(text):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise UsageError(f"--range {text!r} must be LOW:HIGH in volts, such as 0.55:1.15") from None
    return low, high


def join_values(argv):
    joined = []
    for word in argv:
        if joined and joined[-1] in RANGE_OPTIONS and NEGATIVE_VALUE.match(word):
            joined[-1] = f"{joined[-1]}={word}"
        else:
            joined.append(word)
    return joined


def parse_command(text):
    """The options of an arum command line, or None when it is not one."""
    import contextlib
    import io

    try:
        words = shlex.split(text)
    except ValueError:
        return None
    if words[:1] != ["arum"]:
        return None
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            return build_parser().parse_args(join_values(words[1:]))
    except SystemExit:
        return None


def same_run(recorded, current):
    """Whether two arum command lines compute the same result; --jobs and --work change only the speed."""
    found = [parse_command(text) for text in (recorded, current)]
    if None in found:
        return False
    first, second = ({key: value for key, value in vars(args).items()
                      if key not in ("jobs", "work", "handler", "command_line")} for args in found)
    return first == second


def parse_points(text, kit):
    """Points from 'tt:27,ss:125', each a process section of the kit and a temperature."""
    points = []
    for item in text.split(","):
        try:
            process, temp = item.split(":")
            temp = float(temp)
        except ValueError:
            raise UsageError(f"--points {text!r}: each point must be PROCESS:TEMP, such as tt:27") from None
        if process not in kit.sections:
            raise UsageError(f"--points: kit {kit.name} has no process {process!r}; it has "
                             + ", ".join(kit.sections))
        if not -55 <= temp <= 150:
            raise UsageError(f"--points: {temp:g} C is outside -55 to 150 C")
        points.append(Point(process, temp))
    if len({(p.process, p.temp) for p in points}) != len(points):
        raise UsageError(f"--points {text!r}: a point is repeated")
    if not any(p.process == "tt" and p.temp == 27 for p in points):
        raise UsageError(f"--points {text!r}: tt:27 must be among them, because the window is placed there")
    return tuple(points)


def parse_family(text, kit):
    """A family from NFET:LN:PFET:LP, each device of this kit and each L in its bin."""
    from .sizing.scan import Family

    parts = text.split(":")
    if len(parts) != 4:
        raise UsageError(f"--family {text!r} must be NFET:LN:PFET:LP, such as nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35")
    try:
        ln, lp = float(parts[1]), float(parts[3])
    except ValueError:
        raise UsageError(f"--family {text!r}: LN and LP must be lengths in um") from None
    nfet, pfet = kit_device(kit, parts[0], text), kit_device(kit, parts[2], text)
    if nfet.polarity != "n" or pfet.polarity != "p":
        raise UsageError(f"--family {text!r}: the first device must be an nfet and the second a pfet")
    for flavour, length in ((nfet, ln), (pfet, lp)):
        broken = dict(bins.bounds(kit, flavour, kit.w_min, length, 1))
        if "L" in broken or "L grid" in broken:
            raise UsageError(f"--family {text!r}: L = {length:g} um of {flavour.short} is outside "
                             f"{broken.get('L', 'the kit grid')}")
        bins.check(kit, flavour.name, kit.w_min, length, 1)
    return Family(nfet.name, ln, pfet.name, lp)


def kit_device(kit, name, text):
    try:
        return kit.flavour(name)
    except kits.KitError:
        for other in kits.names():
            if other == kit.name:
                continue
            try:
                kits.get(other).flavour(name)
            except kits.KitError:
                continue
            raise UsageError(f"--family {text!r}: {name} is a device of kit {other}, not of {kit.name}") from None
        raise


def command_seed(args):
    kit = kits.get(args.kit)
    vdd = kit.vdd if args.vdd is None else args.vdd
    span = kit.range_v if args.range is None else parse_range(args.range)
    from . import seed
    output = args.output or default_sizes(kit)
    return seed.run(kit, bits=args.bits, vdd=vdd, span=span, output=output,
                    work=args.work, jobs=args.jobs, command=args.command_line, replace_sized=args.replace)


def command_netlist(args):
    from . import netlist, sizes
    kit = kits.get(args.kit)
    source = args.sizes or default_sizes(kit)
    cells = sizes.read(source, kit)
    folder = args.output or default_build(kit, "netlist")
    written = netlist.write_all(kit, cells, folder, source)
    print(f"arum netlist: {len(written)} netlists from {source} in {folder}")
    return 0


def command_layout(args):
    from . import layout
    kit = kits.get(args.kit)
    if not kit.layout:
        raise UsageError(f"kit {kit.name} has no layout generator in this release; only sky130 is drawn")
    source = args.sizes or default_sizes(kit)
    return layout.run(kit, source, args.output or default_build(kit), cells=args.cell, core=not args.cells_only)


def command_verify(args):
    from . import verify
    kit = kits.get(args.kit)
    return verify.run(kit, args.sizes or default_sizes(kit), args.work)


def command_size(args):
    from .sizing import size
    kit = kits.get(args.kit)
    span = None
    if args.fixed_range not in (None, True):
        if args.range is not None:
            raise UsageError("give the range once, as --fixed-range LOW:HIGH or as --range LOW:HIGH --fixed-range")
        span = parse_range(args.fixed_range)
    elif args.range is not None:
        span = parse_range(args.range)
    points = parse_points(args.points, kit) if args.points else None
    if args.sizes and not args.cell:
        raise UsageError(f"--sizes {args.sizes}: the file is read only by --cell, which sizes some of its cells "
                         "again; give --cell K or leave out --sizes")
    if args.width_only:
        if args.cell:
            raise UsageError("--width-only sizes the whole reference design from pass 0 on, so it takes no --cell")
        if args.family:
            raise UsageError("--width-only holds the plain devices at their least length, so it takes no --family")
        args.family = size.width_only_family(kit)
    options = size.Options(kit=kit, family=args.family, span=span, fixed=args.fixed_range is not None,
                           points=points, mc=args.mc, seed=args.seed, jobs=args.jobs, work=args.work,
                           report=args.report, length_step=args.length_step, command=args.command_line,
                           last_pass=args.pass_number, trials=args.trials, output=args.output,
                           copies=args.copies, width_only=args.width_only)
    if args.cell:
        if args.family or span or args.points or args.pass_number != 2:
            raise UsageError("--cell sizes cells again against the others of the sizes file, which fixes the "
                             "family, the window and the points; give none of --family, --range, --fixed-range, "
                             "--points or --pass with it")
        numbers = parse_cells(args.cell)
        return size.resize(options, args.sizes or default_sizes(kit), numbers)

    # the family is read after the other options are checked, so that their errors come first
    size.check(options)
    if options.family:
        options.family = parse_family(options.family, kit)
    return size.run(options)


def parse_cells(text):
    try:
        numbers = [int(item) for item in text.split(",")]
    except ValueError:
        raise UsageError(f"--cell {text!r}: give cell numbers separated by commas, such as 16 or 15,16") from None
    if len(set(numbers)) != len(numbers):
        raise UsageError(f"--cell {text!r}: a cell is repeated")
    return numbers


def build_parser():
    parser = argparse.ArgumentParser(
        prog="arum",
        description="Sizing, layout and sign-off of a TIQ flash quantizer.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True

    seed = commands.add_parser("seed", help="square-law seed sizes from extracted device parameters",
                               description="Extract Vt and k' from ngspice operating points, compute the "
                                           "strength ratio of every cell and bisect its width ratio "
                                           "until the simulated threshold meets the target.")
    kit_argument(seed)
    seed.add_argument("--bits", type=int, default=5, help="resolution, 2 to 8 (default 5)")
    seed.add_argument("--vdd", type=float, help="supply in volts (default: the kit's)")
    seed.add_argument("--range", help="LOW:HIGH, first and last threshold in volts")
    seed.add_argument("--output", help="sizes file to write (default designs/KIT/sizes.csv)")
    seed.add_argument("--work", default=os.path.join("runs", "seed"),
                      help="folder for the ngspice run folders (default runs/seed)")
    seed.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                      help="ngspice runs at once, one thread each")
    seed.add_argument("--replace", action="store_true",
                      help="replace a sizes file that arum size wrote (refused without this option)")
    seed.set_defaults(handler=command_seed)

    net = commands.add_parser("netlist", help="SPICE netlists of every cell, tiq_core, and on sky130 tiq_encoder and tiq_adc",
                              description="Render the SPICE netlists of the cells and the core (on sky130 also "
                                          "tiq_encoder and tiq_adc) from sizes.csv, one instance a finger.")
    kit_argument(net)
    net.add_argument("--sizes", help="sizes file (default designs/KIT/sizes.csv)")
    net.add_argument("--output", help="folder for the netlists (default build/KIT/netlist, KIT being sky130 "
                                       "or sg13g2); it is replaced whole once every netlist is written")
    net.set_defaults(handler=command_netlist)

    lay = commands.add_parser("layout", help="Magic layout of every cell, tiq_core, tiq_encoder and tiq_adc",
                              description="Render Magic Tcl from sizes.csv and run Magic in batch mode; "
                                          "GDS goes to build/sky130/gds.")
    kit_argument(lay)
    lay.add_argument("--sizes", help="sizes file (default designs/KIT/sizes.csv)")
    lay.add_argument("--output", help="folder for mag, gds and the Magic runs (default build/sky130)")
    lay.add_argument("--cell", type=int, action="append",
                     help="draw only this cell index (repeatable)")
    lay.add_argument("--cells-only", action="store_true", help="draw the cells but not tiq_core, tiq_encoder or tiq_adc")
    lay.set_defaults(handler=command_layout)

    sizer = commands.add_parser(
        "size", help="size the 31 cells: device family and window, then every cell over the 15 points",
        description="Pass 0 sweeps the width ratio of a shorted inverter for every nfet and pfet flavour pair "
                    "and length of the kit at the 15 process and temperature points (tt, ss, ff, sf and fs at -40, 27 "
                    "and 125 C), keeps the windows "
                    "whose worst INL and DNL meet 0.85 and 0.35 LSB, times both end cells at ss, 125 C, and "
                    "picks the window whose slower end cell is fastest with 0.53 V of range or more. It then "
                    "measures the mismatch coefficient of every cell position, splits the 3% yield budget "
                    "for the least gate area, and checks the column footprint against 2790 um2. Pass 1 sizes "
                    "cells 1 and 31 and pass 2 the cells between, each by a seeded Optuna study of --trials "
                    "trials over the total width at the family's two lengths, for the least gate area that meets "
                    "placement, corner tracking, mismatch, delay and footprint. It writes the sizes file, "
                    "doc/sizing_KIT.rst and its plots, and exits 1 when a cell has no feasible trial.")
    kit_argument(sizer)
    sizer.add_argument("--pass", dest="pass_number", type=int, default=2, metavar="N",
                       help="last pass to run: 0 stops after the family and window, 2 sizes every cell "
                            "(default 2)")
    sizer.add_argument("--trials", type=int, default=200, help="trials of each cell's study (default 200)")
    sizer.add_argument("--output", help="sizes file to write (default designs/KIT/sizes.csv, or the --sizes "
                                        "file with --cell); the report goes beside it")
    sizer.add_argument("--cell", metavar="K[,K...]",
                       help="size these inner cells again against the other cells of the sizes file")
    sizer.add_argument("--sizes", help="sizes file that --cell reads (default designs/KIT/sizes.csv)")
    sizer.add_argument("--width-only", action="store_true",
                       help="the classic TIQ reference: plain devices at their least length, widths only")
    sizer.add_argument("--family", metavar="NFET:LN:PFET:LP",
                       help="hold one family, such as nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35")
    sizer.add_argument("--range", metavar="LOW:HIGH",
                       help="windows must lie inside LOW:HIGH volts; with --fixed-range the window is LOW:HIGH")
    sizer.add_argument("--fixed-range", nargs="?", const=True, metavar="LOW:HIGH",
                       help="hold the window at LOW:HIGH (or at --range) instead of choosing it")
    sizer.add_argument("--points", metavar="P:T,...",
                       help="process and temperature points, such as tt:27,ss:125,ff:-40 (default: tt, ss, "
                            "ff, sf and fs at -40, 27 and 125 C); tt:27 and ss:125 must be among them")
    sizer.add_argument("--copies", type=int, default=200,
                       help="mismatch copies behind each sigma, at least 200 (default 200)")
    sizer.add_argument("--mc", type=int, default=40,
                       help="fixed-seed Monte Carlo runs of the whole sized block at the end, 0 for none (default 40)")
    sizer.add_argument("--seed", type=int, default=7, help="seed of the first mismatch run (default 7)")
    sizer.add_argument("--length-step", type=float, default=0.05,
                       help="step of the scanned lengths in um (default 0.05)")
    sizer.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                       help="ngspice runs at once, one thread each")
    sizer.add_argument("--work", default=os.path.join("runs", "size"),
                       help="folder for the ngspice run folders (default runs/size)")
    sizer.add_argument("--report", help="report to write (default sizing_KIT.rst beside --output, or "
                                        "doc/sizing_KIT.rst, which only the command on its first line "
                                        "replaces)")
    sizer.set_defaults(handler=command_size)

    check = commands.add_parser("verify", help="bisected thresholds at tt, 27 C against sizes.csv",
                                description="Bisect vin of every cell with .op runs until t crosses vdd/2 "
                                            "to 0.05 mV, and compare with vth_tt_v of sizes.csv. "
                                            "Every cell must agree within 0.5 mV.")
    kit_argument(check)
    check.add_argument("--sizes", help="sizes file (default designs/KIT/sizes.csv)")
    check.add_argument("--work", default=os.path.join("runs", "verify"),
                       help="folder for the ngspice run folders (default runs/verify)")
    check.set_defaults(handler=command_verify)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = build_parser()
    args = parser.parse_args(join_values(argv))
    args.command_line = "arum " + " ".join(shlex.quote(a) for a in argv)
    try:
        return args.handler(args) or 0
    except ToolError as error:
        print(f"arum {args.command}: {error}", file=sys.stderr)
        return EXIT_RUN
    except (kits.KitError, SizesError, UsageError) as error:
        print(f"arum {args.command}: {error}", file=sys.stderr)
        return EXIT_INPUT
    except CheckError as error:
        print(f"arum {args.command}: {error}", file=sys.stderr)
        return error.code
    except ArumError as error:
        print(f"arum {args.command}: {error}", file=sys.stderr)
        return EXIT_RUN


if __name__ == "__main__":
    sys.exit(main())
