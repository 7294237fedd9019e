import os

import pytest

from arum import crossings
from arum.crossings import CrossingError, ScaleError
from arum.errors import ToolError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def resistor_values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line[:1] in "Rr"}


@pytest.mark.parametrize("ratio", [0.8, 1.2])
def test_every_resistor_is_scaled(ratio):
    text, count = crossings.scale_resistors(read("tiny.spice"), ratio)
    assert count == 4
    assert resistor_values(text) == pytest.approx({"Rw0": 100 * ratio, "Rw1": 2500 * ratio, "rw2": 1e-3 * ratio,
                                                   "Rtie0": 1e-3 * ratio})
    assert "Rw0 a a__n1" in text and "rw2 b vdd" in text


def test_other_lines_are_left_alone():
    original = read("tiny.spice").splitlines()
    scaled = crossings.scale_resistors(read("tiny.spice"), 1.2)[0].splitlines()
    assert len(scaled) == len(original)
    kept = [line for line in original if line[:1] not in "Rr"]
    assert kept == [line for line in scaled if line[:1] not in "Rr"]
    assert "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15" in scaled
    assert "Cw0 a vss 1.2f" in scaled
    assert "+ mult=1" in scaled


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", r"line 4: '1.2.5' is not a number"),
    ("short_line.spice", r"line 4: .* is not 'name node node value'"),
    ("continued.spice", r"line 4: .* continues a resistor"),
])
def test_a_line_that_cannot_be_read_fails(name, message):
    with pytest.raises(ScaleError, match=message):
        crossings.scale_resistors(read(name), 0.8)


@pytest.mark.parametrize("ratio", [0, -1.2, float("nan"), float("inf")])
def test_a_ratio_that_is_no_scale_fails(ratio):
    with pytest.raises(ScaleError, match="not a positive number"):
        crossings.scale_resistors(read("tiny.spice"), ratio)


def test_numbers_with_suffixes():
    assert crossings.spice_number("2.5k") == 2500
    assert crossings.spice_number("1meg") == 1e6
    assert crossings.spice_number("1m") == pytest.approx(1e-3)
    assert crossings.spice_number("12ohm") == 12
    for text in ("k", "1..2", "nan", "1e999"):
        with pytest.raises(ScaleError):
            crossings.spice_number(text)


def test_layer_ratios_and_the_widest_spread():
    metal = crossings.layer_ratios(case("rescap"), crossings.METAL)
    assert [item.parameter for item in metal] == list(crossings.METAL)
    assert crossings.extreme(metal, "low") == ("rm5", pytest.approx(0.75))
    assert crossings.extreme(metal, "high") == ("rm3", pytest.approx(1.2))
    licon = crossings.layer_ratios(case("rescap"), crossings.LICON)
    assert crossings.extreme(licon, "low") == ("rcp1", pytest.approx(0.4))
    assert crossings.extreme(licon, "high") == ("rcn", pytest.approx(1.6))


def test_a_missing_corner_parameter_fails():
    with pytest.raises(CrossingError, match="no parameter rm5 in res_high__cap_high.spice"):
        crossings.layer_ratios(case("rescap_no_rm5"), crossings.METAL)
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.layer_ratios(case("no_such_folder"), crossings.METAL)


def test_a_post_log_without_figures_fails():
    with pytest.raises(CrossingError, match="printed no dnl_lsb, inl_lsb"):
        crossings.figures_of("range_v = 0.5\nmissing_codes = 0\n", crossings.NEEDED["dc"], "post.log")
    with pytest.raises(CrossingError, match="not finite"):
        crossings.figures_of("range_v = nan\n", crossings.NEEDED["dc"], "post.log")
    with pytest.raises(CrossingError, match="printed no"):
        crossings.figures_of("", crossings.NEEDED["encoder_delay"], "post.log")


def test_cited_points_of_the_dc_transfer():
    title, commit, found = crossings.cited_points(case("dc_transfer.rst"))
    assert (title, commit) == ("DC transfer, hand-written", "0123abc")
    assert found["sf", -40].dnl == (10, -0.799) and found["sf", -40].inl == (21, 0.834)
    assert len(found["fs", 125].missing) == 1
    assert crossings.listed_points(case("dc_transfer.rst"))["ss", 125] == ((10, 0.446), (11, 0.537))
    with pytest.raises(CrossingError, match="no row 'sf, -40 °C'"):
        crossings.cited_points(case("dc_transfer_no_sf.rst"))


