# LEF writer tests

import re
from pathlib import Path

import pytest

from kuslice.build import build_cells
from kuslice.cells import GENERATORS
from kuslice.geometry import Cell
from kuslice import row
from kuslice.geometry import um
from kuslice.lef import access_points, library_text, macro_text
from kuslice.row import HEIGHT, PIN_PAD, SITE

CLASSES = {"kuslice__tap_1": "CORE WELLTAP", "kuslice__fill_1": "CORE SPACER",
           "kuslice__fill_2": "CORE SPACER"}

# Gate length 0.15 um times the n and p widths of each gate on the pin
GATE_AREAS = {
    ("kuslice__nand3_1", "A"): 0.42 * 0.15 + 0.79 * 0.15,
    ("kuslice__latbit_1", "D"): 0.36 * 0.15 + 0.57 * 0.15,
    ("kuslice__a22oi_1", "A1"): 0.42 * 0.15 + 0.79 * 0.15,
}

# wgate_1 CLK reaches half of its six gates through the cell's met1 strap
GATE_AREAS[("kuslice__wgate_1", "CLK")] = (2 * 0.36 + 4 * 0.42) * 0.15


def blocks(text, keyword, indent=""):
    """Name and body of every `keyword name ... END name` block at this indent."""
    pattern = rf"^{indent}{keyword} (\S+)\n(.*?)^{indent}END \1$"
    return {name: body for name, body in re.findall(pattern, text, re.M | re.S)}


def statement(body, keyword):
    found = re.findall(rf"^\s*{keyword} (.*?) ;$", body, re.M)
    return found[0] if found else None


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    cells = build_cells(list(GENERATORS), tmp_path_factory.mktemp("cells"))
    return cells, library_text(cells)


def test_site(library):
    _, text = library
    site = blocks(text, "SITE")["kuslice_site"]
    print(f"site: {statement(site, 'SIZE')}, symmetry {statement(site, 'SYMMETRY')}")
    assert statement(site, "SIZE") == "0.460 BY 2.380"
    assert statement(site, "SYMMETRY") == "Y"


def test_macros(library):
    cells, text = library
    macros = blocks(text, "MACRO")
    assert set(macros) == {cell.name for cell in cells}
    for cell in cells:
        body = macros[cell.name]
        width, height = statement(body, "SIZE").split(" BY ")
        print(f"{cell.name}: {width} BY {height}, {statement(body, 'CLASS')}")
        sites = float(width) / 0.46
        assert sites == pytest.approx(round(sites)) and round(sites) >= 1
        assert height == "2.380"
        assert statement(body, "CLASS") == CLASSES.get(cell.name, "CORE")


def test_pins(library):
    cells, text = library
    macros = blocks(text, "MACRO")
    for cell in cells:
        pins = blocks(macros[cell.name], "PIN", "  ")
        ports = {label.text: label for label in cell.ports()}
        print(f"{cell.name}: pins {' '.join(pins)}")
        assert set(pins) == set(ports)
        for name, body in pins.items():
            assert statement(body, "DIRECTION") == ports[name].direction.upper()
            assert statement(body, "USE") == ports[name].use.upper()
        for name, use in (("VPWR", "POWER"), ("VGND", "GROUND")):
            assert statement(pins[name], "USE") == use
            assert statement(pins[name], "LAYER") == "met1"


def test_antenna_areas(library):
    cells, text = library
    macros = blocks(text, "MACRO")
    for (cell, pin), area in GATE_AREAS.items():
        body = blocks(macros[cell], "PIN", "  ")[pin]
        print(f"{cell} {pin}: gate area {statement(body, 'ANTENNAGATEAREA')}, by hand {area:.4f}")
        assert float(statement(body, "ANTENNAGATEAREA")) == pytest.approx(area, abs=1e-4)

    # Outputs carry their drain area and no gate, since no cell feeds an output back
    for cell in cells:
        for label in cell.ports():
            if label.direction != "output":
                continue
            body = blocks(macros[cell.name], "PIN", "  ")[label.text]
            print(f"{cell.name} {label.text}: diffusion area {statement(body, 'ANTENNADIFFAREA')}")
            assert float(statement(body, "ANTENNADIFFAREA")) > 0
            assert statement(body, "ANTENNAGATEAREA") is None


