import os
import subprocess
from collections import Counter

import klayout.db as db
import pytest

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def generate(out, **sizes):
    settings = [word for name, value in sizes.items() for word in ("-rd", f"{name}={value}")]
    return subprocess.run(["klayout", "-zz", "-r", "ankpsr/layout/iso_nmos.py", *settings, "-rd", f"out={out}"],
                          capture_output=True, text=True, timeout=300, env={**os.environ, "KLAYOUT_PATH": KIT})


@pytest.mark.parametrize("sizes, message", [
    ({"w": "10", "l": "0.45"}, "-rd fingers="),
    ({"w": "10", "l": "0.45u", "fingers": "2"}, "must be numbers"),
    ({"w": "10", "l": "0.45", "fingers": "0"}, "must be positive"),
    ({"w": "0.5", "l": "0.45", "fingers": "2"}, "under 300 nm"),
])
def test_generator_refuses_bad_sizing(tmp_path, sizes, message):
    out = tmp_path / "iso_nmos.gds"
    result = generate(out, **sizes)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_generator_draws_device_in_isolbox(tmp_path):
    out = tmp_path / "iso_nmos.gds"
    result = generate(out, w="10", l="0.45", fingers="2")
    assert result.returncode == 0, result.stderr
    assert "isolbox l=10.06u w=13.7u" in result.stdout

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "iso_nmos"
    placed = Counter(layout.cell(instance.cell_index).basic_name() for instance in top.each_inst())
    assert placed == {"nmosHV": 1, "isolbox": 1}

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (info.layer, info.datatype)
    assert labels == {"D": (8, 25), "G": (8, 25), "S": (10, 25), "ISO": (8, 25), "VSS": (8, 25)}