def test_rows_are_judged_against_their_limits():
    limits = crossings.Limits(dnl=0.5, inl=1.0, missing=0, range_min=0.5, range_processes=("tt",))
    tt = crossings.Corner("tt_27_1v62", "tt", 1.62, 27)
    ss = crossings.Corner("ss_125", "ss", 1.8, 125)
    at_limit = crossings.DcFigures((10, -0.5), (14, 1.0), [], 0.5, 1.0)
    assert crossings.dc_misses(at_limit, tt, limits) == []
    over = crossings.DcFigures((10, -0.501), (14, 1.02), [12], 0.45, 1.0)
    assert crossings.dc_misses(over, tt, limits) == ["DNL -0.501 LSB at code 10", "INL +1.020 LSB at code 14",
                                                     "1 missing codes (12)", "input range 0.4500 V"]
    # the input range row is given at tt only
    assert crossings.dc_misses(crossings.DcFigures((10, 0.1), (14, 0.1), [], 0.45, 1.0), ss, limits) == []


def test_the_study_matches_its_configuration_and_the_locked_limits():
    corners, posts = crossings.study_corners(os.path.join(ROOT, crossings.CONFIG))
    assert posts["dc"] == "python3 -m arum.post.measure dc --step 0.00025 --coarse-step 0.002 --span 0.3:1.5 --margin 0.01"
    assert corners["ss_m40_1v98"] == crossings.Corner("ss_m40_1v98", "ss", 1.98, -40)
    assert corners["ff_125_1v62"] == crossings.Corner("ff_125_1v62", "ff", 1.62, 125)
    assert corners["tt_27_1v62"] == crossings.Corner("tt_27_1v62", "tt", 1.62, 27)
    assert corners["tt_27_1v98"] == crossings.Corner("tt_27_1v98", "tt", 1.98, 27)
    limits = crossings.read_limits(os.path.join(ROOT, crossings.LIMITS))
    assert (limits.dnl, limits.inl, limits.missing, limits.range_min) == (0.5, 1.0, 0, 0.5)
    assert limits.range_processes == ("tt",)


def test_a_rerun_without_ngspice_is_a_tool_error(tmp_path, monkeypatch):
    base = tmp_path / "signoff" / "spec" / "dc" / "tt_27"
    base.mkdir(parents=True)
    (base / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.include cells.spice\n.end\n")
    (base / "cells.spice").write_text(read("tiny.spice"))
    (tmp_path / "signoff" / "spice").mkdir()
    (tmp_path / "signoff" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    corner = crossings.Corner("tt_27", "tt", 1.8, 27)
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        crossings.rerun(str(base), str(tmp_path / "copy"), corner, 1.2, "true", str(tmp_path))
    assert resistor_values((tmp_path / "copy" / "cells.spice").read_text())["Rw1"] == pytest.approx(3000)


def test_a_rerun_without_an_extraction_fails(tmp_path):
    base = tmp_path / "signoff" / "spec" / "dc" / "tt_27"
    base.mkdir(parents=True)
    (base / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    (base / "cells.spice").write_text(".subckt tiny a b\nX0 a b inv\n.ends\n")
    corner = crossings.Corner("tt_27", "tt", 1.8, 27)
    with pytest.raises(CrossingError, match="holds no resistor"):
        crossings.rerun(str(base), str(tmp_path / "copy"), corner, 1.2, "true", str(tmp_path))


def test_a_run_at_another_corner_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ff, 1.8 V, 125 C\n.end\n")
    crossings.check_deck(str(tmp_path), crossings.Corner("ff_125", "ff", 1.8, 125))
    with pytest.raises(CrossingError, match="run at ff, 1.8 V, 125 C, where ff_125_1v62 is ff, 1.62 V"):
        crossings.check_deck(str(tmp_path), crossings.Corner("ff_125_1v62", "ff", 1.62, 125))
    (tmp_path / "run.sp").write_text("* dc ramp of tiq_adc\n.end\n")
    with pytest.raises(CrossingError, match="does not name the corner"):
        crossings.check_deck(str(tmp_path), crossings.Corner("ff_125", "ff", 1.8, 125))
