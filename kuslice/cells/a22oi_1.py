# Two-by-two AND-OR-invert

from .. import row
from ..geometry import um
from ..row import (CUT, CUT_SPACE, CUT_TO_GATE, DIFF_EDGE, DIFF_OVER_CUT, DIFF_OVER_CUT_END, HEIGHT,
                   LI_OVER_CUT_END, LI_SPACE, LI_WIDTH, NDIFF_BOTTOM, PC_TO_NDIFF, PC_TO_PDIFF, PDIFF_TOP,
                   POLY_EDGE, POLY_ENDCAP, POLY_OVER_CUT, POLY_SPACE, POLY_WIDTH)

SITES = 6
WN = um(0.42)
WP = um(0.79)

HALF = CUT // 2
PAD = CUT + 2 * POLY_OVER_CUT

# The four poly pads share the single contact level of the channel, so each pad
# keeps the poly spacing to its neighbours and to the gate columns beside it. At
# 5 sites that leaves the middle track within li spacing of the A1 and B1
# contacts and puts the Y crossing on the B1 track, so B1 has no landing. The
# cell is drawn at 6 sites, with Y crossing the channel on a track of its own.


def columns(width):
    """x of every poly contact centre, gate and diffusion contact column."""
    x = {}

    # Put the input contacts on tracks 1, 2, 3 and 5 and the Y strip on track 4
    x["a1"] = row.track_x(2)
    x["a2"] = min(row.track_x(1), x["a1"] - PAD - POLY_SPACE)
    x["b1"] = max(row.track_x(3), x["a1"] + PAD + POLY_SPACE)
    x["y"] = row.track_x(4)
    x["b2"] = min(row.track_x(5), width - POLY_EDGE - POLY_OVER_CUT - HALF)
    if min(x["y"] - x["b1"], x["b2"] - x["y"]) < CUT + LI_SPACE:
        raise ValueError("a22oi_1: the Y strip is too close to a B contact")

    # Centre the first three gates on their contacts, the last one right of Y
    x["g0"] = x["a2"] - POLY_WIDTH // 2
    x["g1"] = x["a1"] - POLY_WIDTH // 2
    x["g2"] = x["b1"] - POLY_WIDTH // 2
    x["g3"] = x["y"] + HALF + CUT_TO_GATE
    if x["g3"] < x["b1"] + HALF + POLY_OVER_CUT + POLY_SPACE:
        raise ValueError("a22oi_1: the B2 gate is too close to the B1 pad")

    # Place the contact columns, which hold up, VPWR, up, Y and up in the p row
    x["c0"] = x["g0"] - CUT_TO_GATE - CUT
    x["c1"] = (x["g0"] + POLY_WIDTH + x["g1"]) // 2 - HALF
    x["c2"] = (x["g1"] + POLY_WIDTH + x["g2"]) // 2 - HALF
    x["c3"] = x["y"] - HALF
    x["c4"] = x["g3"] + POLY_WIDTH + CUT_TO_GATE
    for gate, column in (("g0", "c1"), ("g1", "c2"), ("g2", "c3")):
        if x[column] - x[gate] - POLY_WIDTH < CUT_TO_GATE:
            raise ValueError(f"a22oi_1: contact {column} is too close to gate {gate}")
    x["left"] = x["c0"] - DIFF_OVER_CUT
    x["right"] = x["c4"] + CUT + DIFF_OVER_CUT
    if x["left"] < DIFF_EDGE or x["right"] > width - DIFF_EDGE:
        raise ValueError(f"a22oi_1 needs more than {SITES} sites")
    return x


