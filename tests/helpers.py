"""Damage for tests: copies of a cell's layout with one thing changed."""
from pathlib import Path

import klayout.db as db

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
         "Metal1.text": (8, 25), "NWell": (31, 0), "prBoundary": (189, 4)}


def load(gds: Path, cell: str):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell)


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYER[name]))


def um_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def save(layout, out: Path) -> Path:
    layout.write(str(out))
    return out
