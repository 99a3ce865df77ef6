"""python -m suhold check CELL...: every sign-off step of a cell, one line each; any miss fails."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import drc, lef, lvs, sim, spice, xor
from .cells import all_cells, get_cell
from .kit import BUILD, ROOT, SuholdError, replace_file
from .layout import build_gds

REPORTS = ROOT / "reports"


class Steps:
    """The lines of one cell's check, printed as they come and kept for its report."""

    def __init__(self):
        self.lines = []

    def __call__(self, ok, step, detail):
        self.lines.append(f"{'PASS' if ok else 'FAIL'}  {step:<22} {detail}")
        print(self.lines[-1], flush=True)
        return ok


def step_names() -> list:
    """Every step of a check, in order: a cell is signed off when its report passes each."""
    return (["draw", "template DRC", "kit DRC (cell)", "kit DRC (abutment)", "kit LVS", "Magic extraction"]
            + [f"ngspice pex {c}" for c in spice.CORNERS] + ["XOR vs kit cells", "LEF"])


def report_path(name: str, reports: Path = REPORTS) -> Path:
    return reports / f"check_{name}.txt"


def report_misses(name: str, reports: Path = REPORTS) -> list:
    """What a cell's check report (reports/check_<cell>.txt) lacks for a sign-off: a step that
    failed or is missing; the report itself when there is none."""
    path = report_path(name, reports)
    if not path.exists():
        return [f"no check report ({path.name})"]
    names, steps = step_names(), {}
    for line in path.read_text().splitlines():
        verdict, _, rest = line.partition("  ")
        steps.update({s: verdict for s in names if (rest + " ").startswith(s + " ")})
    return ([f"check step '{s}' failed" for s in names if steps.get(s) == "FAIL"]
            + [f"check step '{s}' missing" for s in names if s not in steps])


def _rules(counts):
    return ", ".join(f"{k} x{v}" for k, v in sorted(counts.items()))


def check_cell(name: str) -> bool:
    """Runs every step of one cell; its lines also go to reports/check_<cell>.txt."""
    step = Steps()
    try:
        return _check(get_cell(name), step)
    finally:
        if step.lines:      # a run stopped before its first step (no kit, say) leaves the last report
            replace_file(report_path(name), "\n".join(step.lines) + "\n")


def _check(cell, step) -> bool:
    name = cell.name
    runs = BUILD / "runs" / "check" / name
    gds = build_gds(name)
    ok = step(True, "draw", str(gds.relative_to(BUILD.parent)))

    found = drc.template_drc(gds, name, runs / "template")
    ok &= step(not found, "template DRC", _rules(found) or "boundary, site grid, rails, pins, labels, ties: clean")

    abut_gds = runs / "abutment.gds"
    abut_gds.parent.mkdir(parents=True, exist_ok=True)
    abut_top = drc.abutment_array(gds, name, abut_gds)
    with ThreadPoolExecutor(max_workers=2) as pool:
        alone = pool.submit(drc.kit_drc, gds, name, runs / "drc")
        array = pool.submit(drc.kit_drc, abut_gds, abut_top, runs / "drc_abutment")
        alone, array = alone.result(), array.result()
    ok &= step(not alone, "kit DRC (cell)", _rules(alone) or "run_drc.py --no_density: 0 errors")
    ok &= step(not array, "kit DRC (abutment)", _rules(array) or
                f"self, flipped in x, mirrored row, beside {drc.ABUT_KIT_CELL}: 0 errors")

    misses = lvs.kit_lvs(gds, cell.cdl_path, name, runs / "lvs")
    ok &= step(not misses, "kit LVS", "; ".join(misses[:3]) or f"matches {cell.cdl_path.name}")

    try:
        dut = spice.dut(cell, "pex", gds)
        ok &= step(True, "Magic extraction", f"{len(cell.subckt.devices)} devices matched to the CDL, C parasitics kept")
    except SuholdError as e:
        return step(False, "Magic extraction", str(e))
    vecs = sim.vectors(cell)
    want = sim.model_outputs(cell, vecs, runs / "model")
    volts = {c: sim.spice_outputs(dut, spice.corner(c), vecs, runs / f"sim_{c}") for c in spice.CORNERS}
    for corner, bad in sim.mismatches_by_corner(cell, vecs, want, volts).items():
        c = spice.CORNERS[corner]
        ok &= step(not bad, f"ngspice pex {corner}", "; ".join(bad[:2]) or
                    f"{len(vecs)} vectors match {cell.model_path.name} ({c.lib}, {c.vdd} V, {c.temp:g} C)")

    equal = xor.equal_kit_cells(gds, name)
    ok &= step(not equal, "XOR vs kit cells", ", ".join(equal) or
                f"Activ, GatPoly, Metal1 differ from all {xor.kit_cell_count()} kit cells")

    committed = lef.LEF_DIR / f"{name}.lef"
    if not committed.exists():
        ok &= step(False, "LEF", f"{committed.relative_to(BUILD.parent)} is missing")
    else:
        same = committed.read_text() == lef.lef_text(cell, gds)
        on_shapes = lef.check_lef(cell, committed, gds)
        ok &= step(same and not on_shapes, "LEF", "; ".join(on_shapes) or
                    ("equals the regenerated LEF" if same else "differs from the regenerated LEF"))
    print(f"{'PASS' if ok else 'FAIL'}  {name}", flush=True)
    return ok


def check_cells(names) -> bool:
    cells = [c.name for c in all_cells()] if names == ["all"] else names
    for n in cells:
        get_cell(n)      # an unknown name fails before any work starts
    return all([check_cell(n) for n in cells])
