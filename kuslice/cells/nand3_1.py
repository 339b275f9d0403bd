# Three-input NAND

from .. import row
from ..geometry import um
from ..row import (CUT, HEIGHT, LI_OVER_CUT_END, LI_SPACE, LI_WIDTH, PC_TO_NDIFF, PC_TO_PDIFF,
                   POLY_EDGE, POLY_OVER_CUT, POLY_SPACE)

SITES = 4
WN = um(0.42)
WP = um(0.79)


def build():
    cell = row.new_cell("nand3_1", SITES)
    cell.cell_class = "CORE"
    half = CUT // 2

    # Place the stack: n row Y-A-B-C-VGND, p row VPWR-A-Y-B-VPWR-C-Y
    gaps = ["c", "c"]
    stack = row.Stack(gaps, (cell.width - row.Stack.span(gaps)) // 2)
    n_top = row.NDIFF_BOTTOM + WN
    p_bottom = row.PDIFF_TOP - WP

    # Keep the n contacts low, clear of the VGND rail's li1, so that the poly
    # contacts above them can sit at the foot of the channel
    n_y = max(row.NDIFF_BOTTOM + row.DIFF_OVER_CUT_END, LI_WIDTH // 2 + LI_SPACE + LI_OVER_CUT_END) + half
    p_high = row.diff_cuts(p_bottom, row.PDIFF_TOP, count=1, where="top")[0]
    p_low = row.diff_cuts(p_bottom, row.PDIFF_TOP, count=1, where="bottom")[0]
    row.draw_stack(cell, stack, WN, WP, {0: [n_y], 3: [n_y]}, {0: [p_high], 1: [p_low], 2: [p_high], 3: [p_low]})
    row.implants(cell)

    # Tie the supplies
    n_li = (n_y - half - LI_OVER_CUT_END, n_y + half + LI_OVER_CUT_END)
    p_li_low = (p_low - half - LI_OVER_CUT_END, p_low + half + LI_OVER_CUT_END)
    row.li_column(cell, stack, 3, 0, n_li[1])
    for column in (0, 2):
        row.li_column(cell, stack, column, p_high - half - LI_OVER_CUT_END, HEIGHT)

    # Place the input contacts at the foot of the channel: A left of its gate,
    # B on its gate, C right of its gate
    pc_level = n_top + PC_TO_NDIFF
    if pc_level + CUT > p_bottom - PC_TO_PDIFF:
        raise ValueError("nand3_1: the poly contacts do not fit the channel")
    y = pc_level + half
    pad = (y - half - LI_OVER_CUT_END, y + half + LI_OVER_CUT_END)
    gate_a, gate_b, gate_c = stack.gates
    x_a = POLY_EDGE + POLY_OVER_CUT + half
    row.poly_contact(cell, x_a, y, pad_right=gate_a[1])
    x_b = (gate_b[0] + gate_b[1]) // 2
    row.poly_contact(cell, x_b, y)
    x_c = cell.width - POLY_EDGE - POLY_OVER_CUT - half
    row.poly_contact(cell, x_c, y, pad_left=gate_c[0])
    if gate_a[1] + POLY_SPACE > x_b - half - POLY_OVER_CUT or x_b + half + POLY_OVER_CUT + POLY_SPACE > gate_c[0]:
        raise ValueError("nand3_1: the B contact pad is too close to a neighbouring gate")

    # Join Y through the gap between the A and B pads
    y_left = x_a + half + LI_SPACE
    y_right = y_left + LI_WIDTH
    if y_right + LI_SPACE > x_b - half:
        raise ValueError("nand3_1: no room for Y between the A and B contacts")
    if pad[0] - n_li[1] < LI_SPACE:
        raise ValueError("nand3_1: the n contacts are too close to the poly contacts")
    row.li_column(cell, stack, 0, *n_li)
    cell.rect("li1", stack.cuts[0], n_li[0], y_right, n_li[1])
    y_strip = cell.rect("li1", y_left, n_li[0], y_right, p_li_low[0] + LI_WIDTH)
    cell.rect("li1", y_left, p_li_low[0], stack.cuts[3] + CUT, p_li_low[0] + LI_WIDTH)
    for column in (1, 3):
        row.li_column(cell, stack, column, *p_li_low)
    if p_high - half - LI_OVER_CUT_END - (p_li_low[0] + LI_WIDTH) < LI_SPACE:
        raise ValueError("nand3_1: Y passes too close under the VPWR contacts")

    # Give every pin a landing on the routing tracks
    pads = {"A": (x_a, 0), "B": (x_b, 2), "C": (x_c, 3)}
    for x, column in pads.values():
        row.pin_patch(cell, column, 2, (x - half, pad[0], x + half, pad[1]))
    row.pin_patch(cell, 1, 4, (stack.cuts[1], p_li_low[0], stack.cuts[1] + CUT, p_li_low[1]))

    # Label pins
    for name, (x, _) in pads.items():
        cell.label("li1", name, x - half, pad[0], x + half, pad[1], port=1, direction="input")
    cell.label("li1", "Y", y_strip.x1, y_strip.y1, y_strip.x2, y_strip.y2, port=1, direction="output")
    return row.finish(cell)

