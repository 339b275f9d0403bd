# Transparent latch

import math

import klayout.db as kdb

from .. import row
from ..geometry import um
from ..row import (CUT, CUT_TO_GATE, DIFF_EDGE, DIFF_OVER_CUT, DIFF_OVER_CUT_END, DIFF_SPACE, HEIGHT, LI_EDGE,
                   LI_OVER_CUT_END, LI_SPACE, LI_WIDTH, MCON, NDIFF_BOTTOM, NPC_OVER_PC, NPC_SPACE, PC_TO_NDIFF,
                   PC_TO_PDIFF, PDIFF_TOP, POLY_ENDCAP, POLY_OVER_CUT, POLY_OVER_CUT_END, POLY_SPACE, POLY_WIDTH)

SITES = 10
WN = um(0.36)
WP = um(0.42)
WN_OUT = um(0.42)
WP_OUT = um(0.79)

# Both write pfets, widened below the p row as far as the contacts round them allow
WP_WRITE = um(0.57)

HALF = CUT // 2
POLY_TO_DIFF = row.rule("poly.4")
DIFF_PAST_GATE = row.rule("poly.7", "*pdiff,rpdiff")

# Magic's NPC rule closes gaps by growing and shrinking 0.13 um
NPC_CLOSE = um(0.13)

# The write stage has its GATE nfet at the VGND end, beside the gate inverter,
# and a poly strap at the foot of the channel joins the two. GATE thus changes
# sides with gate_b in poly, and the clocks need no crossing in li1 or met1.
# gate_b runs to both clocked stages on the low channel track and GATE on the
# high one, and the hold gate is contacted in place on both halves.
#
# store_b joins its n and p contacts right of the hold stage, where no other
# net passes. It reaches the internal inverter on the high track and the
# output gate through a poly bridge, and store returns on the low track.


def cut_on(gate):
    """Left edge of a contact centred on a gate column."""
    return gate + POLY_WIDTH // 2 - HALF


def hold_contact():
    """Bottom of the hold gate's GATE contact, as low as the gate_b pad below it allows."""
    pc_low = NDIFF_BOTTOM + WN + PC_TO_NDIFF
    return pc_low + CUT + POLY_OVER_CUT_END + POLY_SPACE + POLY_OVER_CUT


def run_for(distance, rise):
    """Least sideways run that keeps two corners a Euclidean distance apart."""
    if rise >= distance:
        return 0
    return math.isqrt(distance ** 2 - rise ** 2 - 1) + 1


