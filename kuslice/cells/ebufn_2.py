# Three-state read driver

import klayout.db as kdb

from .. import row
from ..geometry import um
from ..row import (CUT, CUT_TO_GATE, DIFF_EDGE, DIFF_OVER_CUT, DIFF_OVER_CUT_END, HEIGHT, LI_OVER_CUT_END,
                   LI_SPACE, LI_WIDTH, MCON, MET1_OVER_MCON, NDIFF_BOTTOM, NWELL_BOTTOM, NWELL_TO_NDIFF,
                   PC_TO_NDIFF, PC_TO_PDIFF, PDIFF_TOP, POLY_ENDCAP, POLY_OVER_CUT, POLY_OVER_CUT_END,
                   POLY_SPACE, POLY_WIDTH)

SITES = 10
WN = um(0.42)
WP = um(0.79)
WP_INPUT = um(0.42)

# Track crossings (column, line) of the input pins, and the line of Z's
PIN_TRACKS = {"A": (8, 2), "TE_B": (1, 3)}
Z_LINE = 2

PIN_PAD = row.PIN_PAD

POLY_TO_DIFF = row.rule("poly.4")
DIFF_PAST_GATE = row.rule("poly.7", "*pdiff,rpdiff")
DIFF_WIDTH = row.rule("diff/tap.1", "*ndiff")
MET1_WIDTH = row.rule("met1.1")
MET1_SPACE = row.rule("met1.2", "allm1,m1fill")
MET1_OVER_MCON_END = row.rule("met1.5")

HALF = CUT // 2

# A split gate column leaves no room in the 0.70 um channel to contact both of
# its halves, so the TE_B pfets stand left of the te nfets, and Z lies between
# the two gates of each pair.
#
# The down net passes under the Z nfet contact, which stands on a diffusion tab,
# and the up net passes over the Z pfet contact. The te and a_b nets have no way
# round Z in li1 or poly, so they cross it in two met1 hops. The hops keep the
# word-line tracks at y = 0.51 um and 1.87 um free over the whole cell, as
# latbit_1 does.


def levels():
    """y of the rows, contacts, straps and hops."""
    y = {"n_top": NDIFF_BOTTOM + WN, "p_bottom": PDIFF_TOP - WP, "p_input": PDIFF_TOP - WP_INPUT}

    # Raise the Z nfet contact on a tab, as high as the well allows
    y["tab_top"] = NWELL_BOTTOM - NWELL_TO_NDIFF
    y["z_n"] = y["tab_top"] - DIFF_OVER_CUT_END - CUT

    # Run down under it, on contacts at the bottom of the n row
    y["down"] = NDIFF_BOTTOM + DIFF_OVER_CUT
    y["down_track"] = y["z_n"] - LI_SPACE - LI_WIDTH
    if y["down_track"] < LI_WIDTH // 2 + LI_SPACE:
        raise ValueError("ebufn_2: down does not fit under the Z contact")

    # Centre the end contacts of the n row, so that their li clears the rail
    y["n_end"] = (NDIFF_BOTTOM + y["n_top"] - CUT) // 2

    # Set the poly contact row and the li row above its pads
    y["contact"] = y["n_top"] + PC_TO_NDIFF
    if y["contact"] + CUT > y["p_bottom"] - PC_TO_PDIFF:
        raise ValueError("ebufn_2: no room for poly contacts in the channel")
    y["pad"] = (y["contact"] - POLY_OVER_CUT_END, y["contact"] + CUT + POLY_OVER_CUT_END)
    y["over_pad"] = y["pad"][1] + LI_SPACE

    # Put the p contacts as high as the rail li allows, and the Z pfet contact below them
    y["p"] = HEIGHT - LI_WIDTH // 2 - LI_SPACE - LI_OVER_CUT_END - CUT
    y["z_p"] = y["p"] - LI_SPACE - LI_OVER_CUT_END - CUT
    if y["z_p"] < y["p_bottom"] + DIFF_OVER_CUT or y["p"] < y["p_input"] + DIFF_OVER_CUT_END:
        raise ValueError("ebufn_2: p contacts do not fit their rows")

    # Lay the te strap over the tab and the TE_B strap under the pfets
    y["te_strap"] = y["tab_top"] + POLY_TO_DIFF
    y["teb_strap"] = (y["pad"][1], y["p_bottom"] - POLY_TO_DIFF)
    if y["teb_strap"][1] - y["teb_strap"][0] < POLY_WIDTH:
        raise ValueError("ebufn_2: no room for the TE_B strap")

    # Put the te hop at the top of the band, the a_b hop just above Z's pin pad
    clear = MET1_WIDTH // 2 + MET1_SPACE
    band_top = row.track_y(5) - clear
    y["te_hop"] = band_top - MET1_OVER_MCON - MCON
    y["te_wire"] = row.track_y(PIN_TRACKS["TE_B"][1]) + PIN_PAD[1] // 2 + MET1_SPACE
    y["ab_wire"] = row.track_y(Z_LINE) + PIN_PAD[1] // 2 + MET1_SPACE
    if y["ab_wire"] + MET1_WIDTH + MET1_SPACE > y["te_hop"] - MET1_OVER_MCON:
        raise ValueError("ebufn_2: the two hops do not fit between the word-line tracks")
    return y


