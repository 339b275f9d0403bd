# Well tap

import math

from .. import row
from ..geometry import UNITS_PER_UM
from ..row import (CUT, HEIGHT, IMPLANT_OVER_DIFF, LI_OVER_CUT_END, NWELL_BOTTOM, NWELL_OVER_NTAP,
                   TAP_OVER_CUT_END)
from ..rules import default_rules


def tap_size():
    """Width and height of a one-cut tap that meets the tap area rule."""
    area = max(default_rules().um("psd.10b"), default_rules().um("nsd.10b")) * UNITS_PER_UM ** 2
    height = CUT + 2 * TAP_OVER_CUT_END
    width = max(CUT, 2 * math.ceil(area / height / 2))
    return width, height


def build():
    cell = row.new_cell("tap_1", 1, well=False)
    cell.cell_class = "CORE WELLTAP"
    x = row.track_x(0)
    half = CUT // 2
    edge = row.NWELL_OVER
    width, height = tap_size()
    cell.rect("nwell", -edge, NWELL_BOTTOM, cell.width + edge, HEIGHT + edge)

    # Tie the substrate to VGND
    bottom = edge + IMPLANT_OVER_DIFF
    top = bottom + height
    if top + IMPLANT_OVER_DIFF > row.PSDM_BOTTOM - row.IMPLANT_SPACE or top + row.NWELL_TO_PTAP > NWELL_BOTTOM:
        raise ValueError("tap_1: p-tap does not fit its implant and well")
    cell.rect("ptap", x - width // 2, bottom, x + width // 2, top)
    y = (bottom + top) // 2
    row.contact(cell, "ptapc", x, y)
    cell.rect("li1", x - half, 0, x + half, y + half + LI_OVER_CUT_END)

    # Tie the nwell to VPWR
    top = HEIGHT - edge - IMPLANT_OVER_DIFF
    bottom = top - height
    if bottom < max(NWELL_BOTTOM + NWELL_OVER_NTAP, row.NSDM_TOP + row.IMPLANT_SPACE + IMPLANT_OVER_DIFF):
        raise ValueError("tap_1: n-tap does not fit its well and implant")
    cell.rect("ntap", x - width // 2, bottom, x + width // 2, top)
    y = (bottom + top) // 2
    row.contact(cell, "ntapc", x, y)
    cell.rect("li1", x - half, y - half - LI_OVER_CUT_END, x + half, HEIGHT)

    # Draw implants, turned over between the row-edge strips
    cell.rect("nsdm", 0, -edge, cell.width, edge)
    cell.rect("psdm", 0, edge, cell.width, row.PSDM_BOTTOM - row.IMPLANT_SPACE)
    cell.rect("nsdm", 0, row.NSDM_TOP + row.IMPLANT_SPACE, cell.width, HEIGHT - edge)
    cell.rect("psdm", 0, HEIGHT - edge, cell.width, HEIGHT + edge)
    return row.finish(cell)
