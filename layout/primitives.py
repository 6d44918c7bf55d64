"""Shapes, cuts and PCell devices shared by the drawing scripts."""
import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
PIN, LABEL = 2, 25

# cut size, cut space, enclosure by the metals below and above
CUTS = {
    "Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
    "Via4": (0.19, 0.22, 0.05), "TopVia2": (0.9, 1.06, 0.5),
}
BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4", "TopVia2": "TopMetal1"}
ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4", "Via4": "Metal5", "TopVia2": "TopMetal2"}


def rect(cell, layer, x1, y1, x2, y2, trans=db.DCplxTrans()):
    box = trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(LAYERS[layer], 0)).insert(box)


def track(cell, layer, x1, x2, y, half, trans=db.DCplxTrans()):
    rect(cell, layer, x1, y - half, x2, y + half, trans)


def pin(cell, layer, x1, y1, x2, y2, name):
    box = db.DBox(x1, y1, x2, y2)
    rect(cell, layer, x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(LAYERS[layer], PIN)).insert(box)
    for purpose in (PIN, LABEL):
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        cell.shapes(cell.layout().layer(LAYERS[layer], purpose)).insert(text)


def via(cell, cut, x, y, columns=1, rows=1, trans=db.DCplxTrans()):
    """An array of cuts centred on (x, y), with both metals enclosing it."""
    size, space, enclosure = CUTS[cut]
    pitch = size + space
    width = columns * pitch - space
    height = rows * pitch - space
    left, bottom = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = left + column * pitch, bottom + row * pitch
            rect(cell, cut, cx, cy, cx + size, cy + size, trans)
    for metal in (BELOW[cut], ABOVE[cut]):
        rect(cell, metal, left - enclosure, bottom - enclosure, left + width + enclosure,
             bottom + height + enclosure, trans)


def device(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def shift(x, y):
    return db.DCplxTrans(1, 0, False, x, y)


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), shift(x, y)))
