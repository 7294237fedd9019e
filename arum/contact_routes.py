import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

from . import contacts, kits
from . import sizes as sizes_file
from .errors import ArumError
from .layout import gds, magic
from .templates import render

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

CONFIG = os.path.join("benches", "contact_routes.toml")
OUTPUT = os.path.join("doc", "contact_routes_sky130.rst")
WORK = os.path.join("build", "contact_routes")
RAILS = {"n": "vss", "p": "vddq"}
OUT = "t"

# an end column's terminal holds the whole diffusion beside its gate, a shared one half of it
SHARED_BELOW = 0.75
END_UM = 0.29

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class RouteError(ArumError):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise RouteError(f"{text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Network:
    path: str
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


def read_network(path):
    """Devices and resistors of one flat extracted cell."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RouteError(f"{path}: cannot read ({error.strerror})") from None
    found = Network(path)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        letter = words[0][0].upper()
        if letter == "X":
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 5:
                raise RouteError(f"{path}: cannot read the device line '{line[:80]}'")
            parameters = dict(w.split("=", 1) for w in words if "=" in w)
            found.devices.append(Device(words[0], plain[:4], plain[4], parameters))
        elif letter == "R":
            if len(words) < 4:
                raise RouteError(f"{path}: cannot read the resistor line '{line[:80]}'")
            found.resistors.append((words[1], words[2], value(words[3])))
        elif letter not in "C":
            raise RouteError(f"{path}: unexpected line '{line[:80]}'")
    if not found.devices or not found.resistors:
        raise RouteError(f"{path}: holds no devices or no resistors, so it is no RC extraction")
    return found


def net_of(node):
    return re.split(r"__|\.", node)[0]


def effective(network, group, port):
    """Resistance from the nodes of group, joined, to the nodes of port, joined, through the network alone."""
    merged = {node: "group" for node in group} | {node: "port" for node in port}

    def name(node):
        return merged.get(node, node)

    # the port's own piece of the network, since the other nets float
    links = {}
    for a, b, _ in network.resistors:
        links.setdefault(name(a), set()).add(name(b))
        links.setdefault(name(b), set()).add(name(a))
    reached, frontier = {"port"}, ["port"]
    while frontier:
        for other in links.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if "group" not in reached:
        raise RouteError(f"{network.path}: no resistor path joins {group[0]} to {port[0]}")

    nodes = sorted(reached)
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in network.resistors:
        if name(a) not in index:
            continue
        i, j = index[name(a)], index[name(b)]
        if i == j:
            continue
        conductance = 1 / max(ohms, 1e-6)
        matrix[i, i] += conductance
        matrix[j, j] += conductance
        matrix[i, j] -= conductance
        matrix[j, i] -= conductance
    keep = [k for k in range(len(nodes)) if k != index["port"]]
    source = np.zeros(len(keep))
    source[keep.index(index["group"])] = 1.0
    voltages = np.linalg.solve(matrix[np.ix_(keep, keep)], source)
    return float(voltages[keep.index(index["group"])])


def branch(network, group, other, port):
    """The group's own branch of the star that joins three groups of nodes, the third floating in each pair."""
    return (effective(network, group, other) + effective(network, group, port)
            - effective(network, other, port)) / 2


@dataclass(frozen=True)
class Terminal:
    node: str
    polarity: str
    role: str
    area_um2: float
    width_um: float


def terminals(network, kit):
    """Drain and source terminals of the second inverter, whose drains are on the port t."""
    found = []
    for device in network.devices:
        drain, _, source, _ = device.nodes
        if net_of(source) == OUT:
            drain, source = source, drain
            areas = (device.parameters.get("as"), device.parameters.get("ad"))
        else:
            areas = (device.parameters.get("ad"), device.parameters.get("as"))
        if net_of(drain) != OUT:
            continue
        try:
            polarity = kit.flavour(device.model).polarity
        except kits.KitError as error:
            raise RouteError(f"{network.path}: {error}") from None
        if net_of(source) != RAILS[polarity]:
            raise RouteError(f"{network.path}: {device.name} has its source on {net_of(source)}, "
                             f"not on {RAILS[polarity]}")
        if None in areas or "w" not in device.parameters:
            raise RouteError(f"{network.path}: {device.name} has no w, ad or as")
        width = value(device.parameters["w"])
        for node, role, area in ((drain, "drain", areas[0]), (source, "source", areas[1])):
            found.append(Terminal(node, polarity, role, value(area), width))
    if not found:
        raise RouteError(f"{network.path}: no device drives {OUT}")
    return found


def columns(network, kit):
    """{(polarity, role, 'end' or 'shared'): [ohms of each column]} of the second inverter."""
    found = {}
    by_kind = {}
    for terminal in terminals(network, kit):
        shared = terminal.area_um2 < SHARED_BELOW * terminal.width_um * END_UM
        by_kind.setdefault((terminal.polarity, terminal.role, shared), []).append(terminal)
    for (polarity, role, shared), items in sorted(by_kind.items()):
        port = OUT if role == "drain" else RAILS[polarity]
        nodes = [item.node for item in items]
        groups = []
        if shared:
            # the two terminals of a shared column are the pair nearest each other
            while nodes:
                first = nodes.pop(0)
                if not nodes:
                    raise RouteError(f"{network.path}: {first} is on a shared column without its second finger")
                partner = min(nodes, key=lambda other: effective(network, [other], [first]))
                nodes.remove(partner)
                groups.append([first, partner])
        else:
            groups = [[node] for node in nodes]
        key = (polarity, role, "shared" if shared else "end")
        if role == "source":
            found[key] = [effective(network, group, [port]) for group in groups]
        else:
            # drains are taken to the star point where both devices' drains and the port t meet, so
            # that the port's own strap is left out
            other = [item.node for (kind, part, _), items in by_kind.items() if kind != polarity and part == "drain"
                     for item in items]
            found[key] = [branch(network, group, other, [port]) for group in groups]
    return found


def signoff_extract(config, cell, root):
    executable = shutil.which("signoff")
    if executable is None:
        raise RouteError("signoff is not on PATH")
    result = subprocess.run([executable, "extract", config, cell], cwd=root, capture_output=True, text=True)
    path = os.path.join(root, "build", "extracted", f"{cell}.spice")
    if result.returncode != 0 or not os.path.isfile(path):
        raise RouteError(f"signoff extract {config} {cell} failed (exit {result.returncode}): "
                         f"{(result.stdout + result.stderr).strip()[-400:]}")
    return path


def mag_extract(kit, mag_dir, cell, work):
    folder = os.path.abspath(os.path.join(work, cell))
    output = os.path.join(folder, f"{cell}_flat.spice")
    script = render("magic/extract_mag.tcl.j2", mag_dir=os.path.abspath(mag_dir), cell_name=cell,
                    flat_name=f"{cell}_flat", output=output)
    magic.run(kit, script, folder, outputs=[output])
    return output


def device_cuts(gds_path, cell):
    """Licon cuts a column of the cell's nfet and pfet, as the GDS holds them."""
    structures = gds.read(gds_path)
    found = {}
    for name, layers in structures.items():
        match = re.match(r"sky130_fd_pr__([np])fet", name)
        if match:
            counts = gds.column_cuts(layers)
            if len(set(counts)) != 1:
                raise RouteError(f"{gds_path}: {name} has columns of {counts} cuts")
            found[match.group(1)] = counts[0]
    if set(found) != {"n", "p"}:
        raise RouteError(f"{gds_path}: {cell} does not hold one generated nfet and one pfet")
    return found


@dataclass
class Row:
    cell: int
    polarity: str
    role: str
    kind: str
    device: str
    cuts: int
    cuts_gds: int
    gds_ohms: float
    mag_ohms: float
    deck_ohms: float


def deck_ohms(kit, cell, polarity, kind):
    flavour, width, length, fingers = ((cell.nfet, cell.wn_um, cell.ln_um, cell.fingers_n) if polarity == "n"
                                       else (cell.pfet, cell.wp_um, cell.lp_um, cell.fingers_p))
    return contacts.column_ohms(kit, flavour, width / fingers, length, fingers, kind == "shared")


def rows_of(kit, cell, gds_network, mag_network, gds_cuts):
    routes = columns(gds_network, kit), columns(mag_network, kit)
    if set(routes[0]) != set(routes[1]):
        raise RouteError(f"{cell.name}: the two routes find different columns, "
                         f"{sorted(routes[0])} against {sorted(routes[1])}")
    found = []
    for key in sorted(routes[0], key=lambda k: ("np".index(k[0]), k[1] != "source", k[2])):
        polarity, role, kind = key
        flavour, width, length, fingers = ((cell.nfet, cell.wn_um, cell.ln_um, cell.fingers_n) if polarity == "n"
                                           else (cell.pfet, cell.wp_um, cell.lp_um, cell.fingers_p))
        device = f"{kit.flavour(flavour).short} {width / fingers:g}/{length:g} x{fingers}"
        found.append(Row(cell.cell, polarity, role, kind, device, contacts.cuts(kit, flavour, width / fingers),
                         gds_cuts[polarity], float(np.mean(routes[0][key])), float(np.mean(routes[1][key])),
                         deck_ohms(kit, cell, polarity, kind)))
    return found


def table(rows):
    headings = ("cell", "device (W/L um x nf)", "column", "cuts", "GDS route (ohm)", ".mag route (ohm)",
                "deck (ohm)", "GDS / .mag")
    body = [(str(row.cell), row.device, f"{'nfet' if row.polarity == 'n' else 'pfet'} {row.role}, {row.kind}",
             str(row.cuts), f"{row.gds_ohms:.1f}", f"{row.mag_ohms:.1f}", f"{row.deck_ohms:.1f}",
             f"{row.gds_ohms / row.mag_ohms:.2f}") for row in rows]
    widths = [max(len(text) for text in column) for column in zip(headings, *body)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(headings, widths)), rule]
    lines += [" ".join(text.ljust(w) for text, w in zip(line, widths)).rstrip() for line in body]
    return "\n".join(lines + [rule]) + "\n"


