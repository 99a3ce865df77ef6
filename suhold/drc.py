"""DRC: the kit's run_drc.py (judged by its report database), the project's own template deck
(macros/su_template.drc), and the abutment array that puts a cell beside itself, mirrored, in
a second row and beside a kit cell."""
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .kit import ROOT, SuholdError, fresh_dir, kit_path, python_exe, run
from .layout import boundary_box, kit_layout, klayout, read_cell

ABUT_KIT_CELL = "sg13g2_inv_1"


def count_items(lyrdb: Path) -> dict:
    """Items per category of a KLayout report database."""
    report = rdb.ReportDatabase("")
    report.load(str(lyrdb))
    counts = {}
    for item in report.each_item():
        name = report.category_by_id(item.category_id()).name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def kit_drc(gds: Path, topcell: str, run_dir: Path, mp: int = 1) -> dict:
    """Violations per rule from the kit's deck (no density rules: they belong to a filled chip)."""
    return count_items(kit_drc_report(gds, topcell, run_dir, mp))


def kit_drc_report(gds: Path, topcell: str, run_dir: Path, mp: int = 1) -> Path:
    """Runs the kit's run_drc.py (mp parts, as many density threads) and returns its report."""
    run_dir = fresh_dir(run_dir)
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    run([python_exe(), deck, f"--path={Path(gds).resolve()}", f"--topcell={topcell}", f"--run_dir={run_dir}",
         f"--mp={mp}", f"--density_thr={mp}", "--no_density"], run_dir, "run_drc.log", check=False)
    reports = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise SuholdError(f"run_drc.py wrote no report for {topcell} (see {run_dir}/run_drc.log)")
    return reports[0]


def template_drc(gds: Path, topcell: str, run_dir: Path) -> dict:
    """Findings per check of the project's own deck."""
    run_dir = fresh_dir(run_dir)
    report = run_dir / "template.lyrdb"
    run([klayout(), "-b", "-r", ROOT / "macros" / "su_template.drc", "-rd", f"input={Path(gds).resolve()}",
         "-rd", f"topcell={topcell}", "-rd", f"report={report}"], run_dir, "template.log")
    return count_items(report)


def abutment_array(gds: Path, cell_name: str, out: Path) -> str:
    """Writes a GDS whose top cell holds two rows: in each, the cell, the cell flipped in x and
    the kit cell ABUT_KIT_CELL (read from the kit at run time); the second row mirrored so that
    the rows share VDD. Returns the top cell's name."""
    layout, ours = read_cell(gds, cell_name)
    kit = kit_layout()
    kit_cell = layout.create_cell(ABUT_KIT_CELL)
    kit_cell.copy_tree(kit.cell(ABUT_KIT_CELL))
    top_name = f"abut_{cell_name}"
    top = layout.create_cell(top_name)
    box = boundary_box(layout, ours)
    w, h = box.width(), box.height()
    kw = boundary_box(layout, kit_cell).width()
    for row in range(2):
        for cell, x, flip_x in ((ours, 0, False), (ours, 2 * w, True), (kit_cell, 2 * w, False),
                                (ours, 2 * w + kw, False)):
            # M90 mirrors x about 0, so the flipped copy at 2w spans w..2w.
            t = db.Trans(db.Trans.M90, db.Vector(x, 0)) if flip_x else db.Trans(db.Vector(x, 0))
            if row == 1:
                t = db.Trans(db.Trans.M0, db.Vector(0, 2 * h)) * t
            top.insert(db.CellInstArray(cell.cell_index(), t))
    layout.write(str(out))
    return top_name
