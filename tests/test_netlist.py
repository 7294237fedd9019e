import os
import re

from arum import netlist, sizes
from arum import kits
from conftest import plain_cells

SKY130 = kits.get("sky130")


def test_cell_devices_follow_sizes():
    cells = plain_cells()
    cells[0] = cells[0].__class__(**{**cells[0].__dict__, "nfet": "sky130_fd_pr__nfet_01v8_lvt",
                                     "pfet": "sky130_fd_pr__pfet_01v8_hvt", "wp_um": 0.42, "fingers_p": 1})
    text = netlist.cell_netlist(SKY130, cells[0])
    devices = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert [d[0] for d in devices] == ["xn1_1", "xp1_1", "xn2_1", "xp2_1"]
    assert devices[0][1:5] == ["mid", "vin", "vss", "vss"]
    assert devices[1][1:5] == ["mid", "vin", "vddq", "vddq"]
    assert devices[2][1:5] == ["t", "mid", "vss", "vss"]
    assert devices[3][1:5] == ["t", "mid", "vddq", "vddq"]
    assert devices[0][5] == devices[2][5] == "sky130_fd_pr__nfet_01v8_lvt"
    assert devices[1][5] == devices[3][5] == "sky130_fd_pr__pfet_01v8_hvt"
    assert "w=0.42" in devices[1] and "l=0.15" in devices[1]
    assert ".subckt tiq_cell_01 vin t vddq vss" in text


def test_every_finger_is_its_own_instance():
    cell = plain_cells()[30]
    cell = cell.__class__(**{**cell.__dict__, "wn_um": 4.02, "fingers_n": 2, "wp_um": 9.0, "fingers_p": 3})
    text = netlist.cell_netlist(SKY130, cell)
    devices = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert [d[0] for d in devices] == ["xn1_1", "xn1_2", "xp1_1", "xp1_2", "xp1_3",
                                       "xn2_1", "xn2_2", "xp2_1", "xp2_2", "xp2_3"]
    assert all(d[-1] == "nf=1" for d in devices)
    assert {d[-2] for d in devices if d[5].endswith("nfet_01v8")} == {"w=2.01"}
    assert {d[-2] for d in devices if d[5].endswith("pfet_01v8")} == {"w=3"}
    assert [d[1] for d in devices] == ["mid"] * 5 + ["t"] * 5


def test_core_instances_every_cell_once():
    cells = plain_cells()
    text = netlist.core_netlist(SKY130, cells, "test case")
    header = re.search(r"^\.subckt tiq_core (.*)$", text, re.M).group(1).split()
    assert header == ["vin"] + [f"t{k}" for k in range(1, 32)] + ["vddq", "vss"]
    instances = re.findall(r"^xc(\d\d) vin t(\d+) vddq vss tiq_cell_(\d\d)$", text, re.M)
    assert [int(i[0]) for i in instances] == sizes.gray_order(5)
    assert all(int(a) == int(b) == int(c) for a, b, c in instances)
    assert text.count(".subckt tiq_cell_") == 31


def test_no_multiplier_on_own_subcircuits():
    text = netlist.core_netlist(SKY130, plain_cells(), "test case")
    for line in text.splitlines():
        if line.startswith("x"):
            assert not re.search(r"\bm\s*=", line), line


def test_write_all(tmp_path):
    written = netlist.write_all(SKY130, plain_cells(), tmp_path, "test case")
    assert len(written) == 34
    assert (tmp_path / "tiq_cell_31.spice").exists()
    assert (tmp_path / "tiq_adc.spice").exists() and (tmp_path / "tiq_encoder.spice").exists()


def test_sg13g2_sizes_in_metres_with_ng():
    ihp = kits.get("ihp-sg13g2")
    cell = plain_cells()[0].__class__(**{**plain_cells()[0].__dict__, "nfet": "sg13_lv_nmos",
                                         "pfet": "sg13_lv_pmos", "ln_um": 0.13, "lp_um": 0.13})
    text = netlist.cell_netlist(ihp, cell)
    line = next(l for l in text.splitlines() if l.startswith("xn1_1"))
    assert line.endswith("sg13_lv_nmos l=0.13u w=2u ng=1")
    assert " nf=" not in text


