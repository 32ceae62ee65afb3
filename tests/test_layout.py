import os
import subprocess
from collections import Counter

import klayout.db as db
import pytest

from ankpsr.layout.geometry import GeometryError, columns_for_height, cut_array, grid_shape, is_closed_ring, ring

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def generate(sizing, out):
    return subprocess.run(
        ["klayout", "-zz", "-r", "ankpsr/layout/cascode_filter.py", "-rd", f"sizing={sizing}", "-rd", f"out={out}"],
        capture_output=True, text=True, timeout=300, env={**os.environ, "KLAYOUT_PATH": KIT})


# GENERATOR
@pytest.mark.parametrize("sizing, message", [
    ("tests/cases/no_such_sizing.toml", "cannot read"),
    ("tests/cases/layout_garbled.toml", "not TOML"),
])
def test_generator_refuses_bad_sizing(tmp_path, sizing, message):
    out = tmp_path / "cell.gds"
    result = generate(sizing, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def generated(tmp_path, sizing):
    out = tmp_path / "cell.gds"
    result = generate(sizing, out)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def test_generator_follows_sizing(tmp_path):
    layout = generated(tmp_path, "tests/cases/layout_small.toml")
    top = layout.top_cell()
    assert top.name == "cascode_filter"
    placed = Counter(layout.cell(instance.cell_index).basic_name() for instance in top.each_inst())
    assert placed == {"nmosHV": 5, "cmim": 7, "rhigh": 1}

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (info.layer, info.datatype)
    assert labels == {"VIN": (134, 25), "VINT": (134, 25), "VSS": (134, 25), "VG": (10, 25), "VBST": (10, 25)}


def test_generator_draws_rppd_when_sized_so(tmp_path):
    layout = generated(tmp_path, "tests/cases/layout_small_rppd.toml")
    placed = {layout.cell(instance.cell_index).basic_name() for instance in layout.top_cell().each_inst()}
    assert placed == {"nmosHV", "cmim", "rppd"}


def test_generator_takes_widest_finger(tmp_path):
    result = generate("tests/cases/layout_widest_finger.toml", tmp_path / "cell.gds")
    assert result.returncode == 0, result.stderr


def test_generator_refuses_finger_past_bus_limit(tmp_path):
    result = generate("tests/cases/layout_finger_too_wide.toml", tmp_path / "cell.gds")
    assert result.returncode != 0
    assert "supply buses" in result.stderr


# GEOMETRY
def test_cut_array_by_hand():
    # 1.0 um square, 190 nm cuts at 290 nm space, 50 nm enclosure: two by two, centred
    cuts = cut_array((0, 0, 1000, 1000), 190, 290, 50)
    assert sorted(cuts) == [(165, 165, 355, 355), (165, 645, 355, 835), (645, 165, 835, 355), (645, 645, 835, 835)]


def test_cut_array_at_and_past_its_room():
    assert cut_array((0, 0, 290, 290), 190, 290, 50) == [(50, 50, 240, 240)]
    with pytest.raises(GeometryError):
        cut_array((0, 0, 285, 290), 190, 290, 50)


def test_cut_array_separate_enclosures():
    # the rhigh end: 460 x 260 nm with 50 nm endcaps across and 35 nm along
    assert cut_array((20, -410, 480, -150), 190, 290, 50, 35) == [(155, -375, 345, -185)]
    with pytest.raises(GeometryError):
        cut_array((20, -410, 480, -150), 190, 290, 50, 40)


def test_ring_is_closed():
    inner = (0, 0, 10000, 5000)
    sides = ring(inner, 800)
    assert sides[0] == (-800, -800, 10800, 0)
    assert sides[3] == (10000, 0, 10800, 5000)
    assert is_closed_ring(sides, inner)


def test_ring_with_a_gap_is_open():
    inner = (0, 0, 10000, 5000)
    bottom, top, left, right = ring(inner, 800)
    assert not is_closed_ring([bottom, top, left, (right[0], right[1] + 5, right[2], right[3])], inner)
    with pytest.raises(GeometryError):
        ring(inner, 0)


def test_grid_shape_by_hand():
    assert grid_shape(10, 71200, 71200, 2.5) == (2, 5)
    assert grid_shape(7, 22200, 22200, 2.5) == (2, 4)
    assert grid_shape(1, 1, 1, 2.5) == (1, 1)
    with pytest.raises(GeometryError):
        grid_shape(0, 1, 1, 2.5)


def test_columns_for_height_by_hand():
    assert columns_for_height(24, 12400, 140400) == (12, 2)
    assert columns_for_height(5, 6400, 42400) == (5, 1)
    with pytest.raises(GeometryError):
        columns_for_height(0, 12400, 140400)
