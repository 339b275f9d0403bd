# Transparent latch

from .. import row
from ..geometry import um
from ..row import (CUT, CUT_TO_GATE, DIFF_EDGE, DIFF_OVER_CUT, HEIGHT, LI_EDGE, LI_OVER_CUT_END,
                   LI_SPACE, LI_WIDTH, MET1_OVER_MCON, NDIFF_BOTTOM, PC_TO_NDIFF, PC_TO_PDIFF,
                   PDIFF_TOP, POLY_ENDCAP, POLY_OVER_CUT, POLY_OVER_CUT_END, POLY_SPACE, POLY_WIDTH)
from ..rules import default_rules

SITES = 9
WN = um(0.36)
WP = um(0.42)

HALF = CUT // 2
PAD = CUT + 2 * POLY_OVER_CUT

# The p gate of the input stage and the n gate of the feedback stage are both
# gate_b, and they stand on either side of the store_b strip, as do the two
# GATE halves. GATE crosses under the strip in poly and gate_b crosses over it
# in met1, because li and poly alone cannot carry both crossings in this row.


def columns():
    """x of every contact column and gate, from the left end of the diffusion."""
    x = {"c0": DIFF_OVER_CUT}
    x["gate"] = x["c0"] + CUT + CUT_TO_GATE
    x["c1"] = x["gate"] + POLY_WIDTH + CUT_TO_GATE

    # GATE contact right of the c0 strip, which steps left to make room
    x["c0_step"] = LI_EDGE - DIFF_EDGE
    x["gate_pc"] = x["c0_step"] + LI_WIDTH + LI_SPACE
    if x["gate_pc"] - POLY_OVER_CUT > x["gate"] + POLY_WIDTH:
        raise ValueError("latbit_1: GATE contact misses its gate")

    # D pad left of its gate, clear of the GATE gate and pad
    x["d_pad"] = max(x["gate"] + POLY_WIDTH + POLY_SPACE,
                     x["gate_pc"] + CUT + POLY_OVER_CUT + POLY_SPACE - PAD + POLY_WIDTH)
    x["d"] = max(x["c1"] + CUT + CUT_TO_GATE, x["d_pad"] + PAD - POLY_WIDTH)

    # Input stage gate_b pad left of its gate, clear of the crossing
    x["hold_pad"] = x["d"] + POLY_WIDTH + POLY_SPACE
    x["g3"] = x["hold_pad"] + PAD + POLY_SPACE
    x["c2"] = x["g3"] + POLY_WIDTH + CUT_TO_GATE
    x["g4"] = x["c2"] + CUT + CUT_TO_GATE

    # GATE contact on the crossing, clear of the store_b strip
    x["cross_pc"] = x["c2"] - LI_SPACE - CUT

    # Feedback gate_b pad right of its gate, then the Q gate and pad
    x["fb_pad"] = x["g4"] + POLY_WIDTH + POLY_SPACE
    x["g5"] = x["fb_pad"] + PAD + POLY_SPACE
    x["q_pad"] = x["g5"]
    x["c3"] = x["g5"] + POLY_WIDTH + CUT_TO_GATE

    # store_b pad left of the Q strip, which steps right to make room
    step = CUT + DIFF_OVER_CUT + DIFF_EDGE - LI_EDGE - LI_WIDTH
    pad_clear = x["g5"] + POLY_WIDTH + POLY_SPACE + POLY_OVER_CUT + CUT + LI_SPACE - step
    x["g6"] = max(x["c3"] + CUT + CUT_TO_GATE, x["q_pad"] + PAD + POLY_SPACE,
                  pad_clear - CUT_TO_GATE - POLY_WIDTH)
    x["c4"] = x["g6"] + POLY_WIDTH + CUT_TO_GATE
    x["c4_step"] = x["c4"] + step
    x["store_pc"] = x["c4_step"] - LI_SPACE - CUT
    x["right"] = x["c4"] + CUT + DIFF_OVER_CUT
    return x


