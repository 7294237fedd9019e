import copy
import json
import os

import pytest

from arum.post import status

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPORT = os.path.join(ROOT, "tests", "fixtures", "report_tiq_sky130_2cf4de7.json")
RUN = "signoff run on commit 2cf4de7"


def report():
    with open(REPORT) as handle:
        return json.load(handle)


def written(tmp_path, body, text=None):
    source = tmp_path / "report.json"
    source.write_text(body if isinstance(body, str) else json.dumps(body))
    target = tmp_path / "README.md"
    target.write_text(text if text is not None else f"# title\n\n{status.BEGIN}\nold\n{status.END}\n\nafter\n")
    code = status.main(["--report", str(source), "--run", RUN, "--output", str(target)])
    return code, target.read_text()


def rows(text):
    found = {}
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip("|").split("|")]
        if len(parts) == 3 and ":" in parts[0]:
            found[parts[0]] = parts[1:]
    return found


def test_run_gives_one_row_an_item(tmp_path):
    code, text = written(tmp_path, report())
    assert code == 0
    assert text.startswith("# title\n\n" + status.BEGIN) and text.endswith(status.END + "\n\nafter\n")
    assert "old" not in text and RUN in text and "SIGNOFF FAIL" in text
    table = rows(text)
    assert table["spec: dnl"] == ["0.3754 LSB (at most 0.5) at ff temp=125; 15 values from 0.23916 to 0.3754", "met"]
    assert table["spec: settle"][1] == "open, on signoff/pending"
    assert table["spec: pending/dnl"][1] == "failed"
    assert table["spec: idd_mid (stretch)"][1] == "missed"
    assert table["spec: capture_250msps (stretch)"][1] == "not measured"
    assert table["faults: poly_spacing_cut"][1] == "caught"
    assert table["faults: mid_pfet_half"][1] == "open, on signoff/pending"
    assert "spec: corners" not in table


@pytest.mark.parametrize("first, second", [("pass", "fail"), ("fail", "pass")])
def test_each_item_keeps_its_own_state(tmp_path, first, second):
    body = report()
    items = body["checks"]["drc"]["items"]
    items[0]["status"], items[1]["status"] = first, second
    _, text = written(tmp_path, body)
    table = rows(text)
    states = {"pass": "met", "fail": "failed"}
    assert table[f"drc: {items[0]['name']}"][1] == states[first]
    assert table[f"drc: {items[1]['name']}"][1] == states[second]


def test_failed_item_without_a_pending_row_is_not_open(tmp_path):
    body = report()
    settle = next(item for item in body["checks"]["spec"]["items"] if item["name"] == "settle")
    del settle["pending"]
    _, text = written(tmp_path, body)
    assert rows(text)["spec: settle"][1] == "failed"


def test_long_text_is_cut_at_forty_words(tmp_path):
    _, text = written(tmp_path, report())
    figure = rows(text)["faults: thermometer_short"][0]
    assert figure.endswith(" ...") and len(figure.split(" ")) == 41


def garbled(body):
    broken = copy.deepcopy(body)
    broken["checks"]["spec"]["items"][1]["status"] = "passed"
    return broken


def without(body, check):
    broken = copy.deepcopy(body)
    del broken["checks"][check]
    return broken


@pytest.mark.parametrize("make, message", [
    (lambda body: "{not json", "not a signoff report"),
    (lambda body: {"name": "x"}, "has no checks"),
    (lambda body: without(body, "faults"), "no faults check"),
    (garbled, "status 'passed'"),
])
def test_bad_report_is_refused(tmp_path, capsys, make, message):
    code, text = written(tmp_path, make(report()))
    assert code == 2
    assert message in capsys.readouterr().err
    assert "\nold\n" in text


@pytest.mark.parametrize("text", ["# title\n", f"{status.END}\n{status.BEGIN}\n", f"{status.BEGIN}\n{status.BEGIN}\n{status.END}\n"])
def test_output_without_one_block_is_refused(tmp_path, capsys, text):
    code, after = written(tmp_path, report(), text)
    assert code == 2 and after == text
    assert "needs one line" in capsys.readouterr().err


def test_missing_report_and_empty_run_are_refused(tmp_path, capsys):
    target = tmp_path / "README.md"
    target.write_text(f"{status.BEGIN}\n{status.END}\n")
    assert status.main(["--report", str(tmp_path / "none.json"), "--run", RUN, "--output", str(target)]) == 2
    assert status.main(["--report", REPORT, "--run", " ", "--output", str(target)]) == 2
    assert status.main(["--report", REPORT, "--run", RUN, "--output", str(tmp_path / "none.md")]) == 2
    assert target.read_text() == f"{status.BEGIN}\n{status.END}\n"