def spread(rows, what):
    ratios = [getattr(row, what) / row.mag_ohms for row in rows]
    return f"{min(ratios):.2f} to {max(ratios):.2f}" if ratios else "no figure"


def report(rows, command, config, sizes_path):
    apart = [row for row in rows if row.kind == "end" and row.cuts % 2 == 0]
    agree = [row for row in rows if row not in apart]
    text = [f".. generated by {command}; edit the generator, not this file", "",
            "Contact resistance by extraction route", "======================================", "",
            "Every source and drain column of a finger holds one column of licon cuts. The sizing and verify decks "
            "carry one resistor for each column, with the licon resistance over the cut count, the diffusion "
            "from the gate to the cut centres, the mcon cuts and the metal1 column. The table sets that value "
            "beside two Magic extractions of the same cell with the same resistance settings. The GDS route is "
            "``signoff extract``, which reads the cell's GDS back into Magic, as the sign-off sees it. The "
            "``.mag`` route extracts the cell's own Magic view with the generator's devices, flattened.", "",
            "Each figure is the resistance from the column's device terminals, joined, to the port of its net "
            "through the extracted network of the second inverter. A source is taken to ``vss`` or ``vddq``. A "
            "drain is taken to the star point where the drains of both devices and the port ``t`` meet, so that "
            "the strap to ``t`` is left out. A shared column lies between two fingers, and where a device has "
            "several columns of one kind the mean is given.", "",
            table(rows),
            f"At a column with an odd number of cuts or between two fingers, the GDS route gives "
            f"{spread(agree, 'gds_ohms')} times the ``.mag`` route. At an end column with an even number of "
            f"cuts it gives {spread(apart, 'gds_ohms')} times. The deck gives {spread(rows, 'deck_ohms')} times "
            "the ``.mag`` route.", "",
            "Run", "---", "",
            f"The cells are those of ``{config}``, built by ``make all`` from ``{sizes_path}``. The cut count of "
            "the rule matches the GDS in every column listed.", ""]
    return "\n".join(text)