def columns():
    """x of every contact column, gate and poly contact, from the left edge."""
    x = {}

    # Place the TE_B inverter, its pad clear of the output li
    x["te_out"] = DIFF_EDGE + DIFF_OVER_CUT
    x["teb_gate"] = x["te_out"] + CUT + CUT_TO_GATE
    x["teb_contact"] = x["te_out"] + CUT + LI_SPACE
    x["supply_left"] = x["teb_gate"] + POLY_WIDTH + CUT_TO_GATE
    teb_pad_right = x["teb_contact"] + CUT + POLY_OVER_CUT

    # Place the first a_b gate, its contact clear of the TE_B pin and the pin's met1 pad
    teb_pin = row.track_x(PIN_TRACKS["TE_B"][0])
    x["ab_gate1"] = max(x["supply_left"] + CUT + CUT_TO_GATE, teb_pad_right + POLY_SPACE)
    x["ab_contact1"] = max(teb_pin + MCON // 2 + LI_SPACE,
                           teb_pin + PIN_PAD[0] // 2 + MET1_SPACE + MET1_OVER_MCON,
                           x["teb_gate"] + POLY_WIDTH + POLY_SPACE + POLY_OVER_CUT,
                           teb_pad_right + POLY_SPACE + POLY_OVER_CUT)
    if x["ab_contact1"] - POLY_OVER_CUT > x["ab_gate1"] + POLY_WIDTH:
        raise ValueError("ebufn_2: the first a_b pad misses its gate")
    if x["te_out"] + CUT + MET1_OVER_MCON_END + MET1_SPACE > teb_pin - PIN_PAD[0] // 2:
        raise ValueError("ebufn_2: the te hop comes near the TE_B pin")
    x["inner_left"] = x["ab_gate1"] + POLY_WIDTH + CUT_TO_GATE

    # Place the TE_B pfets, the TE_B li dropping to their pad clear of the Z pfet contact
    x["teb_drop"] = x["ab_contact1"] + CUT + LI_SPACE
    x["z_p"] = x["teb_drop"] + LI_WIDTH + LI_SPACE
    x["pfet1"] = x["z_p"] - CUT_TO_GATE - POLY_WIDTH
    x["pfet_contact"] = max(x["ab_contact1"] + CUT + 2 * POLY_OVER_CUT + POLY_SPACE,
                            x["teb_drop"] + LI_WIDTH - CUT)
    if x["pfet_contact"] > x["teb_drop"] + LI_WIDTH or x["pfet_contact"] - POLY_OVER_CUT > x["pfet1"] + POLY_WIDTH:
        raise ValueError("ebufn_2: the TE_B pad misses its li or its gate")
    if x["pfet1"] < x["inner_left"] + CUT + CUT_TO_GATE:
        raise ValueError("ebufn_2: no room for the up and down contacts")
    x["pfet2"] = x["z_p"] + CUT + CUT_TO_GATE
    x["up_right"] = x["pfet2"] + POLY_WIDTH + CUT_TO_GATE

    # Place the te nfets past the TE_B strap, with the Z tab between them
    x["nfet1"] = x["pfet2"] + POLY_WIDTH + POLY_SPACE
    x["tab"] = x["nfet1"] + POLY_WIDTH + POLY_TO_DIFF
    x["z_n"] = x["tab"] + DIFF_OVER_CUT
    x["nfet2"] = x["z_n"] + CUT + DIFF_OVER_CUT + POLY_TO_DIFF
    if x["nfet2"] - POLY_TO_DIFF - x["tab"] < DIFF_WIDTH:
        raise ValueError("ebufn_2: the Z tab is too narrow")
    x["z_n_li"] = (x["z_n"] - LI_OVER_CUT_END, x["z_n"] + CUT + LI_OVER_CUT_END)

    # Hang the te pad right of its gate, clear of the tab and the Z li
    x["nfet_contact"] = max(x["nfet2"] - POLY_TO_DIFF + PC_TO_NDIFF, x["z_n_li"][1] + LI_SPACE)
    if x["nfet_contact"] - POLY_OVER_CUT > x["nfet2"] + POLY_WIDTH:
        raise ValueError("ebufn_2: the te pad misses its gate")

    # Place the second down contact, its li clear of the Z li
    x["down_right"] = max(x["nfet2"] + POLY_WIDTH + CUT_TO_GATE, x["z_n_li"][1] + LI_SPACE + LI_OVER_CUT_END)

    # Place the second a_b gate and the A inverter
    x["ab_gate2"] = max(x["down_right"] + CUT + CUT_TO_GATE, x["nfet_contact"] + CUT + POLY_OVER_CUT + POLY_SPACE)
    x["ab_contact2"] = max(x["nfet_contact"] + CUT + LI_SPACE, x["ab_gate2"] + POLY_OVER_CUT)
    x["supply_right"] = x["ab_gate2"] + POLY_WIDTH + CUT_TO_GATE
    x["a_gate"] = max(x["supply_right"] + CUT + CUT_TO_GATE,
                      x["ab_contact2"] + CUT + POLY_OVER_CUT + POLY_SPACE)
    x["a_contact"] = x["a_gate"] + POLY_OVER_CUT
    if row.track_x(PIN_TRACKS["A"][0]) - MCON // 2 < x["ab_contact2"] + CUT + LI_SPACE:
        raise ValueError("ebufn_2: the A pin patch comes near the a_b li")
    x["ab_out"] = max(x["a_gate"] + POLY_WIDTH + CUT_TO_GATE, x["a_contact"] + CUT + LI_SPACE)
    x["right"] = x["ab_out"] + CUT + DIFF_OVER_CUT
    return x


