# Layers and small drawing helpers for the row

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "boundary": (189, 0),
}
PIN, TEXT = 2, 25


def box(layer, x0, y0, x1, y1):
    return [(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]


def centred(layer, x, y, width, height):
    return box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contact(x, y, on="activ", metal="h"):
    """A contact with its 0.3 um pad on activ or poly and Metal1 with endcaps along metal."""
    shapes = centred("cont", x, y, 0.16, 0.16) + centred(on, x, y, 0.3, 0.3)
    if metal:
        shapes += centred("metal1", x, y, *((0.26, 0.16) if metal == "h" else (0.16, 0.26)))
    return shapes


def via(x, y, levels=(1, 2), lower="h", pad=None):
    """Via1, via2 or both on one spot, Metal1 with endcaps along lower, and a Metal2 pad."""
    shapes = centred("metal2", x, y, *(pad or (0.2, 0.29)))
    if 1 in levels:
        cap = (0.29, 0.21) if lower == "h" else (0.21, 0.29)
        shapes += centred("via1", x, y, 0.19, 0.19) + centred("metal1", x, y, *cap)
    if 2 in levels:
        shapes += centred("via2", x, y, 0.19, 0.19) + centred("metal3", x, y, 0.29, 0.2)
    return shapes


def gate(x, y0, y1, length):
    return box("gatpoly", x - length / 2, y0, x + length / 2, y1)


def turned(shapes, width, height):
    """The shapes turned half round about the centre of a width by height frame."""
    return [(layer, width - x1, height - y1, width - x0, height - y0)
            for layer, x0, y0, x1, y1 in shapes]


def snap(value):
    return round(value * 200) * 5


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def put(layout, cell, shapes):
    for layer, x0, y0, x1, y1 in shapes:
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            raise ValueError(f"empty {layer} shape at {x0:.3f} {y0:.3f}")
        box = db.Box(snap(x0), snap(y0), snap(x1), snap(y1))
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layout, cell, layer, name, x0, y0, x1, y1):
    """A port: its metal, the pin shape, and the text on both the pin and text purposes."""
    number = LAYERS[layer][0]
    put(layout, cell, box(layer, x0, y0, x1, y1))
    box_ = db.Box(snap(x0), snap(y0), snap(x1), snap(y1))
    cell.shapes(layout.layer(number, PIN)).insert(box_)
    for purpose in (PIN, TEXT):
        text = db.Text(name, db.Trans(box_.center().x, box_.center().y))
        cell.shapes(layout.layer(number, purpose)).insert(text)


def place(parent, child, x=0.0, y=0.0, mirrored=False):
    rotation = db.Trans.M0 if mirrored else db.Trans.R0
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, snap(x), snap(y))))
