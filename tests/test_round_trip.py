# Round trip through Magic

import shutil

import klayout.db as kdb
import pytest

from kuslice.build import build_cells
from kuslice.cells import GENERATORS
from kuslice.geometry import Cell
from kuslice.magout import mag_text
from kuslice.roundtrip import ToolError, compare_gds, extract_devices, round_trip, stream_mag

CELLS = sorted(GENERATORS)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"drawing {len(CELLS)} cells into {out}")
    build_cells(CELLS, out)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_round_trip_is_empty(built, cell, tmp_path):
    print(f"round trip of {cell}")
    differences = round_trip(cell, built / "mag", built / "gds" / f"{cell}.gds", tmp_path)
    assert differences == []


def test_mag_has_no_gds_pointer(built):
    for cell in CELLS:
        text = (built / "mag" / f"{cell}.mag").read_text()
        assert "GDS_FILE" not in text and "GDS_START" not in text


def test_transistors_are_standard_cell_types(built):
    text = (built / "mag" / "kuslice__nand3_1.mag").read_text()
    assert "<< scnmos >>" in text and "<< scpmoshvt >>" in text
    assert "<< nmos >>" not in text and "<< pmos >>" not in text and "<< scpmos >>" not in text


@pytest.mark.parametrize("cell", CELLS)
def test_hvtp_band_is_a_mask_hint(built, cell):
    # One band from the nwell edge to the top edge, full width, in every cell
    text = (built / "mag" / f"{cell}.mag").read_text()
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.top_cell()
    band = kdb.Region(top.begin_shapes_rec(layout.layer(78, 44))).merged()
    outline = kdb.Region(top.begin_shapes_rec(layout.layer(235, 4))).bbox()
    boxes = [polygon.bbox() for polygon in band.each()]
    print(f"{cell}: hvtp {boxes}")
    assert len(boxes) == 1 and list(band.each())[0].is_box()
    hint = [line for line in text.splitlines() if line.startswith("string MASKHINTS_HVTP ")]
    assert len(hint) == 1
    x1, y1, x2, y2 = (int(word) for word in hint[0].split()[2:])
    box = boxes[0]
    assert (box.left, box.right) == (0, outline.right)
    assert (round(box.bottom * layout.dbu, 3), round(box.top * layout.dbu, 3)) == (1.175, 2.38)
    # Magic's units are layout units at magscale 1 2
    assert round(layout.dbu, 6) == 0.005
    assert (x1, y1, x2, y2) == (box.left, box.bottom, box.right, box.top)


# Planted differences


def _copy_gds(built, cell, tmp_path):
    path = tmp_path / f"{cell}.gds"
    shutil.copy(built / "gds" / f"{cell}.gds", path)
    layout = kdb.Layout()
    layout.read(str(path))
    return path, layout, layout.top_cell()


def _magic_gds(built, cell, tmp_path):
    theirs = tmp_path / "magic.gds"
    stream_mag(built / "mag", cell, theirs, tmp_path / "stream")
    return theirs


def test_extra_shape_is_caught(built, tmp_path):
    cell = "kuslice__nand3_1"
    theirs = _magic_gds(built, cell, tmp_path)
    path, layout, top = _copy_gds(built, cell, tmp_path)
    top.shapes(layout.layer(69, 20)).insert(kdb.Box(100, 100, 160, 160))
    layout.write(str(path))
    differences = compare_gds(path, theirs)
    print(differences)
    assert any(line.startswith("layer 69/20: XOR") for line in differences)


def test_moved_label_is_caught(built, tmp_path):
    cell = "kuslice__nand3_1"
    theirs = _magic_gds(built, cell, tmp_path)
    path, layout, top = _copy_gds(built, cell, tmp_path)
    moved = False
    for shape in top.shapes(layout.layer(67, 5)).each():
        if shape.is_text() and shape.text.string == "A":
            shape.text = kdb.Text("A", kdb.Trans(shape.text.x + 1, shape.text.y))
            moved = True
    assert moved
    layout.write(str(path))
    differences = compare_gds(path, theirs)
    print(differences)
    assert any(line.startswith("layer 67/5: labels") for line in differences)
    assert not any("XOR" in line for line in differences)


def test_changed_device_type_is_caught(built, tmp_path):
    cell = "kuslice__nand3_1"
    mag = tmp_path / "mag"
    mag.mkdir()
    text = (built / "mag" / f"{cell}.mag").read_text()
    (mag / f"{cell}.mag").write_text(text.replace("<< scnmos >>", "<< nmoslvt >>"))
    from_mag = extract_devices(mag, cell, tmp_path / "from_mag")
    from_gds = extract_devices(built / "gds" / f"{cell}.gds", cell, tmp_path / "from_gds")
    print(from_mag)
    assert any("nfet_01v8_lvt" in device[0] for device in from_mag)
    assert from_mag != from_gds


# Missing and garbled inputs


def test_missing_mag_fails(tmp_path):
    (tmp_path / "mag").mkdir()
    with pytest.raises(ToolError):
        stream_mag(tmp_path / "mag", "kuslice__nokit_1", tmp_path / "out.gds", tmp_path / "stream")


def test_missing_or_garbled_gds_fails(built, tmp_path):
    ours = built / "gds" / "kuslice__tap_1.gds"
    with pytest.raises(ToolError):
        compare_gds(tmp_path / "absent.gds", ours)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(ours.read_bytes()[:100])
    with pytest.raises(Exception):
        compare_gds(garbled, ours)


def test_other_top_cell_is_a_difference(built):
    differences = compare_gds(built / "gds" / "kuslice__fill_1.gds", built / "gds" / "kuslice__fill_2.gds")
    assert differences and differences[0].startswith("top cell")


# Paint types of the .mag writer


def _pfet_cell(marker, band):
    cell = Cell("kuslice__probe", 92, 476)
    cell.rect("pdiff", 10, 300, 80, 400)
    cell.rect("poly", 40, 280, 70, 420)
    if marker:
        cell.rect("areaid_sc", 0, 0, 92, 476)
    if band:
        cell.rect("hvtp", 0, 235, 92, 476)
    return cell


def test_pfet_paint_types():
    print("painting a pfet with and without the marker and the band")
    assert "<< scpmoshvt >>" in mag_text(_pfet_cell(True, True))
    standard = mag_text(_pfet_cell(True, False))
    assert "<< scpmos >>" in standard and "scpmoshvt" not in standard
    plain = mag_text(_pfet_cell(False, False))
    assert "<< pmos >>" in plain and "scpmos" not in plain


def test_hvt_pfet_outside_the_marker_is_refused():
    with pytest.raises(ValueError, match="outside areaid.standardc"):
        mag_text(_pfet_cell(False, True))
