import pytest

from arum import runs
from arum.errors import ArumError


class Refused(ArumError):
    pass


def test_corner_of_a_run_folder(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss, 1.8 V, 125 C, res high, cap high\n.end\n")
    assert runs.corner_named(tmp_path, Refused) == "ss, 1.8 V, 125 C, res high, cap high"


def test_no_deck_names_no_corner(tmp_path):
    assert runs.corner_named(tmp_path, Refused) is None


def test_garbled_first_line_names_no_corner(tmp_path):
    (tmp_path / "run.sp").write_text("* dc ramp\n.end\n")
    assert runs.corner_named(tmp_path, Refused) is None


def test_unreadable_file_raises_the_callers_error(tmp_path):
    with pytest.raises(Refused, match="cannot read"):
        runs.read_text(tmp_path, Refused)
