import pytest

from ankpsr.sizing import SizingError, load_cascode_filter, parse_cascode_filter

GOOD = """
[mn_casc]
model = "sg13_hv_nmos"
l = 0.45
finger_w = 10.0
fingers = 50
rows = 24

[rf]
model = "rhigh"
w = 0.5
l = 70.0

[cf]
model = "cap_cmim"
w = 68.0
l = 68.0
units = 10
"""


def test_project_sizing_loads():
    sizing = load_cascode_filter("layout/cascode_filter.toml")
    assert sizing.mn_casc.w_total == pytest.approx(12000.0)


def test_good_text():
    sizing = parse_cascode_filter(GOOD)
    assert sizing.mn_casc.w_row == 500.0
    assert sizing.rf.l == 70.0
    assert sizing.cf.units == 10


def test_case_file():
    assert load_cascode_filter("tests/cases/sizing_good.toml").cf.w == 68.0


def test_missing_file(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        load_cascode_filter(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(GOOD.replace("rows = 24", "rows = = 24"))
    with pytest.raises(SizingError, match="not TOML"):
        load_cascode_filter(path)


@pytest.mark.parametrize("old, new, message", [
    ("[rf]", "[resistor]", r"\[rf\] is missing"),
    ("rows = 24\n", "", "lacks"),
    ("units = 10", "units = 10\nspare = 1", "unknown keys"),
    ("fingers = 50", "fingers = 50.0", "whole number"),
    ("fingers = 50", "fingers = 0", "positive"),
    ("l = 0.45", "l = -0.45", "positive"),
    ("w = 0.5", "w = true", "a number"),
    ("w = 0.5", 'w = "0.5"', "a number"),
    ('model = "rhigh"', 'model = "nokit_rhigh"', "not one of"),
    ('model = "rhigh"', 'model = ""', "expected a name"),
])
def test_rejected(old, new, message):
    assert old in GOOD
    with pytest.raises(SizingError, match=message):
        parse_cascode_filter(GOOD.replace(old, new, 1))


def test_unknown_section():
    with pytest.raises(SizingError, match="unknown sections"):
        parse_cascode_filter(GOOD + "\n[pump]\nunits = 2\n")


def test_smallest_positive_accepted():
    sizing = parse_cascode_filter(GOOD.replace("fingers = 50", "fingers = 1"))
    assert sizing.mn_casc.fingers == 1