def test_pin_without_metal_refused():
    cell = Cell("kuslice__bare", SITE, HEIGHT)
    cell.rect("li1", 0, 0, 20, 20)
    cell.label("li1", "A", 50, 50, 60, 60, port=1, direction="input")
    print("writing a pin whose label has no li1 under it")
    with pytest.raises(ValueError, match="pin A has no li1"):
        macro_text(cell)


# Pin access


def access_cell(met1=None, li=True):
    """A two-site cell whose pin A is one mcon-sized li1 square on the crossing (0.23, 1.19)."""
    cell = row.new_cell("probe", 2)
    x, y = row.track_x(0), row.track_y(3)
    half = row.MCON // 2
    if li:
        cell.rect("li1", x - half, y - half, x + half, y + half)
    cell.label("li1", "A", x - half, y - half, x + half, y + half, port=1, direction="input")
    if met1:
        cell.rect("met1", *met1)
    return cell, (x, y)


def met1_right_of_pad(gap):
    x, y = row.track_x(0), row.track_y(3)
    left = x + PIN_PAD[0] // 2 + gap
    return (left, y - PIN_PAD[1] // 2, left + um(0.14), y + PIN_PAD[1] // 2)


def test_pin_with_one_clear_crossing_passes():
    cell, crossing = access_cell()
    print(f"access points {access_points(cell)}")
    assert access_points(cell) == {"A": [crossing]}
    assert "PIN A" in macro_text(cell)


def test_pin_with_its_crossing_covered_fails():
    x, y = row.track_x(0), row.track_y(3)
    cell, _ = access_cell(met1=(x - um(0.1), y - um(0.1), x + um(0.1), y + um(0.1)))
    assert access_points(cell) == {"A": []}
    with pytest.raises(ValueError, match="kuslice__probe: pin A has no track crossing"):
        macro_text(cell)


def test_met1_just_inside_the_spacing_blocks_the_crossing():
    cell, _ = access_cell(met1=met1_right_of_pad(um(0.135)))
    assert access_points(cell) == {"A": []}
    with pytest.raises(ValueError, match="pin A has no track crossing"):
        macro_text(cell)


def test_met1_at_the_spacing_leaves_the_crossing():
    cell, crossing = access_cell(met1=met1_right_of_pad(um(0.14)))
    assert access_points(cell) == {"A": [crossing]}
    assert "PIN A" in macro_text(cell)


def test_pin_without_li1_fails():
    cell, _ = access_cell(li=False)
    with pytest.raises(ValueError, match="pin A has no li1"):
        macro_text(cell)


def test_rail_blocks_the_crossings_next_to_it():
    # A pad at y = 0.51 or 1.87 um comes 0.125 um from a rail
    cell = row.new_cell("probe", 1)
    x, half = row.track_x(0), row.MCON // 2
    cell.rect("li1", x - half, row.track_y(1) - half, x + half, row.track_y(5) + half)
    cell.label("li1", "A", x - half, row.track_y(1) - half, x + half, row.track_y(5) + half, port=1,
               direction="input")
    assert access_points(cell) == {"A": [(x, row.track_y(line)) for line in (2, 3, 4)]}


def test_every_drawn_cell_has_access(library):
    cells, _ = library
    for name in sorted(GENERATORS):
        points = access_points(GENERATORS[name]())
        print(f"{name}: " + ", ".join(f"{pin} {len(found)}" for pin, found in sorted(points.items())))
        assert all(points.values()), f"{name}: {points}"


def documented_crossings():
    """Rows of the pin access table in doc/cells.rst: (cell, pin) to the count given."""
    text = (Path(__file__).resolve().parents[1] / "doc" / "cells.rst").read_text()
    section = text.split("\nPin access\n----------\n", 1)
    assert len(section) == 2, "doc/cells.rst has no Pin access section"
    body = section[1].split("\n\n.. list-table::", 1)[1].split("\n\n", 2)
    rows = re.findall(r"^   \* - (\S+)\n     - (\S+)\n     - (\d+)\n", body[1] if len(body) > 1 else "", re.M)
    assert rows, "the Pin access table of doc/cells.rst has no rows"
    return {(f"kuslice__{cell}", pin): int(count) for cell, pin, count in rows}


def test_documented_crossings_match_the_cells():
    documented = documented_crossings()
    found = {}
    for name in sorted(GENERATORS):
        for pin, points in access_points(GENERATORS[name]()).items():
            found[name, pin] = len(points)
    print(f"{len(found)} pins, {len(documented)} documented")
    assert documented == found
