"""The XOR of Activ, GatPoly and Metal1 between a cell of ours and every kit cell, in each of
the four orientations of a row: a cell of ours must equal none of them."""
from pathlib import Path

import klayout.db as db

from . import spec
from .layout import KIT_LAYERS, boundary_box, kit_layout, read_cell

XOR_LAYERS = tuple(spec.limit("limit.xor", "layers"))
ORIENTATIONS = (db.Trans.R0, db.Trans.M0, db.Trans.M90, db.Trans.R180)


def _normalised_layers(layout, cell, rot):
    """The cell's XOR layers, turned and moved so that its boundary starts at the origin."""
    regions = {}
    for name in XOR_LAYERS:
        li = layout.find_layer(*KIT_LAYERS[name])
        regions[name] = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    box = boundary_box(layout, cell)
    if box.empty():
        box = cell.bbox()
    t = db.Trans(rot, db.Vector(0, 0))
    moved = box.transformed(t)
    t = db.Trans(db.Vector(-moved.left, -moved.bottom)) * t
    return {n: r.transformed(t).merged() for n, r in regions.items()}


def equal_kit_cells(gds: Path, cell_name: str) -> list:
    """Kit cells (with orientation) whose Activ, GatPoly and Metal1 all XOR to nothing against ours."""
    ours_layout, ours = read_cell(gds, cell_name)
    mine = _normalised_layers(ours_layout, ours, db.Trans.R0)
    kit = kit_layout()
    equal = []
    for cell in kit.each_cell():
        if cell.is_empty():
            continue
        for rot in ORIENTATIONS:
            theirs = _normalised_layers(kit, cell, rot)
            if all((mine[n] ^ theirs[n]).is_empty() for n in XOR_LAYERS):
                equal.append(f"{cell.name} ({db.Trans(rot, db.Vector(0, 0)).to_s()})")
    return equal


def kit_cell_count() -> int:
    kit = kit_layout()
    return sum(1 for c in kit.each_cell() if not c.is_empty())