def build():
    cell = row.new_cell("latbit_1", SITES)
    cell.cell_class = "CORE"
    rules = default_rules()
    poly_to_diff = rules.units("poly.4")
    met1_end = rules.units("met1.5")

    # Set the levels of the channel
    n_top = NDIFF_BOTTOM + WN
    p_bottom = PDIFF_TOP - WP
    n_cut = max(NDIFF_BOTTOM + DIFF_OVER_CUT, LI_WIDTH // 2 + LI_SPACE + LI_OVER_CUT_END)
    p_cut = (p_bottom + PDIFF_TOP - CUT) // 2
    if p_cut + CUT + LI_OVER_CUT_END + LI_SPACE > HEIGHT - LI_WIDTH // 2:
        raise ValueError("latbit_1: p contacts are too close to the VPWR rail")
    supply_n = NDIFF_BOTTOM + DIFF_OVER_CUT
    supply_p = PDIFF_TOP - DIFF_OVER_CUT - CUT
    low = n_top + PC_TO_NDIFF
    high = p_bottom - PC_TO_PDIFF - CUT

    # Raise the GATE contact so that its li clears the VGND strip beside it
    gate_level = max(low, supply_n + CUT + LI_OVER_CUT_END + LI_SPACE + LI_OVER_CUT_END)
    neck_low = (n_top + poly_to_diff, n_top + poly_to_diff + POLY_WIDTH)
    cross = (neck_low[1] + POLY_SPACE, neck_low[1] + POLY_SPACE + POLY_WIDTH)
    neck_high = (cross[1] + POLY_SPACE, cross[1] + POLY_SPACE + POLY_WIDTH)
    if neck_high[0] > high + CUT + POLY_OVER_CUT_END or neck_high[1] + poly_to_diff > p_bottom:
        raise ValueError("latbit_1: the high neck misses its pad or the p row")
    if neck_low[1] < low - POLY_OVER_CUT_END:
        raise ValueError("latbit_1: the low neck misses its pad")

    # Place the diffusion so that the Q strip lies on a routing track
    x = columns()
    span = x["right"] + 2 * DIFF_EDGE
    if span > cell.width:
        raise ValueError(f"latbit_1 needs {span} units, more than {SITES} sites")
    q_track, _ = row.nearest_track(x["c4_step"] + LI_WIDTH // 2 + DIFF_EDGE, 0)
    offset = q_track - LI_WIDTH // 2 - x["c4_step"]
    if not DIFF_EDGE <= offset <= cell.width - span + DIFF_EDGE:
        raise ValueError("latbit_1: the Q strip cannot reach a routing track")
    x = {key: value + offset for key, value in x.items()}

    # Draw diffusion and contacts
    cell.rect("ndiff", offset, NDIFF_BOTTOM, x["right"], n_top)
    cell.rect("pdiff", offset, p_bottom, x["right"], PDIFF_TOP)
    row.implants(cell)
    for column in ("c0", "c2", "c4"):
        row.contact(cell, "ndiffc", x[column] + HALF, n_cut + HALF)
        row.contact(cell, "pdiffc", x[column] + HALF, p_cut + HALF)
    for column in ("c1", "c3"):
        row.contact(cell, "ndiffc", x[column] + HALF, supply_n + HALF)
        row.contact(cell, "pdiffc", x[column] + HALF, supply_p + HALF)

    # Draw the full gates
    bottom = NDIFF_BOTTOM - POLY_ENDCAP
    top = PDIFF_TOP + POLY_ENDCAP
    for column in ("gate", "d", "g5", "g6"):
        cell.rect("poly", x[column], bottom, x[column] + POLY_WIDTH, top)

    # Cross GATE under the store_b strip: input n gate to feedback p gate
    g3, g4 = x["g3"], x["g4"]
    cell.rect("poly", g3, bottom, g3 + POLY_WIDTH, cross[1])
    cell.rect("poly", g3, cross[0], g4 + POLY_WIDTH, cross[1])
    cell.rect("poly", g4, cross[0], g4 + POLY_WIDTH, top)

    # Lead the gate_b halves out to their pads
    cell.rect("poly", g3, neck_high[0], g3 + POLY_WIDTH, top)
    cell.rect("poly", x["hold_pad"], neck_high[0], g3 + POLY_WIDTH, neck_high[1])
    cell.rect("poly", g4, bottom, g4 + POLY_WIDTH, neck_low[1])
    cell.rect("poly", g4, neck_low[0], x["fb_pad"] + PAD, neck_low[1])

    # Place poly contacts with their pads
    def poly_contact(left, level, **pad):
        row.poly_contact(cell, left + HALF, level + HALF, **pad)

    poly_contact(x["gate_pc"], gate_level, pad_right=max(x["gate_pc"] + CUT + POLY_OVER_CUT, x["gate"] + POLY_WIDTH))
    poly_contact(x["d_pad"] + POLY_OVER_CUT, high)
    poly_contact(x["cross_pc"], low, wide=True)
    poly_contact(x["hold_pad"] + POLY_OVER_CUT, high)
    poly_contact(x["fb_pad"] + POLY_OVER_CUT, low)
    poly_contact(x["q_pad"] + POLY_OVER_CUT, low)
    poly_contact(x["store_pc"], high, pad_left=min(x["store_pc"] - POLY_OVER_CUT, x["g6"]))

    # Tie the supplies
    for column in ("c1", "c3"):
        cell.rect("li1", x[column], 0, x[column] + CUT, supply_n + CUT + LI_OVER_CUT_END)
        cell.rect("li1", x[column], supply_p - LI_OVER_CUT_END, x[column] + CUT, HEIGHT)

    # Join store_b from n to p contact
    strip = (n_cut - LI_OVER_CUT_END, p_cut + CUT + LI_OVER_CUT_END)
    cell.rect("li1", x["c2"], strip[0], x["c2"] + CUT, strip[1])

    # Join gate_b, stepping left past the GATE contact
    c0 = x["c0"]
    cell.rect("li1", c0 - LI_OVER_CUT_END, n_cut, c0 + CUT + LI_OVER_CUT_END, n_cut + CUT)
    cell.rect("li1", x["c0_step"], n_cut, x["c0_step"] + LI_WIDTH, high + CUT)
    cell.rect("li1", c0, gate_level + CUT + LI_OVER_CUT_END + LI_SPACE, c0 + CUT, strip[1])

    # Join Q, stepping right past the store_b contact
    c4 = x["c4"]
    cell.rect("li1", c4 - LI_OVER_CUT_END, n_cut, c4 + CUT + LI_OVER_CUT_END, n_cut + CUT)
    cell.rect("li1", x["c4_step"], n_cut, x["c4_step"] + LI_WIDTH, strip[1])
    cell.rect("li1", c4, p_cut - LI_OVER_CUT_END, x["c4_step"] + LI_WIDTH, strip[1])

    # Run GATE, store_b and Q along the channel
    cell.rect("li1", x["gate_pc"], low, x["cross_pc"] + CUT, low + CUT)
    cell.rect("li1", x["c2"], high, x["store_pc"] + CUT, high + CUT)
    cell.rect("li1", x["q_pad"] + POLY_OVER_CUT, low, x["c4_step"] + LI_WIDTH, low + CUT)

    # Bridge gate_b over the store_b strip in met1
    enclose = MET1_OVER_MCON
    taps = [(c0 + HALF, high + HALF), (x["hold_pad"] + POLY_OVER_CUT + HALF, high + HALF),
            (x["fb_pad"] + POLY_OVER_CUT + HALF, low + HALF)]
    for mx, my in taps:
        row.contact(cell, "mcon", mx, my)
    step_x = x["c2"] + HALF
    half_bar = HALF + enclose
    cell.rect("met1", taps[0][0] - HALF - met1_end, taps[0][1] - half_bar, step_x + half_bar, taps[0][1] + half_bar)
    cell.rect("met1", step_x - half_bar, taps[2][1] - half_bar, step_x + half_bar, taps[0][1] + half_bar)
    cell.rect("met1", step_x - half_bar, taps[2][1] - half_bar, taps[2][0] + HALF + met1_end, taps[2][1] + half_bar)

    # Give D and GATE a landing on the routing tracks
    d_pc = x["d_pad"] + POLY_OVER_CUT
    row.pin_patch(cell, 1, 4, (d_pc, high - LI_OVER_CUT_END, d_pc + CUT, high + CUT + LI_OVER_CUT_END))
    row.pin_patch(cell, 1, 2, (x["gate_pc"], low, x["cross_pc"] + CUT, low + CUT))

    # Label pins
    cell.label("li1", "D", x["d_pad"] + POLY_OVER_CUT, high, x["d_pad"] + POLY_OVER_CUT + CUT, high + CUT,
               port=1, direction="input")
    cell.label("li1", "GATE", x["gate_pc"], gate_level, x["gate_pc"] + CUT, gate_level + CUT, port=1,
               direction="input")
    cell.label("li1", "Q", x["c4_step"], low, x["c4_step"] + LI_WIDTH, strip[1], port=1, direction="output")
    return row.finish(cell)
