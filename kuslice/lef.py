# LEF writer

import klayout.db as kdb

from . import row
from .geometry import LAYERS, Polygon, UNITS_PER_UM
from .row import HEIGHT, PIN_PAD, SITE, SITE_NAME

# LEF layer of each drawn layer, and what a port on it connects down to
LEF_LAYERS = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
              "nwell": "nwell", "pwell": "pwell"}
ROUTING = ["li1", "met1", "met2", "met3", "met4"]


def _um(value):
    text = f"{value / UNITS_PER_UM:.3f}"
    return text


def _region(shapes, layer):
    region = kdb.Region()
    for shape in shapes:
        layer_row = LAYERS[shape.layer]
        if shape.layer == layer or (layer_row.purpose == "contact" and layer in layer_row.residues):
            if isinstance(shape, Polygon):
                region.insert(kdb.Polygon([kdb.Point(x, y) for x, y in shape.points]))
            else:
                region.insert(kdb.Box(shape.x1, shape.y1, shape.x2, shape.y2))
    return region.merged()


def _boxes(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            bbox = part.bbox()
            boxes.append((bbox.left, bbox.bottom, bbox.right, bbox.top))
    return sorted(boxes)


def _touching(region, box):
    probe = kdb.Region(kdb.Box(box[0], box[1], max(box[2], box[0] + 1), max(box[3], box[1] + 1)))
    return region.interacting(probe)


def _through_met1(shapes, li_net):
    """The li1 of a net, followed through mcons and met1 jumpers inside the cell."""
    li = _region(shapes, "li1")
    met1 = _region(shapes, "met1")
    mcon = kdb.Region()
    for shape in shapes:
        if shape.layer == "mcon":
            mcon.insert(kdb.Box(shape.x1, shape.y1, shape.x2, shape.y2))
    net = li_net.dup()
    while True:
        straps = met1.interacting(mcon & net)
        grown = (net + li.interacting(mcon & straps)).merged()
        if grown.area() == net.area():
            return net
        net = grown


def _connected_down(shapes, li_net):
    """Gate area and diffusion area reached from an li1 net through licon."""
    poly = _region(shapes, "poly")
    diff = _region(shapes, "ndiff") + _region(shapes, "pdiff")
    poly_cuts = _region(shapes, "polyc") & li_net
    diff_cuts = (_region(shapes, "ndiffc") + _region(shapes, "pdiffc")) & li_net
    gates = poly.interacting(poly_cuts) & diff
    diffusion = (diff - poly).interacting(diff_cuts)
    scale = UNITS_PER_UM ** 2
    return gates.area() / scale, diffusion.area() / scale


def clear_crossings(met1, net):
    """Track crossings of a pin's li1 where an mcon fits and the met1 pad clears the cell's met1."""
    space = row.rule("met1.2")
    found = []
    for x, y in row.on_track(net):
        pad = kdb.Region(kdb.Box(x - PIN_PAD[0] // 2, y - PIN_PAD[1] // 2, x + PIN_PAD[0] // 2, y + PIN_PAD[1] // 2))
        if (pad & met1).is_empty() and pad.separation_check(met1, space).is_empty():
            found.append((x, y))
    return found


def access_points(cell):
    """Clear track crossings of every li1 signal pin, by pin name."""
    shapes, labels = cell.flat()
    li, met1 = _region(shapes, "li1"), _region(shapes, "met1")
    points = {}
    for label in labels:
        if label.port and label.layer == "li1" and label.use == "signal":
            net = _touching(li, (label.x1, label.y1, label.x2, label.y2))
            if net.is_empty():
                raise ValueError(f"{cell.name}: pin {label.text} has no li1 under its label")
            points[label.text] = clear_crossings(met1, net)
    return points


def macro_text(cell):
    shapes, labels = cell.flat()
    lines = [f"MACRO {cell.name}", f"  CLASS {getattr(cell, 'cell_class', 'CORE')} ;",
             f"  FOREIGN {cell.name} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;", "  SYMMETRY X Y R90 ;",
             f"  SITE {SITE_NAME} ;"]
    if cell.height != HEIGHT or cell.width % SITE:
        raise ValueError(f"{cell.name} is not a whole number of sites")
    regions = {layer: _region(shapes, layer) for layer in LEF_LAYERS}
    used = {layer: kdb.Region() for layer in LEF_LAYERS}

    # Refuse a pin that the router cannot reach from met1
    for pin, points in access_points(cell).items():
        if not points:
            raise ValueError(f"{cell.name}: pin {pin} has no track crossing that holds an mcon inside its li1"
                             f" with a met1 pad clear of the cell's met1")

    # Write pins in port order
    for label in sorted((label for label in labels if label.port), key=lambda label: label.port):
        net = _touching(regions[label.layer], (label.x1, label.y1, label.x2, label.y2))
        if net.is_empty():
            raise ValueError(f"{cell.name}: pin {label.text} has no {label.layer} under its label")
        used[label.layer] += net
        lines.append(f"  PIN {label.text}")
        if label.layer == "li1" and label.use == "signal":
            gate, diffusion = _connected_down(shapes, _through_met1(shapes, net))
            if gate:
                lines.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} ;")
        lines.append(f"    DIRECTION {label.direction.upper()} ;")
        lines.append(f"    USE {label.use.upper()} ;")
        if label.use in ("power", "ground") and label.layer == "met1":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines.append(f"      LAYER {LEF_LAYERS[label.layer]} ;")
        for x1, y1, x2, y2 in _boxes(net):
            lines.append(f"        RECT {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)} ;")
        lines.append("    END")
        lines.append(f"  END {label.text}")

    # Cover the rest of the metal
    obstruction = []
    for layer in ROUTING:
        rest = regions[layer] - used[layer]
        if rest.is_empty():
            continue
        obstruction.append(f"    LAYER {LEF_LAYERS[layer]} ;")
        obstruction.extend(f"      RECT {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)} ;"
                           for x1, y1, x2, y2 in _boxes(rest))
    if obstruction:
        lines.append("  OBS")
        lines.extend(obstruction)
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines)


def library_text(cells):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"SITE {SITE_NAME}", "  SYMMETRY Y ;", "  CLASS CORE ;",
             f"  SIZE {_um(SITE)} BY {_um(HEIGHT)} ;", f"END {SITE_NAME}", ""]
    for cell in cells:
        lines.append(macro_text(cell))
        lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write_lef(cells, path):
    with open(path, "w") as handle:
        handle.write(library_text(cells))
    return path
