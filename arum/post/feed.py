import argparse
import os
import re
import sys
from dataclasses import dataclass

from ..errors import ArumError
from ..layout.column import RAIL

UNIT_UM = 0.005

# sheet resistance in ohm a square, from the extract section of Magic's sky130A tech file
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047, "metal5": 0.029}

# the hand figure and the extraction agree within this share, or within the absolute floor on a
# short path; one via4 cut (0.38 ohm) in the feed is over both
TOLERANCE = 0.15
FLOOR_OHM = 0.1

SUPPLIES = ("vss", "vddq")


class FeedError(ArumError):
    pass


@dataclass
class Column:
    name: str
    x1: int
    x2: int
    height: int


@dataclass
class Hand:
    net: str
    length_um: float
    strap_um: float
    ohms: float


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FeedError(f"{path}: cannot read the {what} ({error.strerror})") from None


def columns(core_mag):
    """Every placed column of the core, from its .mag (5 nm units, as magscale 1 2 writes)."""
    text = read(core_mag, "core layout")
    if "magscale 1 2" not in text:
        raise FeedError(f"{core_mag}: the core layout is not on the 5 nm grid")
    found = []
    pattern = re.compile(r"^use (\S+)\s+(\S+).*?\ntimestamp \S+\ntransform 1 0 (-?\d+) 0 1 (-?\d+)\n"
                         r"box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", re.MULTILINE | re.DOTALL)
    for match in pattern.finditer(text):
        x, _ = int(match.group(3)), int(match.group(4))
        x1, y1, x2, y2 = (int(match.group(k)) for k in range(5, 9))
        found.append(Column(match.group(2), x + x1, x + x2, y2 - y1))
    if not found:
        raise FeedError(f"{core_mag}: no placed column")
    return found


def pin(adc_mag, net):
    """The metal4 label rectangle of a supply pin of the block."""
    text = read(adc_mag, "block layout")
    hits = [line.split() for line in text.splitlines()
            if line.startswith("rlabel ") and line.split()[-1] == net]
    if len(hits) != 1:
        raise FeedError(f"{adc_mag}: {len(hits)} labels of {net}, one is needed")
    layer, *box = hits[0][1:6]
    if layer != "metal4":
        raise FeedError(f"{adc_mag}: the {net} pin is on {layer}, not on the metal4 strap")
    return tuple(int(v) for v in box)


def per_um(strap_um):
    """Conductance a micron of the met4 and met5 straps with the met1 to met3 rail beside them."""
    rail = RAIL * UNIT_UM
    return strap_um / SHEET["metal4"] + strap_um / SHEET["metal5"] + sum(
        rail / SHEET[layer] for layer in ("metal1", "metal2", "metal3"))


def hand(adc_mag, net, x_um):
    """Pin to a point of the strap at x_um along the row."""
    x1, y1, x2, y2 = pin(adc_mag, net)
    length = x_um - (x1 + x2) / 2 * UNIT_UM
    strap = (y2 - y1) * UNIT_UM
    if length <= 0 or strap <= 0:
        raise FeedError(f"{net}: the pin does not lie left of {x_um:.2f} um")
    return Hand(net, length, strap, length / per_um(strap))


def positions(res_ext):
    """Node coordinates of Magic's resistance extraction."""
    found = {}
    for number, line in enumerate(read(res_ext, "resistance extraction").splitlines(), 1):
        if not line.startswith("rnode "):
            continue
        fields = line.split()
        try:
            found[fields[1].strip('"')] = (int(fields[4]), int(fields[5]))
        except (IndexError, ValueError):
            raise FeedError(f"{res_ext}:{number}: cannot read {line.strip()!r}") from None
    if not found:
        raise FeedError(f"{res_ext}: no rnode line")
    return found


