# Magic .mag writer

import klayout.db as kdb

from .geometry import LAYERS, Polygon, ORIENTATIONS

TECH = "sky130A"

# Magic type names, in the order that the .mag lists them
ORDER = [
    "nwell", "pwell", "ndiff", "pdiff", "nsubdiff", "psubdiff", "nmos", "pmos", "scnmos", "scpmos",
    "scpmoshvt", "ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "poly", "polycont", "locali", "viali",
    "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
]

DIFFUSION_TYPES = {"ndiff": ("scnmos", "nmos"), "pdiff": ("scpmos", "pmos")}


def _region(shapes, layer):
    region = kdb.Region()
    for shape in shapes:
        if shape.layer != layer:
            continue
        if isinstance(shape, Polygon):
            region.insert(kdb.Polygon([kdb.Point(x, y) for x, y in shape.points]))
        else:
            region.insert(kdb.Box(shape.x1, shape.y1, shape.x2, shape.y2))
    return region.merged()


def _rects(region):
    """Disjoint rectangles of a Manhattan region."""
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_box():
            for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                if not part.is_box():
                    raise ValueError(f"shape at {part.bbox()} is not Manhattan")
                boxes.append(part.bbox())
        else:
            boxes.append(polygon.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def paint_regions(cell):
    """Magic type name to region, with each plane's types disjoint."""
    shapes = cell.shapes
    regions = {name: _region(shapes, name) for name, layer in LAYERS.items()
               if layer.purpose in ("drawing", "unstreamed", "contact")}
    standard = _region(shapes, "areaid_sc")

    # Clear each contact's residues under it
    painted = {}
    for name, layer in LAYERS.items():
        if layer.purpose not in ("drawing", "unstreamed") or name in ("ndiff", "pdiff", "poly"):
            continue
        region = regions[name].dup()
        for contact in LAYERS.values():
            if contact.purpose == "contact" and name in contact.residues:
                region -= regions[contact.name]
        painted[layer.magic] = region

    # Split gates from diffusion and poly
    contacts = kdb.Region()
    for contact in LAYERS.values():
        if contact.purpose == "contact" and any(r in ("ndiff", "pdiff", "poly", "ntap", "ptap")
                                                for r in contact.residues):
            contacts += regions[contact.name]
    poly = regions["poly"] - contacts
    for diffusion, (standard_type, plain_type) in DIFFUSION_TYPES.items():
        diff = regions[diffusion] - contacts
        gate = diff & poly
        painted[standard_type] = gate & standard
        painted[plain_type] = gate - standard
        painted[diffusion] = diff - poly

    # pfet gates under hvtp in a standard cell are the high-threshold device;
    # Magic has no type for one outside the marker that we draw
    high = _region(shapes, "hvtp")
    painted["scpmoshvt"] = painted["scpmos"] & high
    painted["scpmos"] -= high
    if not (painted["pmos"] & high).is_empty():
        raise ValueError(f"{cell.name}: a pfet under hvtp lies outside areaid.standardc")
    painted["poly"] = poly - regions["ndiff"] - regions["pdiff"]

    for name, layer in LAYERS.items():
        if layer.purpose == "contact":
            painted[layer.magic] = regions[name]
    return {name: region for name, region in painted.items() if not region.is_empty()}


def _hints(cell):
    hints = {}
    for name, layer in LAYERS.items():
        if layer.purpose != "hint":
            continue
        boxes = _rects(_region(cell.shapes, name))
        if boxes:
            key = layer.magic
            hints[key] = " ".join(f"{x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in boxes)
    return hints


def _transform_line(transform):
    xx, xy, yx, yy = ORIENTATIONS[transform.orientation]
    return f"transform {xx} {xy} {transform.dx} {yx} {yy} {transform.dy}"


def mag_text(cell):
    lines = ["magic", f"tech {TECH}", "magscale 1 2", "timestamp 0"]
    painted = paint_regions(cell)
    unknown = set(painted) - set(ORDER)
    if unknown:
        raise ValueError(f"no .mag order for Magic types {sorted(unknown)}")
    for name in ORDER:
        if name in painted:
            lines.append(f"<< {name} >>")
            lines.extend(f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in _rects(painted[name]))

    # Place subcells
    for instance in cell.instances:
        child = instance.cell
        lines.append(f"use {child.name}  {instance.name}")
        lines.append("timestamp 0")
        lines.append(_transform_line(instance.transform))
        lines.append(f"box 0 0 {child.width} {child.height}")

    # Write labels and ports
    if cell.labels:
        lines.append("<< labels >>")
        for label in cell.labels:
            magic_type = LAYERS[label.layer].magic
            lines.append(f"flabel {magic_type} s {label.x1} {label.y1} {label.x2} {label.y2} 0 "
                         f"FreeSans 160 0 0 0 {label.text}")
            if label.port:
                words = [f"port {label.port} nsew", label.use]
                if label.direction:
                    words.append(label.direction)
                lines.append(" ".join(words))

    # Write properties
    lines.append("<< properties >>")
    if cell.width and cell.height:
        lines.append(f"string FIXED_BBOX 0 0 {cell.width} {cell.height}")
    for key, value in sorted(_hints(cell).items()):
        lines.append(f"string {key} {value}")
    for key, value in sorted(cell.properties.items()):
        if key in ("GDS_FILE", "GDS_START"):
            raise ValueError(f"{key} would make Magic copy the GDS instead of reading the paint")
        lines.append(f"string {key} {value}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(cell, path):
    with open(path, "w") as handle:
        handle.write(mag_text(cell))
    return path
