from dataclasses import dataclass

LIBRARY = "sky130_fd_sc_hd"

PORTS = {
    "and2b_1": ("A_N", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
    "nor4_1": ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "nand2_1": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "or4_1": ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"),
    "or2_1": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
    "buf_2": ("A", "VGND", "VNB", "VPB", "VPWR", "X"),
    "xor2_1": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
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


def or_tree(level, inputs, output):
    if len(inputs) == 1:
        return [], inputs[0]
    if len(inputs) == 2:
        return [gate(f"or{level}", "or2_1", A=inputs[0], B=inputs[1], X=output)], output
    if len(inputs) == 4:
        return [gate(f"or{level}", "or4_1", A=inputs[0], B=inputs[1], C=inputs[2], D=inputs[3],
                     X=output)], output
    if len(inputs) == 8:
        low, high = f"q{level}_1", f"q{level}_2"
        return [gate(f"nor{level}_1", "nor4_1", A=inputs[0], B=inputs[1], C=inputs[2], D=inputs[3], Y=low),
                gate(f"nor{level}_2", "nor4_1", A=inputs[4], B=inputs[5], C=inputs[6], D=inputs[7], Y=high),
                gate(f"nand{level}", "nand2_1", A=low, B=high, Y=output)], output
    raise ValueError(f"no OR tree for {len(inputs)} terms")


def gates(bits=5):
    if bits != 5:
        raise ValueError("the encoder is drawn for 5 bits only")
    top = 2 ** (bits - 1)
    result = []

    # and-not terms and their or trees
    raw = {}
    for level, pairs in enumerate(terms(bits)):
        outputs = []
        for index, (high, low) in enumerate(pairs, start=1):
            net = f"p{level}_{index}" if len(pairs) > 1 else f"r{level}"
            result.append(gate(f"and{level}_{index}", "and2b_1", A_N=f"t{low}", B=f"t{high}", X=net))
            outputs.append(net)
        tree, raw[level] = or_tree(level, outputs, f"r{level}")
        result += tree
    raw[bits - 1] = f"t{top}"

    # every gray bit regenerated once
    gray = {level: f"g{level}" for level in range(bits - 1)}
    gray[bits - 1] = f"d{bits - 1}"
    for level in range(bits):
        result.append(gate(f"buf{level}", "buf_2", A=raw[level], X=gray[level]))

    # binary, with d1 from a balanced pair so that t24 passes three xor2
    result += [
        gate("xor34", "xor2_1", A=gray[3], B=gray[4], X="d3"),
        gate("xor2", "xor2_1", A=gray[2], B="d3", X="d2"),
        gate("xor12", "xor2_1", A=gray[1], B=gray[2], X="n12"),
        gate("xor1", "xor2_1", A="n12", B="d3", X="d1"),
        gate("xor0", "xor2_1", A=gray[0], B="d1", X="d0"),
    ]
    return result


def code(thermometer):
    """Binary code that the gate list gives for a thermometer word {k: 0 or 1}, for tests and models."""
    nets = {f"t{k}": bool(v) for k, v in thermometer.items()}
    logic = {
        "and2b_1": lambda n: (not n["A_N"]) and n["B"],
        "nor4_1": lambda n: not (n["A"] or n["B"] or n["C"] or n["D"]),
        "nand2_1": lambda n: not (n["A"] and n["B"]),
        "or4_1": lambda n: n["A"] or n["B"] or n["C"] or n["D"],
        "or2_1": lambda n: n["A"] or n["B"],
        "buf_2": lambda n: n["A"],
        "xor2_1": lambda n: n["A"] != n["B"],
    }
    pending = list(gates())
    while pending:
        waiting = []
        for item in pending:
            inputs = {pin: net for pin, net in item.pins if pin not in ("X", "Y")}
            if all(net in nets for net in inputs.values()):
                output = item.net("X") if "X" in dict(item.pins) else item.net("Y")
                nets[output] = logic[item.cell]({pin: nets[net] for pin, net in inputs.items()})
            else:
                waiting.append(item)
        if len(waiting) == len(pending):
            raise ValueError("the gate list has a loop or an undriven input")
        pending = waiting
    return sum(int(nets[f"d{bit}"]) << bit for bit in range(5))
