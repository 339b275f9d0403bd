# Write clock gate

from .. import row
from ..geometry import um
from ..row import (CUT, CUT_TO_GATE, DIFF_EDGE, DIFF_OVER_CUT, DIFF_SPACE, HEIGHT, LI_EDGE, LI_OVER_CUT_END,
                   LI_SPACE, LI_WIDTH, MCON, MET1_OVER_MCON, NDIFF_BOTTOM, PC_TO_NDIFF, PC_TO_PDIFF, PDIFF_TOP,
                   POLY_ENDCAP, POLY_OVER_CUT, POLY_OVER_CUT_END, POLY_SPACE, POLY_WIDTH)
from ..rules import default_rules

SITES = 13
WN = um(0.36)
WN_OUT = um(0.42)
WP = um(0.42)
WP_OUT = um(0.79)

ACCESS_PAD = row.PIN_PAD[0]
HALF = CUT // 2

# The latch has CLK on its p gate and clk_b on its n gate left of the en_b
# strip, and the reverse right of it. clk_b crosses under the strip in poly.
# CLK crosses over it in one met1 strap, which runs on over the en and gclk_b
# outputs to the nand, because li1 and poly cannot bring CLK out of the latch
# on the side where en_b leaves it, and the nand needs CLK there beside en.


def contact(cell, layer, x, y):
    """A licon or mcon square with its lower left corner at (x, y)."""
    return row.contact(cell, layer, x + HALF, y + HALF)


def poly_contact(cell, x, y, wide=False):
    """A poly contact with its lower left corner at (x, y) and no li pad; returns the poly pad."""
    return row.poly_contact(cell, x + HALF, y + HALF, wide=wide, li=False)


