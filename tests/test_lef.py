# LEF writer tests

import re

import pytest

from kuslice.build import build_cells
from kuslice.cells import GENERATORS
from kuslice.geometry import Cell
from kuslice.lef import library_text, macro_text
from kuslice.row import HEIGHT, SITE

CLASSES = {"kuslice__tap_1": "CORE WELLTAP", "kuslice__fill_1": "CORE SPACER",
           "kuslice__fill_2": "CORE SPACER"}

# Gate length 0.15 um times the n and p widths of each gate on the pin
GATE_AREAS = {
    ("kuslice__nand3_1", "A"): 0.42 * 0.15 + 0.79 * 0.15,
    ("kuslice__latbit_1", "D"): 0.36 * 0.15 + 0.42 * 0.15,
    ("kuslice__a22oi_1", "A1"): 0.42 * 0.15 + 0.79 * 0.15,
}

# wgate_1 CLK reaches half of its six gates through the cell's met1 strap
GATE_AREAS[("kuslice__wgate_1", "CLK")] = (2 * 0.36 + 4 * 0.42) * 0.15

# Q drives the latch's own feedback gate, so its pin carries that gate too
OUTPUT_GATE_AREAS = {("kuslice__latbit_1", "Q"): 0.36 * 0.15 + 0.42 * 0.15}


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

    # Outputs carry their drain area, and gate area only where noted
    for cell in cells:
        for label in cell.ports():
            if label.direction != "output":
                continue
            body = blocks(macros[cell.name], "PIN", "  ")[label.text]
            print(f"{cell.name} {label.text}: diffusion area {statement(body, 'ANTENNADIFFAREA')}")
            assert float(statement(body, "ANTENNADIFFAREA")) > 0
            gate = statement(body, "ANTENNAGATEAREA")
            expected = OUTPUT_GATE_AREAS.get((cell.name, label.text))
            if expected is None:
                assert gate is None
            else:
                assert float(gate) == pytest.approx(expected, abs=1e-4)


def test_pin_without_metal_refused():
    cell = Cell("kuslice__bare", SITE, HEIGHT)
    cell.rect("li1", 0, 0, 20, 20)
    cell.label("li1", "A", 50, 50, 60, 60, port=1, direction="input")
    print("writing a pin whose label has no li1 under it")
    with pytest.raises(ValueError, match="pin A has no li1"):
        macro_text(cell)
