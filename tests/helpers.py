"""Damage for tests: copies of a cell's layout with one thing changed."""
from pathlib import Path

import klayout.db as db

from suhold.layout import KIT_LAYERS, read_cell


def load(gds: Path, cell: str):
    return read_cell(gds, cell)


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*KIT_LAYERS[name]))


def cut(layout, cell, name, box):
    """Removes box from every shape of a layer."""
    layer = shapes(layout, cell, name)
    region = db.Region(layer) - db.Region(box)
    layer.clear()
    layer.insert(region)


def erase_labels(layout, cell, text):
    labels = shapes(layout, cell, "Metal1.text")
    for s in [s for s in labels.each() if s.text_string == text]:
        labels.erase(s)


def add_label(layout, cell, text, x, y):
    shapes(layout, cell, "Metal1.text").insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def um_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def save(layout, out: Path) -> Path:
    layout.write(str(out))
    return out
