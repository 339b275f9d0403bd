# Geometry core tests

import itertools

import klayout.db as kdb
import pytest

from kuslice.gdsout import KLAYOUT_ORIENTATIONS, cut_boxes, klayout_trans
from kuslice.geometry import (ORIENTATIONS, Cell, Label, LayerMapError, Polygon, Rect, Transform, to_um,
                              um)

# (2, 1) placed with an offset of (10, 20), worked by hand
EXPECTED = {
    "R0": (12, 21),
    "R90": (9, 22),
    "R180": (8, 19),
    "R270": (11, 18),
    "MX": (12, 19),
    "MY": (8, 21),
    "MXR90": (11, 22),
    "MYR90": (9, 18),
}


def test_units():
    print("converting um to 5 nm units and back")
    assert um(0.46) == 92
    assert um(2.38) == 476
    assert um(-0.19) == -38
    assert um(0.005) == 1
    assert to_um(476) == pytest.approx(2.38)
    for value in (0.001, 0.0025, 0.4625):
        with pytest.raises(ValueError):
            um(value)


def test_orientations_by_hand():
    assert set(EXPECTED) == set(ORIENTATIONS)
    for name, expected in EXPECTED.items():
        print(f"placing (2, 1) {name} at (10, 20)")
        assert Transform(name, 10, 20).point(2, 1) == expected


def test_composition():
    points = [(0, 0), (2, 1), (-3, 7)]
    for inner_name, outer_name in itertools.product(ORIENTATIONS, repeat=2):
        inner = Transform(inner_name, 3, 5)
        outer = Transform(outer_name, -7, 11)
        both = inner.then(outer)
        for x, y in points:
            assert both.point(x, y) == outer.point(*inner.point(x, y)), (inner_name, outer_name)
    print("composed all 64 pairs")


def test_moved_shapes_stay_normalised():
    rect = Rect("li1", 0, 0, 10, 20)
    label = Label("li1", "A", 0, 0, 10, 20, port=1, direction="input")
    polygon = Polygon("poly", ((0, 0), (10, 0), (10, 20)))
    for name in ORIENTATIONS:
        print(f"moving shapes {name}")
        transform = Transform(name, 5, 5)
        (xa, ya), (xb, yb) = transform.point(0, 0), transform.point(10, 20)
        box = (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))
        for moved in (rect.moved(transform), label.moved(transform)):
            assert (moved.x1, moved.y1, moved.x2, moved.y2) == box
            assert moved.x1 < moved.x2 and moved.y1 < moved.y2
        assert label.moved(transform).text == "A" and label.moved(transform).port == 1
        assert polygon.moved(transform).points == tuple(transform.point(x, y) for x, y in polygon.points)


def test_flatten_instances():
    child = Cell("child", 10, 20)
    child.rect("li1", 0, 0, 10, 20)
    child.label("li1", "inner", 5, 5)
    parent = Cell("parent")
    parent.place(child, "x0", "MX", 100, 50)
    parent.label("li1", "outer", 105, 40)

    # Flatten one level: MX sends (10, 20) to (110, 30)
    print("flattening a child placed MX at (100, 50)")
    shapes, labels = parent.flat()
    assert [(shape.x1, shape.y1, shape.x2, shape.y2) for shape in shapes] == [(100, 30, 110, 50)]
    assert [label.text for label in labels] == ["outer"]

    # Flatten two levels: R90 then sends the box to x -50..-30, y 100..110
    print("flattening the parent placed R90")
    top = Cell("top")
    top.place(parent, "x1", "R90")
    shapes, labels = top.flat()
    assert [(shape.x1, shape.y1, shape.x2, shape.y2) for shape in shapes] == [(-50, 100, -30, 110)]
    assert labels == []


def test_bad_shapes_refused():
    cell = Cell("bad")
    print("refusing a non-integer coordinate and an empty rectangle")
    with pytest.raises(TypeError):
        cell.rect("li1", 0, 0, 1.5, 2)
    with pytest.raises(ValueError):
        cell.rect("li1", 0, 0, 0, 10)
    print("refusing labels on contact and hint layers")
    for layer in ("mcon", "polyc", "nsdm", "areaid_sc"):
        with pytest.raises(LayerMapError):
            cell.label(layer, "A", 0, 0)


def test_klayout_orientations():
    for name in ORIENTATIONS:
        print(f"comparing {name} with KLayout {KLAYOUT_ORIENTATIONS[name]}")
        transform = Transform(name, 10, 20)
        for x, y in ((2, 1), (-3, 7)):
            point = klayout_trans(transform) * kdb.Point(x, y)
            assert (point.x, point.y) == transform.point(x, y)


@pytest.mark.parametrize("layer, region, cut, inset", [
    ("ndiffc", 0.17, 0.17, 0.0),
    ("polyc", 0.17, 0.17, 0.0),
    ("mcon", 0.17, 0.17, 0.0),
    ("via", 0.26, 0.15, 0.055),
    ("via2", 0.28, 0.20, 0.04),
])
def test_cut_boxes(layer, region, cut, inset):
    print(f"cutting a {region} um {layer} region")
    x, y = 100, 200
    side = um(region)
    boxes = cut_boxes(Rect(layer, x, y, x + side, y + side))
    low = um(inset)
    assert boxes == [(x + low, y + low, x + low + um(cut), y + low + um(cut))]


def test_small_cut_region_refused():
    print("refusing regions too small for a cut")
    for layer, side in (("ndiffc", 0.165), ("mcon", 0.165), ("via", 0.25), ("via2", 0.27)):
        with pytest.raises(ValueError):
            cut_boxes(Rect(layer, 0, 0, um(side), um(side)))
