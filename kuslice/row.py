# Row template

from dataclasses import replace

import klayout.db as kdb

from .geometry import Cell, um
from .rules import default_rules

LIBRARY = "kuslice"
SITE_NAME = "kuslice_site"

HEIGHT = um(2.38)
SITE = um(0.46)
TRACK_X0 = um(0.23)
TRACK_Y0 = um(0.17)
TRACK_Y = um(0.34)
RAIL_HALF = um(0.24)

# Well edge, chosen so that a 0.79 um pfet fits above it
NWELL_BOTTOM = um(1.175)
NWELL_OVER = um(0.19)

# NPC band that every cell carries where its NPC comes near a side edge, so
# that neighbours merge
NPC_EDGE_BAND = (um(0.975), um(1.245))

# Implant bands: nsdm below and psdm above in logic cells. The tap keeps the
# row-edge strips of both and turns them over in between, 0.38 um clear of the
# neighbours' bands.
NSDM_TOP = um(1.0)
PSDM_BOTTOM = um(1.23)


def rule(name, *layers):
    """A rule value in grid units; layers pick one instance where the table holds several."""
    return default_rules().units(name, list(layers) if layers else None)


# Rule values used throughout
POLY_WIDTH = rule("poly.1a")
POLY_SPACE = rule("poly.2")
POLY_ENDCAP = rule("poly.8", "*poly", "allfetsstd")
DIFF_SPACE = rule("diff/tap.3", "alldifflv", "alldifflv")
CUT = rule("licon.1", "ndc/li")
CUT_SPACE = rule("licon.2", "allndiffcont", "allndiffcont")
DIFF_OVER_CUT = rule("licon.5a", "ndc/a")
DIFF_OVER_CUT_END = rule("licon.5c", "ndc/a")
TAP_OVER_CUT_END = rule("licon.7", "psc/a")
CUT_TO_GATE = rule("licon.11", "ndc,pdc", "scnfet")
POLY_OVER_CUT = rule("licon.8", "pc/a")
POLY_OVER_CUT_END = rule("licon.8a", "pc/a")
PC_TO_NDIFF = rule("licon.14")
PC_TO_PDIFF = rule("licon.9 + psdm.5a")
# Magic derives NPC and the implants, so its tech file has no width or
# spacing rule for them; these are the kit's KLayout deck values
NPC_OVER_PC = um(0.1)
NPC_SPACE = um(0.27)
IMPLANT_SPACE = um(0.38)
# Met1 pad that a router or the macro puts on a pin's track crossing
PIN_PAD = (um(0.26), um(0.29))
LI_WIDTH = rule("li.1")
LI_SPACE = rule("li.3")
LI_OVER_CUT_END = rule("li.5", "ndc/li")
MCON = rule("mcon.1")
MET1_OVER_MCON = rule("met1.4")
NWELL_OVER_PDIFF = rule("diff/tap.8", "*pdiff")
NWELL_TO_NDIFF = rule("diff/tap.9", "*ndiff")
NWELL_OVER_NTAP = rule("diff/tap.10")
NWELL_TO_PTAP = rule("diff/tap.11", "*psd")
IMPLANT_OVER_DIFF = rule("nsd.5a", "(*pdiff)/a")

# Half the diffusion spacing, so that abutted cells keep it
DIFF_EDGE = (DIFF_SPACE + 1) // 2
POLY_EDGE = (POLY_SPACE + 1) // 2
LI_EDGE = (LI_SPACE + 1) // 2

# Diffusion rows, as near the rails as the gate end caps allow across rows
NDIFF_BOTTOM = POLY_EDGE + POLY_ENDCAP
PDIFF_TOP = HEIGHT - NDIFF_BOTTOM


def track_x(index):
    return TRACK_X0 + index * SITE


def track_y(index):
    return TRACK_Y0 + index * TRACK_Y