def resistors(spice, net):
    """Resistors between pieces of one net of an extracted netlist."""
    piece = re.compile(rf"^{re.escape(net)}(?:__\S+)?$")
    found = []
    for number, line in enumerate(read(spice, "extracted netlist").splitlines(), 1):
        if not line[:1] in ("R", "r"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise FeedError(f"{spice}:{number}: cannot read {line.strip()!r}")
        if piece.match(fields[1]) and piece.match(fields[2]):
            try:
                ohms = float(fields[3])
            except ValueError:
                raise FeedError(f"{spice}:{number}: {fields[3]!r} is not a resistance") from None
            if not ohms > 0:
                raise FeedError(f"{spice}:{number}: {ohms} ohm")
            found.append((fields[1], fields[2], ohms))
    if not found:
        raise FeedError(f"{spice}: no resistor of net {net}")
    return found


def node_place(node, net, places):
    """Coordinates of a piece such as vss__label8xn1021 (rnode label8x.n1021); the net itself is its port."""
    if node == net:
        return None
    match = re.match(rf"^{re.escape(net)}__(label\d+x)([tn]\d+)$", node)
    if not match:
        raise FeedError(f"{node}: not a piece name that the extraction writes")
    name = f"{match.group(1)}.{match.group(2)}"
    if name not in places:
        raise FeedError(f"{node}: no rnode {name} in the resistance extraction")
    return places[name]


def effective(network, source, targets):
    """Effective resistance from source to each target node of a resistor network."""
    import numpy
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import splu

    nodes = sorted({n for a, b, _ in network for n in (a, b)})
    if source not in nodes:
        raise FeedError(f"{source}: not a node of the network")
    index = {n: k for k, n in enumerate(nodes)}
    rows, cols, values = [], [], []
    for a, b, ohms in network:
        g = 1.0 / ohms
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    size = len(nodes)
    matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsc()
    keep = [k for k in range(size) if k != index[source]]
    reduced = matrix[keep][:, keep].tocsc()
    try:
        factors = splu(reduced)
    except RuntimeError:
        raise FeedError(f"the network of {source} is not connected") from None
    position = {k: p for p, k in enumerate(keep)}
    result = {}
    for target in targets:
        current = numpy.zeros(len(keep))
        current[position[index[target]]] = 1.0
        result[target] = float(factors.solve(current)[position[index[target]]])
    return result


def extracted(spice, res_ext, core_mag, adc_mag, net, reach=4):
    """The strap piece over the last columns that is nearest the pin in resistance, and its distance from it.

    Magic keeps a node only where branches meet, so the last column alone may hold no strap node: on the
    block sized at 8c0a31c the vss strap has none over its last two columns (cells 24 and 16, 9.9 um). The
    device terminals (t nodes) sit behind their contacts and are left out.
    """
    network = resistors(spice, net)
    places = positions(res_ext)
    placed = sorted(columns(core_mag), key=lambda column: column.x2)
    reach = min(reach, len(placed))
    start = placed[-reach].x1
    _, y1, _, y2 = pin(adc_mag, net)
    inside = []
    for node in sorted({n for a, b, _ in network for n in (a, b)}):
        place = node_place(node, net, places)
        if place and re.search(r"n\d+$", node) and place[0] >= start and y1 <= place[1] <= y2:
            inside.append(node)
    if not inside:
        raise FeedError(f"{net}: no extracted strap piece over the last {reach} columns")
    figures = effective(network, net, inside)
    node = min(figures, key=figures.get)
    return node, places_um(node_place(node, net, places))[0], figures[node]


def places_um(place):
    return place[0] * UNIT_UM, place[1] * UNIT_UM


def agrees(hand_ohms, extracted_ohms):
    return abs(extracted_ohms - hand_ohms) <= max(TOLERANCE * hand_ohms, FLOOR_OHM)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arum.post.feed",
                                     description="supply feed of the block by hand and from its RC extraction")
    parser.add_argument("--spice", required=True, help="RC extraction of tiq_adc")
    parser.add_argument("--res-ext", required=True, help="Magic's .res.ext of the same extraction")
    parser.add_argument("--mag", required=True, help="folder with tiq_core.mag and tiq_adc.mag")
    options = parser.parse_args(argv)
    core_mag = os.path.join(options.mag, "tiq_core.mag")
    adc_mag = os.path.join(options.mag, "tiq_adc.mag")
    status = 0
    try:
        print("| pin | length (um) | strap (um) | by hand (ohm) | extracted (ohm) | piece |")
        print("|---|---|---|---|---|---|")
        for net in SUPPLIES:
            node, x_um, ohms = extracted(options.spice, options.res_ext, core_mag, adc_mag, net)
            estimate = hand(adc_mag, net, x_um)
            print(f"| {net} | {estimate.length_um:.2f} | {estimate.strap_um:.2f} | {estimate.ohms:.3f} | "
                  f"{ohms:.3f} | {node} |")
            if not agrees(estimate.ohms, ohms):
                print(f"{net}: the extraction is {ohms:.3f} ohm against {estimate.ohms:.3f} ohm by hand, "
                      f"over {TOLERANCE:.0%} or {FLOOR_OHM} ohm")
                status = 1
    except FeedError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