def test_encoder_gives_every_code_and_reads_each_bit_once():
    from collections import Counter
    from arum import encoder
    for count in range(32):
        assert encoder.code({k: int(k <= count) for k in range(1, 32)}) == count
    reads = Counter(net for item in encoder.gates() for pin, net in item.pins
                    if pin not in ("X", "Y") and net.startswith("t"))
    assert reads == Counter({f"t{k}": 1 for k in range(1, 32)})


def ideal_gray(count):
    return [bool(((count ^ (count >> 1)) >> bit) & 1) for bit in range(5)]


def test_encoder_gray_bits_follow_the_code():
    from arum import encoder
    for count in range(32):
        assert encoder.gray({k: int(k <= count) for k in range(1, 32)}) == ideal_gray(count)


def test_one_bubble_disturbs_one_gray_bit():
    from arum import encoder
    for count in range(32):
        for flipped in range(1, 32):
            word = {k: int(k <= count) for k in range(1, 32)}
            word[flipped] ^= 1
            changed = [a != b for a, b in zip(encoder.gray(word), ideal_gray(count))]
            assert sum(changed) <= 1, (count, flipped)


def test_gray_bit_nets_depend_on_their_own_terms_only():
    from arum import encoder
    gates = encoder.gates()
    drivers = {item.net(encoder.output_pin(item)): item for item in gates}

    def sources(net):
        if net not in drivers:
            return {net}
        item = drivers[net]
        return set().union(*(sources(n) for p, n in item.pins if p != encoder.output_pin(item)))

    for level, pairs in enumerate(encoder.terms(5)):
        expected = {f"t{k}" for pair in pairs for k in pair}
        assert sources(encoder.GRAY[level][0]) == expected
    assert sources(encoder.GRAY[4][0]) == {"t16"}


def test_encoder_paths_hold_no_or_gate_and_no_buffer():
    from arum import encoder
    kinds = {item.cell.rsplit("_", 1)[0] for item in encoder.gates()}
    assert not {kind for kind in kinds if kind.startswith(("or", "buf", "and"))}, kinds


def gates_on_path(start, end):
    """Most gates on any path from one net to another."""
    from arum import encoder
    gates = encoder.gates()
    drivers = {item.net(encoder.output_pin(item)): item for item in gates}

    def depth(net):
        if net == start:
            return 0
        if net not in drivers:
            return None
        item = drivers[net]
        found = [depth(n) for p, n in item.pins if p != encoder.output_pin(item)]
        found = [value for value in found if value is not None]
        return 1 + max(found) if found else None

    return depth(end)


def test_end_thermometer_bits_reach_d0_through_three_gates():
    # t1 falling and t31 rising are the last events of a full-scale step
    assert gates_on_path("t1", "d0") == 3
    assert gates_on_path("t31", "d0") == 3
    assert gates_on_path("t15", "d0") == 5
    assert gates_on_path("t1", "d1") is None


def test_encoder_cell_tables_match_the_gate_list_and_the_kit():
    import re
    from arum import encoder
    from arum.layout import stdcells
    used = {item.cell for item in encoder.gates()}
    assert set(encoder.PORTS) == used
    assert set(encoder.LOGIC) == used
    assert set(stdcells.ACCESS) == used

    # pin order of every cell as the kit's own netlist declares it
    kit = kits.get("sky130")
    library = os.path.join(kits.expand(kit.extra["stdcells"]), "spice", f"{encoder.LIBRARY}.spice")
    declared = {}
    with open(library) as handle:
        for line in handle:
            found = re.match(rf"\.subckt {encoder.LIBRARY}__(\S+) (.*)", line, re.IGNORECASE)
            if found and found.group(1) in used:
                declared[found.group(1)] = tuple(found.group(2).split())
    assert declared == encoder.PORTS


def test_lvs_netlists_hold_no_contact_resistors(tmp_path):
    cells = plain_cells()
    netlist.write_all(SKY130, cells, tmp_path, "test case")
    for path in sorted(tmp_path.iterdir()):
        elements = [line for line in path.read_text().splitlines() if line and line[0].lower() == "r"]
        assert not elements, (path.name, elements[:2])
    assert re.search(r"^rn1_c0 n1_c0 vss \S+$", netlist.deck_netlist(SKY130, cells[0]), re.M)