def build():
    cell = row.new_cell("a22oi_1", SITES)
    cell.cell_class = "CORE"
    x = columns(cell.width)

    # Set the levels of the rows and the channel
    n_top = NDIFF_BOTTOM + WN
    p_bottom = PDIFF_TOP - WP
    n_cut = max(NDIFF_BOTTOM + DIFF_OVER_CUT_END, LI_WIDTH // 2 + LI_SPACE + LI_OVER_CUT_END)
    p_low = p_bottom + DIFF_OVER_CUT_END
    p_high = PDIFF_TOP - DIFF_OVER_CUT_END - CUT
    pc_level = n_top + PC_TO_NDIFF
    if pc_level + CUT > p_bottom - PC_TO_PDIFF:
        raise ValueError("a22oi_1: the poly contacts do not fit the channel")

    # Draw diffusion and the full gates
    cell.rect("ndiff", x["left"], NDIFF_BOTTOM, x["right"], n_top)
    cell.rect("pdiff", x["left"], p_bottom, x["right"], PDIFF_TOP)
    row.implants(cell)
    for gate in ("g0", "g1", "g2", "g3"):
        cell.rect("poly", x[gate], NDIFF_BOTTOM - POLY_ENDCAP, x[gate] + POLY_WIDTH, PDIFF_TOP + POLY_ENDCAP)

    # Contact the n row: VGND at both ends, Y in the middle
    for column in ("c0", "c2", "c4"):
        row.contact(cell, "ndiffc", x[column] + HALF, n_cut + HALF)

    # Contact the p row: two cuts on up, one on VPWR and one on Y
    p_second = p_low + CUT + CUT_SPACE
    for column in ("c0", "c2", "c4"):
        for level in (p_low, p_second):
            row.contact(cell, "pdiffc", x[column] + HALF, level + HALF)
    row.contact(cell, "pdiffc", x["c1"] + HALF, p_high + HALF)
    row.contact(cell, "pdiffc", x["c3"] + HALF, p_low + HALF)

    # Place the poly contacts at the foot of the channel
    y = pc_level + HALF
    row.poly_contact(cell, x["a2"], y)
    row.poly_contact(cell, x["a1"], y)
    row.poly_contact(cell, x["b1"], y)
    row.poly_contact(cell, x["b2"], y, pad_left=x["g3"])

    # Tie VGND and VPWR
    n_li_top = n_cut + CUT + LI_OVER_CUT_END
    for column in ("c0", "c4"):
        cell.rect("li1", x[column], 0, x[column] + CUT, n_li_top)
    cell.rect("li1", x["c1"], p_high - LI_OVER_CUT_END, x["c1"] + CUT, HEIGHT)

    # Join up: under the VPWR contact to the left, over the Y contact to the right
    low_top = p_low + CUT + LI_OVER_CUT_END
    high_top = p_second + CUT + LI_OVER_CUT_END
    cell.rect("li1", x["c0"], p_low - LI_OVER_CUT_END, x["c0"] + CUT, high_top)
    cell.rect("li1", x["c0"], low_top - LI_WIDTH, x["c2"] + CUT, low_top)
    if p_high - LI_OVER_CUT_END - low_top < LI_SPACE:
        raise ValueError("a22oi_1: up passes too close under the VPWR contact")
    over_top = HEIGHT - LI_WIDTH // 2 - LI_SPACE
    over = (over_top - LI_WIDTH, over_top)
    if over[0] - low_top < LI_SPACE:
        raise ValueError("a22oi_1: up passes too close over the Y contact")
    for column in ("c2", "c4"):
        cell.rect("li1", x[column], p_low - LI_OVER_CUT_END, x[column] + CUT, over[1])
    cell.rect("li1", x["c2"], over[0], x["c4"] + CUT, over[1])

    # Join Y from its n contact along the n row and up the track 4 strip
    cell.rect("li1", x["c2"], n_cut - LI_OVER_CUT_END, x["c2"] + CUT, n_li_top)
    cell.rect("li1", x["c2"], n_cut, x["c3"] + CUT, n_cut + CUT)
    y_strip = cell.rect("li1", x["c3"], n_cut, x["c3"] + CUT, low_top)
    if pc_level - LI_OVER_CUT_END - n_li_top < LI_SPACE:
        raise ValueError("a22oi_1: the n contacts are too close to the poly contacts")

    # Give the inputs a landing on the routing tracks
    pad = (pc_level - LI_OVER_CUT_END, pc_level + CUT + LI_OVER_CUT_END)
    li = {name: (x[name] - HALF, pad[0], x[name] + HALF, pad[1]) for name in ("a1", "a2", "b1", "b2")}
    for name, column in (("a2", 1), ("a1", 2), ("b1", 3), ("b2", 5)):
        row.pin_patch(cell, column, 2, li[name])

    # Label pins
    cell.label("li1", "A1", *li["a1"], port=1, direction="input")
    cell.label("li1", "A2", *li["a2"], port=1, direction="input")
    cell.label("li1", "B1", *li["b1"], port=1, direction="input")
    cell.label("li1", "B2", *li["b2"], port=1, direction="input")
    cell.label("li1", "Y", y_strip.x1, y_strip.y1, y_strip.x2, y_strip.y2, port=1, direction="output")
    return row.finish(cell)
