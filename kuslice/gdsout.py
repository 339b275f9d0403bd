# GDS writer

import klayout.db as kdb

from .geometry import LAYERS, Polygon, Rect, UNITS_PER_UM, nm_units


def cut_boxes(rect):
    """Cuts of a contact region, placed as Magic's squares-grid rule places them."""
    border, size, separation = (nm_units(value) for value in LAYERS[rect.layer].cut)
    boxes = []
    columns = (rect.width - 2 * border + separation) // (size + separation)
    rows = (rect.height - 2 * border + separation) // (size + separation)
    if columns < 1 or rows < 1:
        raise ValueError(f"contact region on {rect.layer} at {rect.x1} {rect.y1} holds no cut")
    x0 = rect.x1 + (rect.width - columns * size - (columns - 1) * separation) // 2
    y0 = rect.y1 + (rect.height - rows * size - (rows - 1) * separation) // 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + separation)
            y = y0 + row * (size + separation)
            boxes.append((x, y, x + size, y + size))
    return boxes


# KLayout mirrors about x first, then rotates
KLAYOUT_ORIENTATIONS = {
    "R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
    "MX": (0, True), "MXR90": (1, True), "MY": (2, True), "MYR90": (3, True),
}


def klayout_trans(transform):
    rotation, mirror = KLAYOUT_ORIENTATIONS[transform.orientation]
    return kdb.Trans(rotation, mirror, transform.dx, transform.dy)


def _layer_index(layout, name):
    layer, datatype = LAYERS[name].gds
    return layout.layer(layer, datatype)


def _box(x1, y1, x2, y2):
    return kdb.Box(x1, y1, x2, y2)


def _emit_shape(layout, target, shape):
    layer = LAYERS[shape.layer]
    if isinstance(shape, Polygon):
        if layer.purpose == "contact":
            raise ValueError(f"contact on {shape.layer} must be a rectangle")
        points = [kdb.Point(x, y) for x, y in shape.points]
        target.shapes(_layer_index(layout, shape.layer)).insert(kdb.Polygon(points))
        return
    if layer.purpose == "contact":
        for box in cut_boxes(shape):
            target.shapes(_layer_index(layout, shape.layer)).insert(_box(*box))
        for residue in layer.residues:
            target.shapes(_layer_index(layout, residue)).insert(_box(shape.x1, shape.y1, shape.x2, shape.y2))
        return
    if layer.purpose == "unstreamed":
        return
    if layer.purpose == "boundary":
        raise ValueError("the cell boundary comes from the cell box, not from a shape")
    target.shapes(_layer_index(layout, shape.layer)).insert(_box(shape.x1, shape.y1, shape.x2, shape.y2))


def _label_layers(label):
    text_layer = LAYERS[f"{label.layer}_label"] if f"{label.layer}_label" in LAYERS else None
    pin_layer = LAYERS[f"{label.layer}_pin"] if f"{label.layer}_pin" in LAYERS else None
    if text_layer is None:
        raise ValueError(f"layer {label.layer} has no label layer in the layer map")
    return text_layer, pin_layer


def _emit_label(layout, target, label):
    text_layer, pin_layer = _label_layers(label)
    x, y = label.centre
    target.shapes(layout.layer(*text_layer.gds)).insert(kdb.Text(label.text, kdb.Trans(x, y)))

    # Mark a port's box on the pin layer, as Magic streams it
    if label.port:
        if pin_layer is None:
            raise ValueError(f"port {label.text} is on {label.layer}, which has no pin layer")
        if label.x2 > label.x1 and label.y2 > label.y1:
            target.shapes(layout.layer(*pin_layer.gds)).insert(_box(label.x1, label.y1, label.x2, label.y2))


def build_layout(cell, layout=None, done=None):
    layout = layout or kdb.Layout()
    layout.dbu = 1.0 / UNITS_PER_UM
    done = {} if done is None else done
    if cell.name in done:
        return layout, done[cell.name]
    target = layout.create_cell(cell.name)
    done[cell.name] = target
    for shape in cell.shapes:
        _emit_shape(layout, target, shape)
    for label in cell.labels:
        _emit_label(layout, target, label)
    if cell.width and cell.height:
        target.shapes(_layer_index(layout, "boundary")).insert(_box(0, 0, cell.width, cell.height))
    for instance in cell.instances:
        _, child = build_layout(instance.cell, layout, done)
        transform = instance.transform
        target.insert(kdb.CellInstArray(child.cell_index(), klayout_trans(transform)))
    return layout, target


def write_gds(cell, path):
    layout, _ = build_layout(cell)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
