import json
import os

import pytest

from arum.layout import channel
from arum.layout.geometry import LayoutError, units
from layout_case import ROOT, drc_lvs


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