def build():
    cell = row.new_cell("wgate_1", SITES)
    cell.cell_class = "CORE"
    rules = default_rules()
    poly_to_diff = rules.units("poly.4")
    pdiff_overhang = rules.units("poly.7", ["*pdiff,rpdiff", "pfet,scpfet,ppu"])
    met1_space = rules.units("met1.2")
    met1_end = rules.units("met1.5")

    # Set the levels of both diffusion rows and of the channel between them
    n_top = NDIFF_BOTTOM + WN
    n_top_out = NDIFF_BOTTOM + WN_OUT
    p_bottom = PDIFF_TOP - WP
    p_bottom_out = PDIFF_TOP - WP_OUT
    n_cut = max(NDIFF_BOTTOM + DIFF_OVER_CUT, LI_WIDTH // 2 + LI_SPACE + LI_OVER_CUT_END)
    p_cut = min(PDIFF_TOP - DIFF_OVER_CUT - CUT, HEIGHT - LI_WIDTH // 2 - LI_SPACE - LI_OVER_CUT_END - CUT)
    p_cut_low = p_cut - CUT - row.CUT_SPACE
    n_li = (n_cut - LI_OVER_CUT_END, n_cut + CUT + LI_OVER_CUT_END)
    p_li = (p_cut - LI_OVER_CUT_END, p_cut + CUT + LI_OVER_CUT_END)
    low = n_top + PC_TO_NDIFF
    low_out = n_top_out + PC_TO_NDIFF
    high = p_bottom - PC_TO_PDIFF - CUT
    track_low = (n_li[1] + LI_SPACE, n_li[1] + LI_SPACE + LI_WIDTH)
    gate_low = track_low[1] + LI_SPACE
    gate_top = row.track_y(3) + MCON // 2
    clk_line = (row.track_y(4) - MCON // 2, row.track_y(4) + MCON // 2)
    if gate_low > row.track_y(3) - MCON // 2 or gate_top + LI_SPACE > clk_line[0]:
        raise ValueError("wgate_1: GATE does not fit between clk_b and CLK on its track")
    if clk_line[1] + LI_SPACE > p_li[0] or p_cut_low - DIFF_OVER_CUT < p_bottom_out:
        raise ValueError("wgate_1: the p contacts do not fit their rows")
    if high + CUT + LI_OVER_CUT_END > clk_line[1] or low_out + CUT + POLY_OVER_CUT > p_bottom_out - PC_TO_PDIFF:
        raise ValueError("wgate_1: the poly contacts do not fit the channel")

    # Place the left end: clk_b output, CLK and GATE inputs
    k0 = DIFF_EDGE + DIFF_OVER_CUT
    c1 = k0 + CUT + CUT_TO_GATE
    k1 = c1 + POLY_WIDTH + CUT_TO_GATE
    strip = LI_EDGE
    c1_pc = strip + LI_WIDTH + LI_SPACE
    c2 = max(k1 + CUT + CUT_TO_GATE, c1_pc + CUT + POLY_OVER_CUT + POLY_SPACE)
    c1_pc_y = gate_low + LI_OVER_CUT_END
    gate_pc = c1_pc + CUT + POLY_OVER_CUT + POLY_SPACE + POLY_OVER_CUT
    if c1_pc - POLY_OVER_CUT > c1 + POLY_WIDTH or gate_pc - POLY_OVER_CUT > c2 + POLY_WIDTH:
        raise ValueError("wgate_1: a left poly contact misses its gate")
    gate_li_left = gate_pc - LI_OVER_CUT_END
    gate_track = next(x for x in map(row.track_x, range(SITES)) if x - MCON // 2 >= gate_li_left)
    gate_li_right = max(gate_pc + CUT + LI_OVER_CUT_END, gate_track + MCON // 2)
    gate_pad_right = gate_pc + CUT + POLY_OVER_CUT

    # Place the split clock columns and the riser that takes clk_b between them
    s1_pc = max(gate_li_right + LI_SPACE, gate_pad_right + POLY_SPACE + POLY_OVER_CUT_END)
    s1 = s1_pc - POLY_OVER_CUT_END
    clk_pad_right = s1_pc + CUT + POLY_OVER_CUT
    riser = clk_pad_right + POLY_SPACE
    s2_pc = riser + POLY_WIDTH + POLY_SPACE + POLY_OVER_CUT
    s2_right = s2_pc + CUT + POLY_OVER_CUT
    s2 = s2_right - POLY_WIDTH
    s2_pad_top = low_out + CUT + POLY_OVER_CUT_END
    cross = (s2_pad_top + POLY_SPACE, s2_pad_top + POLY_SPACE + POLY_WIDTH)
    lower = (low + CUT + POLY_OVER_CUT - POLY_WIDTH, low + CUT + POLY_OVER_CUT)
    if cross[1] + poly_to_diff > p_bottom or low + CUT + POLY_OVER_CUT + POLY_SPACE > high - POLY_OVER_CUT_END:
        raise ValueError("wgate_1: the clock crossing does not fit the channel")

    # Land CLK's strap clear of GATE's crossing
    strap_x = max(s1_pc, gate_track + ACCESS_PAD // 2 + met1_space + MET1_OVER_MCON)
    clk_li_right = max(s1_pc + CUT, strap_x + MCON)
    en_b_x = clk_li_right + LI_SPACE
    if en_b_x + CUT + LI_SPACE > s2_pc or en_b_x < s1 + POLY_WIDTH + CUT_TO_GATE:
        raise ValueError("wgate_1: no room for the en_b strip between the clock columns")

    # Place the hold gate clear of both pads, then the en inverter
    c5 = s2_right + POLY_SPACE
    c5_pad_right = c5 + CUT + 2 * POLY_OVER_CUT
    c6 = max(c5 + POLY_WIDTH + 2 * CUT_TO_GATE + CUT, c5_pad_right + POLY_SPACE)
    k5 = c5 + POLY_WIDTH + (c6 - c5 - POLY_WIDTH - CUT) // 2
    c6_pc = c6 + POLY_WIDTH // 2 - CUT // 2
    if c6_pc - POLY_OVER_CUT_END < c5 + POLY_WIDTH + POLY_SPACE:
        raise ValueError("wgate_1: the en_b pad is too close to the hold gate")
    k6 = c6 + POLY_WIDTH + CUT_TO_GATE
    en_strip = c6_pc + CUT + LI_SPACE
    a_end = k6 + CUT + DIFF_OVER_CUT

    # Hand en to the nand in poly, from a contact in the diffusion break
    en_pc = c6 + POLY_WIDTH + POLY_SPACE + POLY_OVER_CUT
    b0 = max(a_end + DIFF_SPACE, en_pc + CUT + LI_SPACE - DIFF_OVER_CUT)
    if en_pc > en_strip + LI_WIDTH:
        raise ValueError("wgate_1: the en contact does not reach the en strip")

    # Place the nand and the output inverter
    k7 = b0 + DIFF_OVER_CUT
    c7 = k7 + CUT + CUT_TO_GATE
    k8 = c7 + POLY_WIDTH + CUT_TO_GATE
    c8 = k8 + CUT + CUT_TO_GATE
    c8_pc = c8 + POLY_WIDTH // 2 - CUT // 2
    c9_pc = c8_pc + CUT + 2 * POLY_OVER_CUT + POLY_SPACE
    c9 = max(c8 + POLY_WIDTH + poly_to_diff + pdiff_overhang, c9_pc + CUT // 2 - POLY_WIDTH // 2)
    step = c9 - pdiff_overhang
    if c9 > c9_pc + CUT + POLY_OVER_CUT:
        raise ValueError("wgate_1: the output gate misses its poly contact")
    k9 = c8 + POLY_WIDTH + CUT_TO_GATE
    k10 = max(c9 + POLY_WIDTH + CUT_TO_GATE, c9_pc + CUT + LI_SPACE)
    b_end = k10 + CUT + DIFF_OVER_CUT
    out_track = next(x for x in map(row.track_x, range(SITES)) if x - MCON // 2 >= k10)
    if b_end + DIFF_EDGE > cell.width or out_track + MCON // 2 + LI_EDGE > cell.width:
        raise ValueError(f"wgate_1 needs more than {SITES} sites")

    # Draw diffusion: the latch, then the nand and the output inverter with its wide pfet
    cell.rect("ndiff", DIFF_EDGE, NDIFF_BOTTOM, a_end, n_top)
    cell.rect("pdiff", DIFF_EDGE, p_bottom, a_end, PDIFF_TOP)
    cell.rect("ndiff", b0, NDIFF_BOTTOM, b_end, n_top_out)
    cell.rect("pdiff", b0, p_bottom, b_end, PDIFF_TOP)
    cell.rect("pdiff", step, p_bottom_out, b_end, PDIFF_TOP)
    row.implants(cell)

    # Draw the full gates
    bottom = NDIFF_BOTTOM - POLY_ENDCAP
    top = PDIFF_TOP + POLY_ENDCAP
    for x in (c1, c2, c5, c6, c7, c8, c9):
        cell.rect("poly", x, bottom, x + POLY_WIDTH, top)

    # Draw the split clock columns and clk_b over the riser
    poly_contact(cell, s1_pc, low, wide=True)
    cell.rect("poly", s1, bottom, s1 + POLY_WIDTH, lower[1])
    cell.rect("poly", s1_pc, lower[0], riser + POLY_WIDTH, lower[1])
    cell.rect("poly", riser, lower[0], riser + POLY_WIDTH, cross[1])
    cell.rect("poly", riser, cross[0], s2_right, cross[1])
    cell.rect("poly", s2, cross[0], s2_right, top)
    s1_pad = poly_contact(cell, s1_pc, high)
    cell.rect("poly", s1, s1_pad.y1, s1 + POLY_WIDTH, top)
    s2_pad = poly_contact(cell, s2_pc, low_out)
    cell.rect("poly", s2, bottom, s2_right, s2_pad.y2)

    # Place the other poly contacts
    poly_contact(cell, c1_pc, c1_pc_y)
    poly_contact(cell, gate_pc, gate_low)
    poly_contact(cell, c5 + POLY_OVER_CUT, low)
    poly_contact(cell, c6_pc, high, wide=True)
    en_pad = poly_contact(cell, en_pc, low_out)
    cell.rect("poly", en_pad.x2 - POLY_WIDTH, low_out, c7, low_out + POLY_WIDTH)
    poly_contact(cell, c8_pc, low_out)
    poly_contact(cell, c9_pc, low_out)

    # Draw the diffusion contacts
    for x in (k0, k1, en_b_x, k5, k6, k7, k9, k10):
        contact(cell, "ndiffc", x, n_cut)
    for x in (k0, k1, en_b_x, k5, k6, k7, k8, k9, k10):
        contact(cell, "pdiffc", x, p_cut)
    contact(cell, "pdiffc", k10, p_cut_low)

    # Tie the supplies
    for x in (k1, k5, k9):
        cell.rect("li1", x, 0, x + CUT, n_li[1])
        cell.rect("li1", x, p_li[0], x + CUT, HEIGHT)
    cell.rect("li1", k7, p_li[0], k7 + CUT, HEIGHT)

    # Join clk_b along the left edge and the low track
    cell.rect("li1", k0, n_li[0], k0 + CUT, n_li[1])
    cell.rect("li1", k0, p_li[0], k0 + CUT, p_li[1])
    cell.rect("li1", strip, n_li[0], strip + LI_WIDTH, p_li[1])
    cell.rect("li1", strip, track_low[0], s1_pc + CUT, track_low[1])
    cell.rect("li1", s1_pc, low - LI_OVER_CUT_END, s1_pc + CUT, low + CUT + LI_OVER_CUT_END)

    # Join CLK on the pin's track
    cell.rect("li1", c1_pc, gate_low, c1_pc + CUT, clk_line[1])
    cell.rect("li1", c1_pc, clk_line[0], clk_li_right, clk_line[1])
    cell.rect("li1", s1_pc, high - LI_OVER_CUT_END, s1_pc + CUT, clk_line[1])
    cell.rect("li1", s1_pc, high, clk_li_right, high + CUT)

    # Draw GATE's pad out to its crossing
    cell.rect("li1", gate_li_left, gate_low, gate_li_right, gate_top)

    # Join en_b along the high track
    cell.rect("li1", en_b_x, n_li[0], en_b_x + CUT, p_li[1])
    cell.rect("li1", en_b_x, high, c6_pc + CUT, high + CUT)
    cell.rect("li1", c6_pc, high - LI_OVER_CUT_END, c6_pc + CUT, high + CUT + LI_OVER_CUT_END)

    # Join en past the en_b pad
    cell.rect("li1", k6, n_li[0], k6 + CUT, n_li[1])
    cell.rect("li1", k6, p_li[0], k6 + CUT, p_li[1])
    cell.rect("li1", en_strip, n_li[0], en_strip + LI_WIDTH, p_li[1])
    cell.rect("li1", k6, n_li[0], en_strip + LI_WIDTH, n_li[1])
    cell.rect("li1", k6, p_li[0], en_strip + LI_WIDTH, p_li[1])
    c5_pc = c5 + POLY_OVER_CUT
    cell.rect("li1", c5_pc - LI_OVER_CUT_END, low, c5_pc + CUT + LI_OVER_CUT_END, low + CUT)
    cell.rect("li1", c5_pc, track_low[0], en_strip + LI_WIDTH, track_low[1])
    cell.rect("li1", en_pc, low_out - LI_OVER_CUT_END, en_pc + CUT, low_out + CUT + LI_OVER_CUT_END)
    cell.rect("li1", en_strip, low_out - LI_OVER_CUT_END, en_pc + CUT, low_out + CUT + LI_OVER_CUT_END)

    # Join gclk_b along the high track
    cell.rect("li1", k7, n_li[0], k7 + CUT, high + CUT)
    cell.rect("li1", k7, high, c9_pc + CUT, high + CUT)
    cell.rect("li1", k8, high, k8 + CUT, p_li[1])
    cell.rect("li1", c9_pc, low_out - LI_OVER_CUT_END, c9_pc + CUT, high + CUT)

    # Land CLK's strap on the s2 and nand gates
    for x in (s2_pc, c8_pc):
        cell.rect("li1", x, low_out - LI_OVER_CUT_END, x + CUT, low_out + CUT + LI_OVER_CUT_END)
    mcons = [(strap_x, high), (s2_pc, low_out), (c8_pc, low_out)]
    for x, y in mcons:
        contact(cell, "mcon", x, y)
    cell.rect("met1", strap_x - MET1_OVER_MCON, low_out - MET1_OVER_MCON, strap_x + CUT + MET1_OVER_MCON,
              high + CUT + met1_end)
    cell.rect("met1", strap_x - MET1_OVER_MCON, low_out - MET1_OVER_MCON, c8_pc + CUT + met1_end,
              low_out + CUT + MET1_OVER_MCON)

    # Join GCLK
    cell.rect("li1", k10, n_li[0], k10 + CUT, p_li[1])

    # Give every pin a landing on the routing tracks
    clk_track = row.track_x(1)
    if clk_track - MCON // 2 < c1_pc or clk_track + ACCESS_PAD // 2 + met1_space > strap_x - MET1_OVER_MCON:
        raise ValueError("wgate_1: CLK has no clear crossing")
    column = (out_track - row.TRACK_X0) // row.SITE
    for line in (2, 3, 4):
        row.pin_patch(cell, column, line, (k10, n_li[0], k10 + CUT, p_li[1]))

    # Label pins
    cell.label("li1", "CLK", c1_pc, clk_line[0], clk_li_right, clk_line[1], port=1, direction="input")
    cell.label("li1", "GATE", gate_li_left, gate_low, gate_li_right, gate_top, port=1, direction="input")
    cell.label("li1", "GCLK", k10, n_li[0], k10 + CUT, p_li[1], port=1, direction="output")
    return row.finish(cell)
