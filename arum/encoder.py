from dataclasses import dataclass

LIBRARY = "sky130_fd_sc_hd"

PORTS = {
    "inv_2": ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "inv_4": ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "nand2_2": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "nand2b_1": ("A_N", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "nand2b_2": ("A_N", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "nand3_1": ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "nand4_1": ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "nor2_1": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "xor2_1": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
    "xor3_1": ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"),
}

LOGIC = {
    "inv_2": lambda n: not n["A"],
    "inv_4": lambda n: not n["A"],
    "nand2_2": lambda n: not (n["A"] and n["B"]),
    "nand2b_1": lambda n: not ((not n["A_N"]) and n["B"]),
    "nand2b_2": lambda n: not ((not n["A_N"]) and n["B"]),
    "nand3_1": lambda n: not (n["A"] and n["B"] and n["C"]),
    "nand4_1": lambda n: not (n["A"] and n["B"] and n["C"] and n["D"]),
    "nor2_1": lambda n: not (n["A"] or n["B"]),
    "xor2_1": lambda n: n["A"] != n["B"],
    "xor3_1": lambda n: (n["A"] != n["B"]) != n["C"],
}

SUPPLY = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


@dataclass(frozen=True)
class Gate:
    name: str
    cell: str
    pins: tuple

    @property
    def kit_cell(self):
        return f"{LIBRARY}__{self.cell}"

    def net(self, pin):
        return dict(self.pins)[pin]

    def nodes(self):
        named = dict(self.pins)
        return [named.get(pin, SUPPLY.get(pin)) for pin in PORTS[self.cell]]


def gate(name, cell, **pins):
    return Gate(name, cell, tuple(pins.items()))


def terms(bits):
    """AND-NOT pairs (high, low) of each Gray bit below the top one: t_high and not t_low."""
    count = 2 ** bits - 1
    groups = []
    for level in range(bits - 1):
        first, step = 2 ** level, 2 ** (level + 2)
        groups.append([(k, k + 2 ** (level + 1)) for k in range(first, count + 1, step)])
    return groups


def gates(bits=5):
    if bits != 5:
        raise ValueError("the encoder is drawn for 5 bits only")
    result = []

    # one nand2b a term, so every thermometer bit reaches exactly one gate input
    groups = terms(bits)
    for level, pairs in enumerate(groups):
        for index, (high, low) in enumerate(pairs, start=1):
            net = f"x{level}_{index}" if len(pairs) > 1 else f"x{level}"
            # the single g3 term fans out to four xor inputs across the row
            cell = "nand2b_1" if len(pairs) > 1 else "nand2b_2"
            result.append(gate(f"term{level}_{index}", cell, A_N=f"t{low}", B=f"t{high}", Y=net))
    result.append(gate("inv4", "inv_4", A=f"t{2 ** (bits - 1)}", Y="n4"))

    # gray bits; the end terms of g0 (t1 and t31) enter its last gate directly
    result += [
        gate("gray2", "nand2_2", A="x2_1", B="x2_2", Y="g2"),
        gate("gray1", "nand4_1", A="x1_2", B="x1_3", C="x1_4", D="x1_1", Y="g1"),
        gate("low0", "nand3_1", A="x0_2", B="x0_3", C="x0_4", Y="a0"),
        gate("high0", "nand3_1", A="x0_5", B="x0_6", C="x0_7", Y="b0"),
        gate("inner0", "nor2_1", A="a0", B="b0", Y="y0"),
        gate("gray0", "nand3_1", A="y0", B="x0_8", C="x0_1", Y="g0"),
    ]

    # binary; the latest gray bit takes the fastest pin
    result += [
        gate("out4", "inv_2", A="n4", Y="d4"),
        gate("out3", "xor2_1", A="x3", B="n4", X="d3"),
        gate("par3", "xor2_1", A="x3", B="n4", X="q3"),
        gate("out2", "xor3_1", A="n4", B="x3", C="g2", X="d2"),
        gate("out1", "xor3_1", A="q3", B="g2", C="g1", X="d1"),
        gate("out0", "xor3_1", A="d2", B="g1", C="g0", X="d0"),
    ]
    return result


# net of each gray bit, and whether it is held inverted
GRAY = {0: ("g0", False), 1: ("g1", False), 2: ("g2", False), 3: ("x3", True), 4: ("n4", True)}


def output_pin(item):
    return "X" if "X" in PORTS[item.cell] else "Y"


def evaluate(thermometer, gate_list=None):
    """Logic value of every net of the gate list for a thermometer word {k: 0 or 1}."""
    nets = {f"t{k}": bool(v) for k, v in thermometer.items()}
    pending = list(gates() if gate_list is None else gate_list)
    while pending:
        waiting = []
        for item in pending:
            inputs = {pin: net for pin, net in item.pins if pin != output_pin(item)}
            if all(net in nets for net in inputs.values()):
                nets[item.net(output_pin(item))] = LOGIC[item.cell]({pin: nets[net] for pin, net in inputs.items()})
            else:
                waiting.append(item)
        if len(waiting) == len(pending):
            raise ValueError("the gate list has a loop or an undriven input")
        pending = waiting
    return nets


def code(thermometer, gate_list=None):
    """Binary code that the gate list gives for a thermometer word {k: 0 or 1}, for tests and models."""
    nets = evaluate(thermometer, gate_list)
    return sum(int(nets[f"d{bit}"]) << bit for bit in range(5))


def gray(thermometer, gate_list=None):
    nets = evaluate(thermometer, gate_list)
    return [nets[net] != inverted for net, inverted in (GRAY[level] for level in range(5))]