def run(kit, config, sizes_path, root, work, out):
    try:
        with open(os.path.join(root, config), "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RouteError(f"{config}: cannot read ({error})") from None
    names = [item["name"] for item in settings.get("cell", [])]
    layout = settings.get("library", {}).get("layout", "")
    if not names or not layout:
        raise RouteError(f"{config}: lists no cells or no layout")
    by_name = {cell.name: cell for cell in sizes_file.read(os.path.join(root, sizes_path), kit)}
    mag_dir = os.path.join(root, os.path.dirname(os.path.dirname(layout)), "mag")
    rows = []
    for name in names:
        if name not in by_name:
            raise RouteError(f"{config}: {name} is not a cell of {sizes_path}")
        cell = by_name[name]
        gds_path = os.path.join(root, layout.format(cell=name))
        cuts = device_cuts(gds_path, name)
        gds_network = read_network(signoff_extract(config, name, root))
        mag_network = read_network(mag_extract(kit, mag_dir, name, os.path.join(root, work)))
        found = rows_of(kit, cell, gds_network, mag_network, cuts)
        for row in found:
            if row.cuts != row.cuts_gds:
                raise RouteError(f"{name}: the rule gives {row.cuts} cuts a {row.polarity}fet column, "
                                 f"the GDS holds {row.cuts_gds}")
        rows += found
        print(f"{name}: " + ", ".join(f"{r.polarity} {r.role} {r.kind} {r.gds_ohms:.1f}/{r.mag_ohms:.1f}/"
                                      f"{r.deck_ohms:.1f}" for r in found), file=out, flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arum.contact_routes",
                                     description="Contact resistance of every column by both extraction routes.")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration that lists the cells")
    parser.add_argument("--sizes", default=os.path.join("designs", "sky130", "sizes.csv"))
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    command = "python3 -m arum.contact_routes" + "".join(
        f" --{name} {getattr(args, name)}" for name, default in (("config", CONFIG), ("output", OUTPUT))
        if getattr(args, name) != default) + f" --sizes {args.sizes} (make contact-routes)"
    root = os.getcwd()
    kit = kits.get("sky130")
    try:
        rows = run(kit, args.config, args.sizes, root, args.work, sys.stdout)
    except ArumError as error:
        print(f"arum.contact_routes: {error}", file=sys.stderr)
        return 3 if isinstance(error, (RouteError, magic.MagicError)) else error.code
    text = report(rows, command, args.config, args.sizes)
    try:
        with open(args.output, "w") as handle:
            handle.write(text)
    except OSError as error:
        print(f"arum.contact_routes: {args.output}: cannot write ({error.strerror})", file=sys.stderr)
        return 2
    print(f"arum.contact_routes: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
