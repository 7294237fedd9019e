import json
import os

import pytest

from arum.layout import channel, stdcells
from arum.layout.geometry import LayoutError, microns, units
from arum.layout.mag import read_layers
from layout_case import BUILD, KIT, ROOT, build, drc_lvs

NWELL_SPACE_UM = 1.27
TAP_REACH_UM = 10.0


def placed(path):
    """(cell, instance, x, y) of every use in a .mag file, in internal units."""
    result = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "use":
                cell, instance = words[1], words[2]
            elif words and words[0] == "transform":
                result.append((cell, instance, int(words[3]), int(words[6])))
    return result


def test_encoder_and_adc_are_drc_and_lvs_clean():
    code, text = drc_lvs()
    assert code == 0, text
    with open(os.path.join(ROOT, "build", "signoff", "layout_flavours", "report.json")) as handle:
        report = json.load(handle)
    for check in ("drc", "lvs"):
        items = report["checks"][check]["items"]
        for cell in ("tiq_encoder", "tiq_adc"):
            mine = {item["name"]: item["status"] for item in items
                    if item["name"] == cell or item["name"].startswith(cell + "/")}
            assert mine.get(cell) == "pass", f"{check} of {cell}: {mine}"
            assert set(mine.values()) == {"pass"}, f"{check} of {cell}: {mine}"


def test_every_encoder_cell_is_near_a_tap_of_its_row():
    build()
    rows = {}
    for cell, instance, x, y in placed(os.path.join(BUILD, "mag", "tiq_encoder.mag")):
        rows.setdefault(y, []).append((cell, instance, x, x + stdcells.width(KIT, cell)))
    assert rows
    gates = 0
    for y, cells in rows.items():
        taps = [(left + right) / 2 for cell, _, left, right in cells if cell == stdcells.TAP]
        assert taps, f"the row at y = {microns(y)} um has no tap"
        for cell, instance, left, right in cells:
            if cell == stdcells.TAP or "__fill_" in cell:
                continue
            gates += 1
            reach = min(max(abs(left - tap), abs(right - tap)) for tap in taps)
            assert microns(reach) <= TAP_REACH_UM, f"{instance} ({cell}) is {microns(reach):.2f} um from a tap"
    assert gates == 30


def test_encoder_well_clears_the_core_well():
    build()
    uses = {instance: (cell, x, y) for cell, instance, x, y in placed(os.path.join(BUILD, "mag", "tiq_adc.mag"))}
    core_cell, _, core_y = uses["xcore"]
    _, _, encoder_y = uses["xencoder"]

    core_top = None
    for cell, _, _, y in placed(os.path.join(BUILD, "mag", f"{core_cell}.mag")):
        wells = read_layers(os.path.join(BUILD, "mag", f"{cell}.mag")).get("nwell", [])
        top = max(r.y2 for r in wells) + y + core_y
        core_top = top if core_top is None else max(core_top, top)

    bottoms = {}
    encoder_bottom = None
    for cell, _, _, y in placed(os.path.join(BUILD, "mag", "tiq_encoder.mag")):
        if cell not in bottoms:
            wells = read_layers(os.path.join(stdcells.library(KIT), f"{cell}.mag")).get("nwell", [])
            bottoms[cell] = min(r.y1 for r in wells)
        bottom = bottoms[cell] + y + encoder_y
        encoder_bottom = bottom if encoder_bottom is None else min(encoder_bottom, bottom)
    assert microns(encoder_bottom - core_top) >= NWELL_SPACE_UM


def test_channel_puts_a_rising_line_above_the_falling_line_it_shares_a_column_with():
    first = channel.Net("first", [(units(5.0), "up"), (units(1.0), "down")])
    second = channel.Net("second", [(units(5.1), "down"), (units(8.0), "up")])
    assert channel.assign([first, second]) == 2
    assert second.track < first.track


def test_channel_refuses_a_loop_of_shared_columns():
    first = channel.Net("first", [(units(1.0), "down"), (units(5.0), "up")])
    second = channel.Net("second", [(units(1.1), "up"), (units(5.1), "down")])
    with pytest.raises(LayoutError, match="loop"):
        channel.assign([first, second])
