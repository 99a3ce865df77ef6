"""Drawing cells (the KLayout Ruby macro macros/su_cell.rb) and reading drawn or kit layouts."""
import os
import shutil
from pathlib import Path

import klayout.db as db

from .kit import BUILD, ROOT, SuholdError, fresh_dir, run, stdcell

# The kit's layer names and GDS layer/datatype ("Facts about the kit's tools", section "Template";
# macros/suhold_draw.rb draws with the same).
KIT_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
              "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}


def klayout() -> str:
    exe = shutil.which("klayout")
    if not exe:
        raise SuholdError("klayout is not on PATH")
    return exe


def build_gds(name: str, out: Path = None) -> Path:
    """Draws one cell (or 'all') into out, by default build/cells/<name>.gds."""
    out = Path(out or BUILD / "cells" / f"{name}.gds")
    run_dir = fresh_dir(BUILD / "runs" / f"draw_{name}_{os.getpid()}")
    proc = run([klayout(), "-b", "-r", ROOT / "macros" / "su_cell.rb", "-rd", f"cell={name}",
                "-rd", f"out={out.resolve()}"], run_dir, "draw.log", check=False)
    if proc.returncode != 0:
        msg = [l for l in proc.stdout.splitlines() if "error" in l.lower()] or proc.stdout.splitlines()[-1:]
        raise SuholdError(msg[0] if msg else f"su_cell.rb failed on {name}")
    return out


def cell_gds(cell) -> Path:
    """The layout of a cell alone: ours freshly drawn, a kit cell out of the kit's GDS."""
    from .cells import KitCell
    if not isinstance(cell, KitCell):
        return build_gds(cell.name)
    kit = kit_layout()
    top = kit.cell(cell.name)
    if top is None:
        raise SuholdError(f"{cell.name} is not in the kit's GDS")
    out = BUILD / "kitcells" / f"{cell.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f"{out.name}.tmp{os.getpid()}.gds")
    top.write(str(tmp))
    os.replace(tmp, out)
    return out


def read_cell(gds: Path, name: str) -> tuple:
    """(layout, cell) of the named cell of a GDS file."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise SuholdError(f"{gds} has no cell {name}")
    return layout, cell


def boundary_box(layout, cell) -> db.Box:
    """The cell's prBoundary box (dbu); empty if it has none."""
    li = layout.find_layer(*KIT_LAYERS["prBoundary"])
    return cell.bbox_per_layer(li) if li is not None else db.Box()


def kit_layout() -> db.Layout:
    """The kit's sg13g2_stdcell GDS, read at run time."""
    layout = db.Layout()
    layout.read(str(stdcell("gds", "sg13g2_stdcell.gds")))
    return layout
