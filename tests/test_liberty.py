# Interface Liberty writer

import tomllib
from pathlib import Path

import pytest

from kuslice import liberty, pins

ROOT = Path(__file__).resolve().parents[1]
LIMITS = tomllib.loads((ROOT / "signoff/kuslice.limits.toml").read_text())


def test_port_table_covers_the_cell_list():
    table = liberty.load_port_table()
    print(f"port table: {len(table)} cells")
    assert list(table) == LIMITS["library"]["cells"]


def test_written_libraries_read_back(tmp_path):
    written = liberty.write_libraries(ROOT / "views" / "kuslice.lef", tmp_path)
    assert [path.name for path in written] == [f"kuslice__{corner['name']}.lib" for corner in LIMITS["corner"]]
    lef = pins.read_lef(ROOT / "views" / "kuslice.lef")
    for path in written:
        text = path.read_text()
        cells = pins.read_liberty(path)
        print(f"{path.name}: {len(cells)} cells")
        assert set(cells) == set(LIMITS["library"]["cells"])
        corner = next(corner for corner in LIMITS["corner"] if path.name == f"kuslice__{corner['name']}.lib")
        assert f"temperature : {corner['temp']};" in text
        assert f'voltage_map ("VPWR", {corner["vdd"]});' in text

        # Check a drawn cell's area against its LEF size
        width, height = lef["kuslice__nand3_1"]["size"]
        assert f"area : {width * height:.4f};" in text


def test_undrawn_cell_takes_its_planned_width(tmp_path):
    lef = tmp_path / "one.lef"
    lef.write_text("MACRO kuslice__nand3_1\n  SIZE 1.840 BY 2.380 ;\n  PIN A\n    DIRECTION INPUT ;\n  END A\n"
                   "END kuslice__nand3_1\n")
    path = liberty.write_libraries(lef, tmp_path / "lib")[0]
    text = path.read_text()
    print(text[:400])
    assert "Not drawn yet, so their areas are planned widths" in text
    assert "/* not drawn yet: area of the planned 6 sites */\n        area : 6.5688;" in text


@pytest.mark.parametrize("change, message", [
    ("sites = 4\n", "has no sites"),
    ("sites = 0\n", "bad width"),
    ('three_state = { C = "A" }\n', "no output"),
    ('latch = { enable = "CLK", data_in = "A" }\n', "unknown pin in its latch"),
])
def test_garbled_port_table_fails(tmp_path, change, message):
    text = '[kuslice__nand3_1]\nsites = 4\ninputs = ["A", "B", "C"]\noutputs = { Y = "!(A&B&C)" }\n'
    if change == "sites = 4\n":
        text = text.replace(change, "")
    elif change.startswith("sites"):
        text = text.replace("sites = 4\n", change)
    else:
        text += change
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(liberty.PortTableError, match=message):
        liberty.load_port_table(path)


def test_missing_port_table_fails(tmp_path):
    with pytest.raises(liberty.PortTableError, match="not found"):
        liberty.load_port_table(tmp_path / "absent.toml")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(pins.ViewError, match="file not found"):
        liberty.write_libraries(tmp_path / "absent.lef", tmp_path)