def check_met1(cell, pins):
    """Refuse met1 that blocks a word-line track or comes near a pin's router pad."""
    clear = MET1_WIDTH // 2 + MET1_SPACE
    band = kdb.Box(0, row.track_y(1) + clear, cell.width, row.track_y(5) - clear)
    hops = kdb.Region()
    for shape in cell.shapes:
        if shape.layer == "met1" and 0 < shape.y1 and shape.y2 < HEIGHT:
            hops.insert(kdb.Box(shape.x1, shape.y1, shape.x2, shape.y2))
    if not (hops - kdb.Region(band)).is_empty():
        raise ValueError("ebufn_2: a met1 hop leaves the band between the word-line tracks")
    for name, (column, line) in pins.items():
        x, y = row.track_x(column), row.track_y(line)
        pad = kdb.Box(x - PIN_PAD[0] // 2, y - PIN_PAD[1] // 2, x + PIN_PAD[0] // 2, y + PIN_PAD[1] // 2)
        if not (hops & kdb.Region(pad.enlarged(MET1_SPACE - 1, MET1_SPACE - 1))).is_empty():
            raise ValueError(f"ebufn_2: met1 comes near the pad of pin {name}")


def build():
    cell = row.new_cell("ebufn_2", SITES)
    cell.cell_class = "CORE"
    y = levels()
    x = columns()
    if x["right"] + DIFF_EDGE > cell.width:
        raise ValueError(f"ebufn_2 needs {x['right'] + DIFF_EDGE} units, more than {SITES} sites")

    def contact(layer, left, bottom):
        row.contact(cell, layer, left + HALF, bottom + HALF)

    # Draw the rows, with the input pfets narrower and a tab under the Z nfet contact
    left = x["te_out"] - DIFF_OVER_CUT
    cell.rect("ndiff", left, NDIFF_BOTTOM, x["right"], y["n_top"])
    cell.rect("ndiff", x["tab"], y["n_top"], x["nfet2"] - POLY_TO_DIFF, y["tab_top"])
    cell.rect("pdiff", left, y["p_input"], x["right"], PDIFF_TOP)

    # Widen the pfet row only beside the tri-state gates, to keep the up node small
    wide = [(x["ab_gate1"] - DIFF_PAST_GATE, x["pfet2"] + POLY_WIDTH + DIFF_PAST_GATE),
            (x["ab_gate2"] - DIFF_PAST_GATE, x["ab_gate2"] + POLY_WIDTH + DIFF_PAST_GATE)]
    if wide[0][0] < x["teb_gate"] + POLY_WIDTH or wide[1][1] > x["a_gate"]:
        raise ValueError("ebufn_2: the wide pfets reach an input gate")
    if wide[1][0] - wide[0][1] < row.DIFF_SPACE:
        wide = [(wide[0][0], wide[1][1])]
    for x1, x2 in wide:
        cell.rect("pdiff", x1, y["p_bottom"], x2, PDIFF_TOP)
    row.implants(cell)

    # Draw the gates through both rows
    bottom = NDIFF_BOTTOM - POLY_ENDCAP
    top = PDIFF_TOP + POLY_ENDCAP
    for gate in ("teb_gate", "ab_gate1", "ab_gate2", "a_gate"):
        cell.rect("poly", x[gate], bottom, x[gate] + POLY_WIDTH, top)

    # Draw the TE_B pfets with their strap, and the te nfets with theirs
    cell.rect("poly", x["pfet1"], y["pad"][0], x["pfet1"] + POLY_WIDTH, top)
    cell.rect("poly", x["pfet2"], y["teb_strap"][0], x["pfet2"] + POLY_WIDTH, top)
    cell.rect("poly", x["pfet1"], y["teb_strap"][0], x["pfet2"] + POLY_WIDTH, y["teb_strap"][1])
    cell.rect("poly", x["nfet1"], bottom, x["nfet1"] + POLY_WIDTH, y["te_strap"] + POLY_WIDTH)
    cell.rect("poly", x["nfet2"], bottom, x["nfet2"] + POLY_WIDTH, y["pad"][1])
    cell.rect("poly", x["nfet1"], y["te_strap"], x["nfet2"] + POLY_WIDTH, y["te_strap"] + POLY_WIDTH)

    # Place the poly contacts in one row across the channel
    for name in ("teb_contact", "ab_contact1", "pfet_contact", "nfet_contact", "ab_contact2", "a_contact"):
        row.poly_contact(cell, x[name] + HALF, y["contact"] + HALF)

    # Place the diffusion contacts
    for name, n_level in (("te_out", y["n_end"]), ("supply_left", y["down"]), ("inner_left", y["down"]),
                          ("supply_right", y["down"]), ("ab_out", y["n_end"])):
        contact("ndiffc", x[name], n_level)
        contact("pdiffc", x[name], y["p"])
    contact("pdiffc", x["z_p"], y["z_p"])
    contact("pdiffc", x["up_right"], y["p"])
    contact("ndiffc", x["z_n"], y["z_n"])
    contact("ndiffc", x["down_right"], y["down"])

    # Tie the supplies
    for name in ("supply_left", "supply_right"):
        cell.rect("li1", x[name], 0, x[name] + CUT, y["down"] + CUT + LI_OVER_CUT_END)
        cell.rect("li1", x[name], y["p"] - LI_OVER_CUT_END, x[name] + CUT, HEIGHT)

    # Join each inverter output over its contact column
    for name in ("te_out", "ab_out"):
        cell.rect("li1", x[name], y["n_end"] - LI_OVER_CUT_END, x[name] + CUT, y["p"] + CUT + LI_OVER_CUT_END)

    # Join up over the Z pfet contact and down under the Z nfet contact
    cell.rect("li1", x["inner_left"] - LI_OVER_CUT_END, y["p"], x["up_right"] + CUT + LI_OVER_CUT_END, y["p"] + CUT)
    for name in ("inner_left", "down_right"):
        cell.rect("li1", x[name] - LI_OVER_CUT_END, y["down"], x[name] + CUT + LI_OVER_CUT_END, y["down"] + CUT)
    cell.rect("li1", x["inner_left"], y["down_track"], x["down_right"] + CUT, y["down_track"] + LI_WIDTH)

    # Join Z from the nfet contact up to the pfet contact
    z_n, z_p = x["z_n"], x["z_p"]
    cell.rect("li1", x["z_n_li"][0], y["z_n"], x["z_n_li"][1], y["z_n"] + CUT)
    riser = cell.rect("li1", z_n, y["z_n"], z_n + CUT, y["z_p"] + CUT)
    cell.rect("li1", z_p, y["z_p"], z_n + CUT, y["z_p"] + CUT)
    cell.rect("li1", z_p, y["z_p"] - LI_OVER_CUT_END, z_p + CUT, y["z_p"] + CUT + LI_OVER_CUT_END)

    # Run TE_B from the inverter gate over the first a_b pad to the TE_B pad
    over_pad = y["over_pad"]
    pad_bottom, pad_top = y["pad"]
    teb = cell.rect("li1", x["teb_contact"], pad_bottom, x["teb_contact"] + CUT, over_pad + LI_WIDTH)
    cell.rect("li1", x["teb_contact"], over_pad, x["teb_drop"] + LI_WIDTH, over_pad + LI_WIDTH)
    cell.rect("li1", x["teb_drop"], pad_bottom, x["teb_drop"] + LI_WIDTH, over_pad + LI_WIDTH)

    # Run a_b from the second a_b pad over the A pad to the output column
    cell.rect("li1", x["ab_contact2"], pad_bottom, x["ab_contact2"] + CUT, over_pad + LI_WIDTH)
    cell.rect("li1", x["ab_contact2"], over_pad, x["ab_out"] + CUT, over_pad + LI_WIDTH)

    # Lift te from its pad to the hop
    cell.rect("li1", x["nfet_contact"], pad_bottom, x["nfet_contact"] + CUT, y["te_hop"] + MCON)

    # Hop te over Z to the inverter output
    for name in ("te_out", "nfet_contact"):
        row.contact(cell, "mcon", x[name] + HALF, y["te_hop"] + HALF)
        cell.rect("met1", x[name] - MET1_OVER_MCON_END, y["te_hop"] - MET1_OVER_MCON,
                  x[name] + CUT + MET1_OVER_MCON_END, y["te_hop"] + MCON + MET1_OVER_MCON)
    cell.rect("met1", x["te_out"] - MET1_OVER_MCON_END, y["te_wire"],
              x["nfet_contact"] + CUT + MET1_OVER_MCON_END, y["te_hop"] + MCON)

    # Hop a_b over Z between its two gate pads
    wire = (y["ab_wire"], y["ab_wire"] + MET1_WIDTH)
    first, second = x["ab_contact1"], x["ab_contact2"]
    row.contact(cell, "mcon", first + HALF, pad_top - HALF)
    cell.rect("met1", first - MET1_OVER_MCON, pad_top - MCON - MET1_OVER_MCON_END, first + CUT + MET1_OVER_MCON,
              wire[1])
    row.contact(cell, "mcon", second + HALF, over_pad + HALF)
    cell.rect("met1", second - MET1_OVER_MCON, over_pad - MET1_OVER_MCON_END, second + CUT + MET1_OVER_MCON,
              over_pad + MCON + MET1_OVER_MCON_END)
    cell.rect("met1", first - MET1_OVER_MCON, wire[0], second + CUT + MET1_OVER_MCON, wire[1])

    # Give every pin a landing on the routing tracks
    z_track, _ = row.nearest_track(z_n + HALF, 0)
    tracks = dict(PIN_TRACKS, Z=((z_track - row.TRACK_X0) // row.SITE, Z_LINE))
    reach = {"A": (x["a_contact"], pad_bottom, x["a_contact"] + CUT, pad_top),
             "TE_B": (teb.x1, teb.y1, teb.x2, teb.y2), "Z": (riser.x1, riser.y1, riser.x2, riser.y2)}
    check_met1(cell, tracks)

    # Label pins
    for name, (column, line) in tracks.items():
        patch = row.pin_patch(cell, column, line, reach[name])
        cell.label("li1", name, patch.x1, patch.y1, patch.x2, patch.y2, port=1,
                   direction="output" if name == "Z" else "input")
    return row.finish(cell)
