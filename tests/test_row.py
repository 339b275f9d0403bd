# Row template

import klayout.db as kdb
import pytest

from kuslice import lef, row
from kuslice.cells import GENERATORS


def test_track_landing_found_and_missed():
    x, y = row.track_x(2), row.track_y(3)
    half = row.MCON // 2
    exact = kdb.Region(kdb.Box(x - half, y - half, x + half, y + half))
    print(f"crossing ({x}, {y})")
    assert row.on_track(exact) == [(x, y)]
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        shifted = kdb.Region(kdb.Box(x - half + dx, y - half + dy, x + half + dx, y + half + dy))
        assert row.on_track(shifted) == []


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_signal_pins_land_on_tracks(name):
    cell = GENERATORS[name]()
    shapes, labels = cell.flat()
    li = lef._region(shapes, "li1")
    for label in labels:
        if label.port and label.layer == "li1":
            net = lef._touching(li, (label.x1, label.y1, label.x2, label.y2))
            landings = row.on_track(net)
            print(f"{name} {label.text}: {len(landings)} track crossings")
            assert landings, f"{name} pin {label.text} has no li1 landing on a track crossing"


def test_pin_patch_out_of_reach_refused():
    cell = row.new_cell("probe_1", 2)
    with pytest.raises(ValueError, match="out of reach"):
        row.pin_patch(cell, 0, 3, (0, 0, 34, 34))