def columns():
    """x of every gate, diffusion contact and poly contact, from the cell's left edge."""
    x = {"gb": DIFF_EDGE + DIFF_OVER_CUT, "strip": LI_EDGE}
    x["g"] = x["gb"] + CUT + CUT_TO_GATE
    x["vss"] = x["g"] + POLY_WIDTH + CUT_TO_GATE

    # Place the GATE contact clear of the gate_b strip
    x["g_pc"] = x["strip"] + LI_WIDTH + LI_SPACE
    if x["g_pc"] - POLY_OVER_CUT > x["g"] + POLY_WIDTH:
        raise ValueError("latbit_1: the GATE contact misses its gate")
    g_pad = x["g_pc"] + CUT + POLY_OVER_CUT

    # Place the write stage, each pad clear of the one before
    x["w"] = max(x["vss"] + CUT + CUT_TO_GATE, g_pad + POLY_SPACE + POLY_OVER_CUT_END - cut_on(0))
    w_pad = cut_on(x["w"]) + CUT + POLY_OVER_CUT_END
    w_li = cut_on(x["w"]) + CUT + LI_OVER_CUT_END
    x["d_pc"] = max(w_pad + POLY_SPACE + POLY_OVER_CUT, w_li + LI_SPACE + LI_OVER_CUT_END)
    d_pad = x["d_pc"] + CUT + POLY_OVER_CUT
    d_li = x["d_pc"] + CUT + LI_OVER_CUT_END

    # Stand the D gate as far left under its contact as the gate_b pad allows,
    # because the end of the write diffusion past it sets the hold stage
    x["d"] = max(x["w"] + POLY_WIDTH + POLY_SPACE, w_pad + POLY_SPACE)
    if x["d"] + POLY_WIDTH < x["d_pc"] - POLY_OVER_CUT:
        raise ValueError("latbit_1: the D contact misses its gate")
    x["write"] = (x["w"] - DIFF_PAST_GATE, x["d"] + POLY_WIDTH + DIFF_PAST_GATE)

    # Place the hold contacts clear of the D pad and, corner to corner, of the
    # write diffusion below which they sit
    rise = PDIFF_TOP - WP_WRITE - hold_contact() - CUT
    x["h_pc"] = max(d_pad + POLY_SPACE + POLY_OVER_CUT_END, d_li + LI_SPACE,
                    x["write"][1] + run_for(PC_TO_PDIFF, rise))
    x["h"] = x["h_pc"] - cut_on(0)
    if x["h"] < max(x["d"] + POLY_WIDTH + 2 * CUT_TO_GATE + CUT, x["write"][1] + POLY_TO_DIFF):
        raise ValueError("latbit_1: the hold gate crowds the store_b contact or the write diffusion")
    x["sb"] = (x["d"] + POLY_WIDTH + x["h"] - CUT) // 2
    h_pad = x["h_pc"] + CUT + POLY_OVER_CUT_END

    # Raise store_b beside the hold gate
    x["join"] = x["h_pc"] + CUT + LI_SPACE
    x["s"] = max(x["h"] + POLY_WIDTH + POLY_SPACE,
                 h_pad + POLY_SPACE + POLY_OVER_CUT - cut_on(0),
                 x["join"] + LI_WIDTH + LI_SPACE - cut_on(0))
    x["vss_i"] = x["s"] + POLY_WIDTH + CUT_TO_GATE
    x["i"] = x["vss_i"] + CUT + CUT_TO_GATE
    x["st"] = x["i"] + POLY_WIDTH + CUT_TO_GATE
    x["end_a"] = x["st"] + CUT + DIFF_OVER_CUT

    # Push the store_b contact right of the internal inverter's centre, so
    # that its wide pad clears the store gate, and join store beyond it
    x["i_pc"] = max(cut_on(x["i"]), x["s"] + POLY_WIDTH + POLY_SPACE + POLY_OVER_CUT_END)
    if x["i_pc"] - POLY_OVER_CUT_END > x["i"] + POLY_WIDTH:
        raise ValueError("latbit_1: the store_b contact misses the internal inverter")
    x["st_strip"] = x["i_pc"] + CUT + LI_SPACE

    # Place the output inverter on a diffusion of its own
    x["start_b"] = x["end_a"] + DIFF_SPACE
    x["vss_o"] = x["start_b"] + DIFF_OVER_CUT
    x["o"] = x["vss_o"] + CUT + CUT_TO_GATE
    x["q"] = x["o"] + POLY_WIDTH + CUT_TO_GATE
    x["end_b"] = x["q"] + CUT + DIFF_OVER_CUT
    if x["st_strip"] + LI_WIDTH + LI_SPACE > x["vss_o"]:
        raise ValueError("latbit_1: the store strip crowds the output inverter")
    return x


