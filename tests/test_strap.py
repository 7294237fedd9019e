import os
import re

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from arum.kits import pdk_root
from arum.layout.geometry import UNIT_UM, microns
from arum.layout.mag import read_layers
from arum.layout.row import STRAP_PIN
from layout_case import BUILD, ROOT, extraction

# typical sheet resistances of met4 and met5 in ohm per square, as the kit's ngspice models give them
SHEETS = os.path.join("sky130A", "libs.tech", "ngspice", "r+c", "res_typical__cap_typical.spice")

PORTS = ["vin"] + [f"t{k}" for k in range(1, 32)] + ["vddq", "vss"]

# the netlist has no node at the far pin, so the node coordinates are read from flat.res.ext in
# signoff's extraction folder
RC_FOLDER = os.path.join(ROOT, "build", "signoff", "layout_flavours.extract.tiq_core", "cells", "tiq_core", "rc")


def sheet(name):
    path = os.path.join(pdk_root(), SHEETS)
    with open(path) as handle:
        match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", handle.read())
    assert match, f"{path} gives no {name}"
    return float(match.group(1))


def drawn_straps():
    rects = read_layers(os.path.join(BUILD, "mag", "tiq_core.mag"))["metal5"]
    middle = (min(r.y1 for r in rects) + max(r.y2 for r in rects)) / 2
    low = [r for r in rects if r.y2 < middle]
    high = [r for r in rects if r.y1 > middle]
    straps = {}
    for net, group in (("vss", low), ("vddq", high)):
        straps[net] = (min(r.x1 for r in group), min(r.y1 for r in group),
                       max(r.x2 for r in group), max(r.y2 for r in group))
    return straps


class Network:
    def __init__(self, resistors):
        self.index = {}
        for a, b, _ in resistors:
            self.index.setdefault(a, len(self.index))
            self.index.setdefault(b, len(self.index))
        rows, columns, values = [], [], []
        for a, b, ohms in resistors:
            i, j = self.index[a], self.index[b]
            g = 1.0 / max(ohms, 1e-9)
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [g, g, -g, -g]
        size = len(self.index)
        self.matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
        self.ground = None

    def resistance(self, ground, node):
        """Effective resistance between two nodes."""
        if ground != self.ground:
            keep = [k for k in range(len(self.index)) if k != self.index[ground]]
            self.position = {k: i for i, k in enumerate(keep)}
            self.solver = splu(self.matrix[keep][:, keep].tocsc())
            self.ground = ground
        if node == ground:
            return 0.0
        current = np.zeros(len(self.index) - 1)
        current[self.position[self.index[node]]] = 1.0
        return float(self.solver.solve(current)[self.position[self.index[node]]])


def read_rc_folder():
    ports, nodes, resistors = {}, {}, []
    with open(os.path.join(RC_FOLDER, "flat.ext")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "port":
                ports[int(words[2])] = (words[1].strip('"'), int(words[3]) * UNIT_UM, int(words[4]) * UNIT_UM)
    with open(os.path.join(RC_FOLDER, "flat.res.ext")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "rnode":
                nodes[words[1].strip('"')] = (int(words[4]) * UNIT_UM, int(words[5]) * UNIT_UM)
            elif words and words[0] == "resist":
                resistors.append((words[1].strip('"'), words[2].strip('"'), float(words[3])))
    return ports, nodes, resistors


def read_netlist(path, net):
    resistors = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].upper().startswith("R") and len(words) >= 4:
                a, b = words[1], words[2]
                if all(n == net or n.startswith(net + "__") for n in (a, b)):
                    resistors.append((a, b, float(words[3])))
    return resistors


def on_net(name, net_name):
    return name == net_name or name.startswith(net_name + ".")


def test_strap_resistance_matches_the_drawn_strap():
    netlist = extraction()
    ports, nodes, resistors = read_rc_folder()
    straps = drawn_straps()
    rho4, rho5 = sheet("rm4"), sheet("rm5")
    parallel = rho4 * rho5 / (rho4 + rho5)

    for net in ("vss", "vddq"):
        x1, y1, x2, y2 = straps[net]
        width = microns(y2 - y1)
        assert width >= 5.0
        length = microns(x2 - x1 - STRAP_PIN)
        by_hand = length / width * parallel
        x1, y1, x2, y2 = (microns(v) for v in straps[net])

        name, port_x, port_y = ports[PORTS.index(net) + 1]
        pins = (x1 + STRAP_PIN * UNIT_UM / 2, x2 - STRAP_PIN * UNIT_UM / 2)
        assert min(abs(port_x - p) for p in pins) < 0.05, f"{net} port at {port_x} um is on no end pin"
        assert y1 < port_y < y2
        far_pin = pins[0] if abs(port_x - pins[1]) < abs(port_x - pins[0]) else pins[1]

        centre = (y1 + y2) / 2
        strap_nodes = [n for n, (x, y) in nodes.items() if on_net(n, name) and abs(y - centre) < 0.01]
        far = max(strap_nodes, key=lambda n: abs(nodes[n][0] - port_x))
        assert abs(nodes[far][0] - far_pin) < 6.0, f"{net}: the network ends {nodes[far][0]} um from the pin"

        network = Network([r for r in resistors if on_net(r[0], name) and on_net(r[1], name)])
        extracted = network.resistance(name, far)
        assert 0.8 < extracted / by_hand < 1.25, (net, extracted, by_hand)

        # the netlist that the benches simulate carries the same strap
        spice = Network(read_netlist(netlist, net))
        shared = [n for n in strap_nodes if f"{net}__{n.replace('.', '')}" in spice.index]
        assert len(shared) >= 3, f"{net}: too few strap nodes in {netlist}"
        for node in shared:
            expected = network.resistance(name, node)
            found = spice.resistance(net, f"{net}__{node.replace('.', '')}")
            assert abs(found - expected) <= 0.1 * expected + 0.005, (net, node, found, expected)