def on_track(region):
    """Track crossings where an mcon fits inside an li1 region."""
    half = MCON // 2
    box = region.bbox()
    found = []
    for column in range(max(0, (box.left - TRACK_X0) // SITE - 1), (box.right - TRACK_X0) // SITE + 2):
        for line in range(max(0, (box.bottom - TRACK_Y0) // TRACK_Y - 1), (box.top - TRACK_Y0) // TRACK_Y + 2):
            x, y = track_x(column), track_y(line)
            probe = kdb.Region(kdb.Box(x - half, y - half, x + half, y + half))
            if (probe - region).is_empty():
                found.append((x, y))
    return found


def nearest_track(x, y):
    column = max(0, round((x - TRACK_X0) / SITE))
    line = max(0, round((y - TRACK_Y0) / TRACK_Y))
    return track_x(column), track_y(line)


def pin_patch(cell, column, line, reach):
    """An mcon-sized li1 square on a track crossing, joined sideways to the li1 box reach."""
    x, y = track_x(column), track_y(line)
    half = MCON // 2
    patch = cell.rect("li1", x - half, y - half, x + half, y + half)
    top = min(patch.y2, reach[3])
    bottom = top - LI_WIDTH
    if top <= max(patch.y1, reach[1]) or bottom < min(patch.y1, reach[1]):
        raise ValueError(f"{cell.name}: track crossing ({x}, {y}) is out of reach of its pin")
    cell.rect("li1", min(patch.x1, reach[0]), bottom, max(patch.x2, reach[2]), top)
    return patch


def new_cell(name, sites, well=True):
    """A row cell with rails, wells, implants, marker and supply labels."""
    cell = Cell(f"{LIBRARY}__{name}", sites * SITE, HEIGHT)
    width = cell.width
    cell.poly_contacts = []

    # Draw rails
    for y in (0, HEIGHT):
        cell.rect("met1", 0, y - RAIL_HALF, width, y + RAIL_HALF)
        cell.rect("li1", 0, y - LI_WIDTH // 2, width, y + LI_WIDTH // 2)
        for site in range(sites):
            x = track_x(site)
            cell.rect("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)
    cell.label("met1", "VGND", 0, -RAIL_HALF, width, RAIL_HALF, port=1, direction="inout", use="ground")
    cell.label("met1", "VPWR", 0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF, port=2, direction="inout",
               use="power")

    # Draw wells and body labels
    if well:
        cell.rect("nwell", -NWELL_OVER, NWELL_BOTTOM, width + NWELL_OVER, HEIGHT + NWELL_OVER)
        x = width // 2
        cell.label("nwell", "VPB", x, HEIGHT - RAIL_HALF, x, HEIGHT - RAIL_HALF, port=3, direction="inout",
                   use="power")
        cell.rect("pwell", x - LI_WIDTH // 2, RAIL_HALF - LI_WIDTH, x + LI_WIDTH // 2, RAIL_HALF)
        cell.label("pwell", "VNB", x - LI_WIDTH // 2, RAIL_HALF - LI_WIDTH, x + LI_WIDTH // 2, RAIL_HALF,
                   port=4, direction="inout", use="ground")
    cell.rect("areaid_sc", 0, 0, width, HEIGHT)

    # One hvtp band over the full width, from the nwell edge (0.18 um below the
    # lowest pfet, hvtp.3) to the top edge, so that the bands of flipped and
    # staggered rows merge at the VPWR rail (hvtp.1 and hvtp.2)
    cell.rect("hvtp", 0, NWELL_BOTTOM, width, HEIGHT)
    return cell


def implants(cell):
    """nsdm at the bottom and psdm at the top, across the whole cell."""
    cell.rect("nsdm", 0, -NWELL_OVER, cell.width, NSDM_TOP)
    cell.rect("psdm", 0, PSDM_BOTTOM, cell.width, HEIGHT + NWELL_OVER)


def contact(cell, layer, x, y):
    """One licon or mcon region centred on (x, y)."""
    half = CUT // 2
    return cell.rect(layer, x - half, y - half, x + half, y + half)


def poly_contact(cell, x, y, pad_left=None, pad_right=None, wide=False, li=True):
    """A poly contact centred on (x, y), with its poly pad and, unless li is False, its li pad.

    The poly pad takes the larger enclosure in x when wide is set, else in y. Returns the poly pad."""
    half = CUT // 2
    over_x = POLY_OVER_CUT_END if wide else POLY_OVER_CUT
    over_y = POLY_OVER_CUT if wide else POLY_OVER_CUT_END
    contact(cell, "polyc", x, y)
    left = x - half - over_x if pad_left is None else pad_left
    right = x + half + over_x if pad_right is None else pad_right
    pad = cell.rect("poly", left, y - half - over_y, right, y + half + over_y)
    if li:
        cell.rect("li1", x - half, y - half - LI_OVER_CUT_END, x + half, y + half + LI_OVER_CUT_END)
    cell.poly_contacts.append((x - half, y - half, x + half, y + half))
    return pad


def npc(cell):
    """NPC over every group of poly contacts, as one box per group."""
    region = kdb.Region()
    for x1, y1, x2, y2 in cell.poly_contacts:
        region.insert(kdb.Box(x1, y1, x2, y2))
    grow = (NPC_SPACE + 1) // 2

    # Take each group's bounding box, because Magic's own grow and shrink
    # bridges diagonal neighbours that a true closing leaves apart
    groups = region.sized(NPC_OVER_PC).sized(grow).merged()
    boxes = kdb.Region()
    for polygon in groups.each():
        bbox = polygon.bbox()
        boxes.insert(bbox.enlarged(-grow, -grow))
    region = boxes.merged()

    # Run NPC out to a side edge it comes near, over the shared edge band
    band_bottom, band_top = NPC_EDGE_BAND
    for polygon in list(region.each()):
        bbox = polygon.bbox()
        if bbox.left < NPC_SPACE:
            region.insert(kdb.Box(0, bbox.bottom, bbox.right, bbox.top))
            region.insert(kdb.Box(0, band_bottom, max(NPC_SPACE, bbox.left + 1), band_top))
        if cell.width - bbox.right < NPC_SPACE:
            region.insert(kdb.Box(bbox.left, bbox.bottom, cell.width, bbox.top))
            region.insert(kdb.Box(min(cell.width - NPC_SPACE, bbox.right - 1), band_bottom, cell.width, band_top))
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            bbox = part.bbox()
            cell.rect("npc", bbox.left, bbox.bottom, bbox.right, bbox.top)


SUPPLY_ORDER = ["VGND", "VNB", "VPB", "VPWR"]


def number_ports(cell):
    """Port order of the kit's netlists: inputs, supplies, then outputs."""
    labels = [label for label in cell.labels if label.port]
    inputs = [label for label in labels if label.direction == "input"]
    supplies = sorted((label for label in labels if label.text in SUPPLY_ORDER),
                      key=lambda label: SUPPLY_ORDER.index(label.text))
    outputs = [label for label in labels if label not in inputs and label not in supplies]
    order = {label.text: index + 1 for index, label in enumerate(inputs + supplies + outputs)}
    cell.labels = [replace(label, port=order[label.text]) if label.port else label for label in cell.labels]


def finish(cell):
    npc(cell)
    number_ports(cell)
    del cell.poly_contacts
    return cell


class Stack:
    """Gate and contact columns of a transistor stack shared by the n and p rows."""

    def __init__(self, gaps, left):
        # gaps[i] is "c" for a contact between gate i and gate i + 1, else "s"
        self.cuts = [left + DIFF_OVER_CUT]
        self.gates = []
        x = self.cuts[0] + CUT + CUT_TO_GATE
        for gap in list(gaps) + ["end"]:
            self.gates.append((x, x + POLY_WIDTH))
            x += POLY_WIDTH
            if gap == "c" or gap == "end":
                self.cuts.append(x + CUT_TO_GATE)
                x += CUT_TO_GATE + CUT + CUT_TO_GATE
            elif gap == "s":
                self.cuts.append(None)
                x += POLY_SPACE
            else:
                raise ValueError(f"unknown gap {gap!r}")
        self.left = left
        self.right = self.cuts[-1] + CUT + DIFF_OVER_CUT

    @staticmethod
    def span(gaps):
        return Stack(gaps, 0).right

    def cut_centre(self, index):
        if self.cuts[index] is None:
            raise ValueError(f"no contact column at {index}")
        return self.cuts[index] + CUT // 2


def diff_cuts(bottom, top, count=None, where="centre"):
    """y centres of the cuts in a diffusion row, as many as fit unless count is given."""
    fit = (top - bottom - 2 * DIFF_OVER_CUT_END + CUT_SPACE) // (CUT + CUT_SPACE)
    count = fit if count is None else count
    if count < 1 or count > fit:
        raise ValueError(f"{count} cuts do not fit between {bottom} and {top}")
    span = count * CUT + (count - 1) * CUT_SPACE
    if where == "top":
        first = top - DIFF_OVER_CUT_END - span
    elif where == "bottom":
        first = bottom + DIFF_OVER_CUT_END
    else:
        first = bottom + (top - bottom - span) // 2
    return [first + CUT // 2 + index * (CUT + CUT_SPACE) for index in range(count)]


def draw_stack(cell, stack, wn, wp, n_cuts, p_cuts):
    """Diffusion rows, gate poly and diffusion contacts. n_cuts and p_cuts map a column to its y centres."""
    n_top = NDIFF_BOTTOM + wn
    p_bottom = PDIFF_TOP - wp
    if p_bottom - NWELL_OVER_PDIFF < NWELL_BOTTOM or n_top + NWELL_TO_NDIFF > NWELL_BOTTOM:
        raise ValueError(f"{cell.name}: diffusion rows do not fit the row's nwell edge")
    cell.rect("ndiff", stack.left, NDIFF_BOTTOM, stack.right, n_top)
    cell.rect("pdiff", stack.left, p_bottom, stack.right, PDIFF_TOP)
    for x1, x2 in stack.gates:
        cell.rect("poly", x1, NDIFF_BOTTOM - POLY_ENDCAP, x2, PDIFF_TOP + POLY_ENDCAP)
    for column, centres in n_cuts.items():
        for y in centres:
            contact(cell, "ndiffc", stack.cut_centre(column), y)
    for column, centres in p_cuts.items():
        for y in centres:
            contact(cell, "pdiffc", stack.cut_centre(column), y)
    return n_top, p_bottom


def li_column(cell, stack, column, y1, y2):
    """A vertical li strip over a contact column."""
    x = stack.cuts[column]
    return cell.rect("li1", x, y1, x + CUT, y2)