def npc(cell):
    """NPC over each poly contact, bridged only across the gaps between close neighbours.

    row.npc covers a whole group with its bounding box, which here would come
    within npc.4 of the widened write pfets."""
    grown = [kdb.Box(*cut).enlarged(NPC_OVER_PC, NPC_OVER_PC) for cut in cell.poly_contacts]
    region = kdb.Region()
    for index, box in enumerate(grown):
        region.insert(box)
        for other in grown[index + 1:]:
            gap_x = max(other.left - box.right, box.left - other.right)
            gap_y = max(other.bottom - box.top, box.bottom - other.top)
            if max(gap_x, gap_y) >= NPC_SPACE or max(gap_x, gap_y) <= 0:
                continue

            # Fill a diagonal gap with the pair's whole hull
            if gap_x > 0 and gap_y > 0:
                region.insert(box + other)
                continue

            # Fill a straight gap over the overlap. Where the overlap is
            # narrower than NPC, Magic's bridge widens it about its centre and
            # reaches into both neighbours, so do the same with room to spare.
            bridge = kdb.Box(min(box.right, other.right), min(box.top, other.top),
                             max(box.left, other.left), max(box.bottom, other.bottom))
            if gap_x > 0 and bridge.height() < NPC_SPACE:
                bridge = bridge.enlarged(NPC_SPACE, (NPC_SPACE - bridge.height() + 1) // 2)
            elif gap_y > 0 and bridge.width() < NPC_SPACE:
                bridge = bridge.enlarged((NPC_SPACE - bridge.width() + 1) // 2, NPC_SPACE)
            region.insert(bridge)
    region = region.merged().sized(NPC_CLOSE).sized(-NPC_CLOSE)

    box = region.bbox()
    if box.left < NPC_SPACE or cell.width - box.right < NPC_SPACE:
        raise ValueError("latbit_1: NPC comes near a side edge")
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            bbox = part.bbox()
            cell.rect("npc", bbox.left, bbox.bottom, bbox.right, bbox.top)
    cell.poly_contacts = []


def build():
    cell = row.new_cell("latbit_1", SITES)
    cell.cell_class = "CORE"
    x = columns()
    if x["end_b"] + DIFF_EDGE > cell.width:
        raise ValueError(f"latbit_1 needs more than {SITES} sites")

    # Set the rows and the three li1 tracks of the channel
    n_top = NDIFF_BOTTOM + WN
    p_bottom = PDIFF_TOP - WP
    n_top_out = NDIFF_BOTTOM + WN_OUT
    p_bottom_out = PDIFF_TOP - WP_OUT
    mid = (row.track_y(3) - MCON // 2, row.track_y(3) + MCON // 2)
    high = (row.track_y(4) - MCON // 2, row.track_y(4) + MCON // 2)
    n_cut = max(NDIFF_BOTTOM + DIFF_OVER_CUT_END, LI_WIDTH // 2 + LI_SPACE + LI_OVER_CUT_END)
    p_cut = max(p_bottom + DIFF_OVER_CUT_END, high[1] + LI_SPACE + LI_OVER_CUT_END)
    n_li = (n_cut - LI_OVER_CUT_END, n_cut + CUT + LI_OVER_CUT_END)
    p_li = (p_cut - LI_OVER_CUT_END, p_cut + CUT + LI_OVER_CUT_END)

    # Keep the low track as near the n contacts as li spacing allows, to
    # leave the GATE contact room above it
    low = (n_li[1] + LI_SPACE, n_li[1] + LI_SPACE + LI_WIDTH)
    if low[1] + LI_SPACE > mid[0] or p_li[1] + LI_SPACE > HEIGHT - LI_WIDTH // 2:
        raise ValueError("latbit_1: the diffusion contacts crowd the channel tracks or the rails")
    if p_cut + CUT + DIFF_OVER_CUT_END > PDIFF_TOP:
        raise ValueError("latbit_1: the p contacts leave the p row")

    # Set the poly contact levels and the strap under the channel
    pc_low = n_top + PC_TO_NDIFF
    pc_high = p_bottom - PC_TO_PDIFF - CUT
    pc_mid = mid[0]
    strap = (n_top + POLY_TO_DIFF, n_top + POLY_TO_DIFF + POLY_WIDTH)
    if pc_mid - POLY_OVER_CUT < strap[1] + POLY_SPACE:
        raise ValueError("latbit_1: the gate_b pad of the write stage is too close to the GATE strap")
    if pc_mid + CUT > pc_high or pc_mid < pc_low:
        raise ValueError("latbit_1: the D contact leaves the channel")

    # Set both GATE contacts as low as the low track and the hold gate's gate_b
    # pad allow, because each one caps the width of a write pfet
    pc_gate = low[1] + LI_SPACE + LI_OVER_CUT_END
    pc_hold = hold_contact()
    if pc_gate - POLY_OVER_CUT_END < strap[1] + POLY_SPACE or pc_hold > pc_high:
        raise ValueError("latbit_1: the GATE contacts leave the channel")
    if pc_hold - LI_OVER_CUT_END < pc_low + CUT + LI_OVER_CUT_END + LI_SPACE:
        raise ValueError("latbit_1: the li1 of the hold gate's two contacts is too close")

    # Widen both write pfets below the p row, clear of the contacts beneath and
    # corner to corner of the GATE contact
    write_bottom = PDIFF_TOP - WP_WRITE
    run = x["write"][0] - x["g_pc"] - CUT
    if write_bottom < pc_mid + CUT + PC_TO_PDIFF or run < run_for(PC_TO_PDIFF, write_bottom - pc_gate - CUT):
        raise ValueError("latbit_1: the write pfets are too wide for the contacts round them")
    if x["write"][0] < x["g"] + POLY_WIDTH + POLY_TO_DIFF:
        raise ValueError("latbit_1: the write diffusion reaches the gate inverter")

    # Draw diffusion
    cell.rect("ndiff", DIFF_EDGE, NDIFF_BOTTOM, x["end_a"], n_top)
    cell.rect("pdiff", DIFF_EDGE, p_bottom, x["end_a"], PDIFF_TOP)
    cell.rect("pdiff", x["write"][0], write_bottom, x["write"][1], p_bottom)
    cell.rect("ndiff", x["start_b"], NDIFF_BOTTOM, x["end_b"], n_top_out)
    cell.rect("pdiff", x["start_b"], p_bottom_out, x["end_b"], PDIFF_TOP)
    row.implants(cell)

    # Contact diffusion
    for column in ("gb", "vss", "sb", "vss_i", "st"):
        row.contact(cell, "ndiffc", x[column] + HALF, n_cut + HALF)
        row.contact(cell, "pdiffc", x[column] + HALF, p_cut + HALF)
    out_cuts = row.diff_cuts(p_bottom_out, p_cut + CUT + DIFF_OVER_CUT_END, where="top")
    for column in ("vss_o", "q"):
        row.contact(cell, "ndiffc", x[column] + HALF, n_cut + HALF)
        for y in out_cuts:
            row.contact(cell, "pdiffc", x[column] + HALF, y)
    out_li = (out_cuts[0] - HALF - LI_OVER_CUT_END, out_cuts[-1] + HALF + LI_OVER_CUT_END)
    if out_li[1] + LI_SPACE > HEIGHT - LI_WIDTH // 2:
        raise ValueError("latbit_1: the output p contacts crowd the VPWR rail")

    # Draw the full gates
    bottom = NDIFF_BOTTOM - POLY_ENDCAP
    top = PDIFF_TOP + POLY_ENDCAP
    for column in ("g", "d", "s", "i", "o"):
        cell.rect("poly", x[column], bottom, x[column] + POLY_WIDTH, top)

    # Strap GATE from the inverter to the write nfet
    cell.rect("poly", x["g"], strap[0], x["w"] + POLY_WIDTH, strap[1])
    cell.rect("poly", x["w"], bottom, x["w"] + POLY_WIDTH, strap[1])

    # Place poly contacts: GATE, gate_b of the write pfet, D
    row.poly_contact(cell, x["g_pc"] + HALF, pc_gate + HALF, pad_left=min(x["g"], x["g_pc"] - POLY_OVER_CUT))
    w_cut = cut_on(x["w"])
    w_pad = row.poly_contact(cell, w_cut + HALF, pc_mid + HALF, wide=True, li=False)
    cell.rect("poly", x["w"], w_pad.y1, x["w"] + POLY_WIDTH, top)
    d_cut = x["d_pc"]
    row.poly_contact(cell, d_cut + HALF, pc_mid + HALF, li=False)

    # Place the hold gate's contacts: gate_b below, GATE above
    h_cut = x["h_pc"]
    h_low = row.poly_contact(cell, h_cut + HALF, pc_low + HALF)
    h_high = row.poly_contact(cell, h_cut + HALF, pc_hold + HALF, wide=True)
    cell.rect("poly", x["h"], bottom, x["h"] + POLY_WIDTH, h_low.y2)
    cell.rect("poly", x["h"], h_high.y1, x["h"] + POLY_WIDTH, top)

    # Place the store and store_b contacts, and bridge store_b to the output gate
    s_cut = cut_on(x["s"])
    row.poly_contact(cell, s_cut + HALF, pc_low + HALF)
    i_cut = x["i_pc"]
    row.poly_contact(cell, i_cut + HALF, pc_high + HALF, wide=True)
    bridge = n_top_out + POLY_TO_DIFF
    if bridge + POLY_WIDTH + POLY_SPACE > pc_high - POLY_OVER_CUT or bridge + POLY_WIDTH + POLY_TO_DIFF > p_bottom_out:
        raise ValueError("latbit_1: the store_b bridge is too close to a pad or the output p row")
    cell.rect("poly", x["i"], bridge, x["o"] + POLY_WIDTH, bridge + POLY_WIDTH)

    # Tie the supplies
    for column in ("vss", "vss_o"):
        cell.rect("li1", x[column], 0, x[column] + CUT, n_li[1])
    for column in ("vss", "vss_i"):
        cell.rect("li1", x[column], p_li[0], x[column] + CUT, HEIGHT)
    cell.rect("li1", x["vss_o"], out_li[0], x["vss_o"] + CUT, HEIGHT)

    # Spread the li of the VGND contact beside the store pad sideways, because
    # an end above the cut would come within li spacing of the pad
    vss_i = x["vss_i"]
    cell.rect("li1", vss_i, 0, vss_i + CUT, n_cut + CUT)
    cell.rect("li1", vss_i - LI_OVER_CUT_END, n_cut, vss_i + CUT + LI_OVER_CUT_END, n_cut + CUT)

    # Join gate_b along the left edge and the low track
    gb = x["gb"]
    cell.rect("li1", x["strip"], n_li[0], gb + CUT, n_li[1])
    cell.rect("li1", x["strip"], p_li[0], gb + CUT, p_li[1])
    cell.rect("li1", x["strip"], n_li[0], x["strip"] + LI_WIDTH, p_li[1])
    cell.rect("li1", x["strip"], low[0], h_cut + CUT, low[1])
    cell.rect("li1", w_cut, low[0], w_cut + CUT, mid[1])
    cell.rect("li1", w_cut - LI_OVER_CUT_END, mid[0], w_cut + CUT + LI_OVER_CUT_END, mid[1])

    # Join GATE along the high track. Stop the track short of the crossing
    # over the hold contact, so that GATE keeps its three documented
    # crossings, but far enough along that li1 keeps its width round the step
    # down to that contact.
    step = pc_hold + CUT + LI_OVER_CUT_END - high[0]
    gate = cell.rect("li1", x["g_pc"], high[0], h_cut + run_for(LI_WIDTH, step), high[1])
    cell.rect("li1", x["g_pc"], pc_gate - LI_OVER_CUT_END, x["g_pc"] + CUT, high[0])

    # Draw D's pad over its track crossing
    d_li = cell.rect("li1", d_cut - LI_OVER_CUT_END, mid[0], d_cut + CUT + LI_OVER_CUT_END, mid[1])
    d_track, _ = row.nearest_track((d_li.x1 + d_li.x2) // 2, 0)
    if d_track - MCON // 2 < d_li.x1 or d_track + MCON // 2 > d_li.x2:
        raise ValueError("latbit_1: D's pad misses its track crossing")

    # Join store_b round the hold stage and run it to the internal inverter
    sb, join = x["sb"], x["join"]
    cell.rect("li1", sb - LI_OVER_CUT_END, n_cut, join + LI_WIDTH, n_cut + CUT)
    cell.rect("li1", sb, p_li[0], sb + CUT, p_li[1])
    cell.rect("li1", sb, p_cut, join + LI_WIDTH, p_cut + CUT)
    cell.rect("li1", join, n_cut, join + LI_WIDTH, p_cut + CUT)
    cell.rect("li1", join, high[0], i_cut + CUT, high[1])

    # Join store and run it back to the hold gate
    st, strip = x["st"], x["st_strip"]
    cell.rect("li1", st, n_li[0], st + CUT, n_li[1])
    cell.rect("li1", st, p_li[0], st + CUT, p_li[1])
    cell.rect("li1", st, n_li[0], strip + LI_WIDTH, n_li[0] + LI_WIDTH)
    cell.rect("li1", st, p_li[1] - LI_WIDTH, strip + LI_WIDTH, p_li[1])
    cell.rect("li1", strip, n_li[0], strip + LI_WIDTH, p_li[1])
    cell.rect("li1", s_cut, low[0], strip + LI_WIDTH, low[1])

    # Join Q on its track
    q_track = next(track for track in map(row.track_x, range(SITES)) if track - MCON // 2 >= x["q"])
    q_right = max(x["q"] + CUT, q_track + MCON // 2)
    if q_right + LI_EDGE > cell.width:
        raise ValueError("latbit_1: the Q strip cannot reach a routing track")
    q_strip = cell.rect("li1", x["q"], n_li[0], q_right, out_li[1])

    # Label pins
    cell.label("li1", "D", d_li.x1, d_li.y1, d_li.x2, d_li.y2, port=1, direction="input")
    cell.label("li1", "GATE", gate.x1, gate.y1, gate.x2, gate.y2, port=1, direction="input")
    cell.label("li1", "Q", q_strip.x1, q_strip.y1, q_strip.x2, q_strip.y2, port=1, direction="output")

    # Cover the poly contacts with NPC
    npc(cell)
    return row.finish(cell)
