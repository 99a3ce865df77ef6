"""reports/datasheet.md: each cell beside the kit's reference cell, from the project's Liberty
files, the kit reference figures of the same bench (build/char, written by char) and the kit's
own Liberty; plus the figures other drivers leave in reports/ (critical charge, retention,
block), or 'not yet run'."""
import json

from . import liberty, spice
from .cells import all_cells, references
from .char import CON_SLEWS, POINT_LOAD, POINT_SLEW, REF_DIR, lib_path
from .kit import ROOT, replace_file, stdcell

DATASHEET = ROOT / "reports" / "datasheet.md"
REPORTS = ROOT / "reports"
# The KIT-NOTES reference table: CK-Q rise/fall (ps) of the kit netlist at 10 fF, 96.6 ps.
KIT_NOTES_CKQ = {"sg13g2_dlhq_1": {"typ": (204, 207), "slow": (304, 312)}}
NOT_RUN = "not yet run"


def kit_lib(corner):
    name = f"sg13g2_stdcell_{corner.name}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p", 1)
    return liberty.read(stdcell("lib", f"{name}.lib"))


def _arc(cell_group, related, kind, x1, x2):
    pin = [p for p in cell_group.all("pin") if p.get("direction") == "output"][0]
    t = [t for t in pin.all("timing") if t.get("related_pin") == related][0]
    return liberty.interpolate(t.one(kind).table(), x1, x2)


def _constraint(cell_group, data, enable, ttype, kind):
    pin = cell_group.one("pin", data)
    t = [t for t in pin.all("timing") if t.get("related_pin") == enable and t.get("timing_type") == ttype][0]
    return liberty.interpolate(t.one(kind).table(), POINT_SLEW, POINT_SLEW)


def lib_figures(lib, name, meta):
    """Datasheet figures (ps, pW, fF, um2) of one cell in a Liberty file, at the datasheet
    point (interpolated in the kit's tables, an index point of ours)."""
    c = lib.one("cell", name)
    d, g = meta["data"], meta["enable"]
    f = {"area": float(c.get("area")), "leakage": float(c.get("cell_leakage_power"))}
    for rel, arc in ((g, "G"), (d, "D")):
        for edge in ("rise", "fall"):
            f[f"{arc}_{edge}"] = 1e3 * _arc(c, rel, f"cell_{edge}", POINT_SLEW, POINT_LOAD)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            f[f"{kind}_{edge}"] = 1e3 * _constraint(c, d, g, f"{kind}_falling", f"{edge}_constraint")
    for pin in (d, g):
        f[f"cap_{pin}"] = 1e3 * float(c.one("pin", pin).get("capacitance"))
    return f


def ref_figures(path, meta):
    """The kit reference cell on our bench (json from char.reference) in datasheet units."""
    r = json.loads(path.read_text())
    f = {"area": r["area"], "leakage": r["leakage"]}
    for arc, (delay, _) in r["arcs"].items():
        f[arc] = 1e3 * delay
    for key, v in r["constraints"].items():
        f[f"{key[:-1]}_{'rise' if key[-1] == '1' else 'fall'}"] = 1e3 * v
    for pin in (meta["data"], meta["enable"]):
        f[f"cap_{pin}"] = 1e3 * (r["caps"][f"{pin}1"] + r["caps"][f"{pin}0"]) / 2
    return f


ROWS = (("area", "area (um2)", "{:.2f}"),
        ("G_rise", "GATE->Q (CK-Q) rise (ps)", "{:.1f}"), ("G_fall", "GATE->Q (CK-Q) fall (ps)", "{:.1f}"),
        ("D_rise", "D->Q rise, transparent (ps)", "{:.1f}"), ("D_fall", "D->Q fall, transparent (ps)", "{:.1f}"),
        ("setup_rise", "setup, D rising (ps)", "{:.1f}"), ("setup_fall", "setup, D falling (ps)", "{:.1f}"),
        ("hold_rise", "hold, D rising (ps)", "{:.1f}"), ("hold_fall", "hold, D falling (ps)", "{:.1f}"),
        ("leakage", "leakage, mean of states (pW)", "{:.0f}"))


def _cell_section(cell):
    meta = cell.meta
    ref = meta["reference"]
    corners = [spice.CORNERS[n] for n in ("typ", "slow")]
    cols, head = [], []
    for c in corners:
        p = lib_path(c.name)
        cols.append(lib_figures(liberty.read(p), cell.name, meta) if p.exists() else None)
        head.append(f"{cell.name} {c.name}")
    for c in corners:
        p = REF_DIR / f"ref_{ref}_{c.name}.json"
        cols.append(ref_figures(p, meta) if p.exists() else None)
        head.append(f"{ref} {c.name}, same bench")
    for c in corners:
        cols.append(lib_figures(kit_lib(c), ref, meta))
        head.append(f"{ref} {c.name}, kit Liberty")
    rows = list(ROWS) + [(f"cap_{p}", f"pin capacitance {p} (fF)", "{:.2f}")
                         for p in (meta["data"], meta["enable"])]
    out = [f"## {cell.name}", "", meta.get("description", ""), "",
           "| figure | " + " | ".join(head) + " |", "|---" * (len(head) + 1) + "|"]
    for key, label, fmt in rows:
        out.append(f"| {label} | " + " | ".join(fmt.format(col[key]) if col else NOT_RUN for col in cols) + " |")
    out += ["", "Sanity check of the bench on the kit netlist (KIT-NOTES reference table, CK-Q rise/fall ps):"]
    for i, c in enumerate(corners):
        notes = KIT_NOTES_CKQ.get(ref, {}).get(c.name)
        got = cols[2 + i]
        mine = f"{got['G_rise']:.0f}/{got['G_fall']:.0f}" if got else NOT_RUN
        out.append(f"- {c.name}: this bench {mine}, KIT-NOTES {'/'.join(map(str, notes)) if notes else 'none'}")
    out += ["", *_targets(cell, cols[0])]
    out += ["", *_included(f"Sign-off ({cell.name}; filled by `python -m suhold check`)",
                           REPORTS / f"check_{cell.name}.txt", code=True),
            "", *_strike(cell.name, ref), "",
            *_included(f"Retention ({cell.name}, slow; filled by `python -m suhold qcrit`)",
                       REPORTS / f"retention_{cell.name}_slow.txt"), ""]
    return out


def _targets(cell, typ):
    """The cell's targets (cell.toml) against its typ figures and its critical-charge tables;
    unmet ones are also in unmet.md."""
    from .targets import evaluate, strike_tables, strike_targets, target_figures
    if not cell.meta.get("targets"):
        return [f"Targets: none set for {cell.name}."]
    found = strike_targets(cell, strike_tables(cell))
    if typ is not None:
        found = evaluate(cell, target_figures(typ)) + found
    out = ["| target | limit | measured | |", "|---|---|---|---|"]
    for tg in found:
        out.append(f"| {tg.figure} | {tg.limit_text} | {tg.measured_text} | "
                   f"{'met' if tg.met else 'NOT MET (reports/unmet.md)'} |")
    if typ is None:
        out.append(f"| Liberty figures (CK-Q, area) | | {NOT_RUN} | |")
    return out


def _shapes(row_key, rows):
    """Rows that differ only in pulse shape, folded into one: key -> {(tr, tf): row}."""
    folded = {}
    for r in rows:
        folded.setdefault(row_key(r), {})[(r["tr_ps"], r["tf_ps"])] = r
    return folded


def _smallest(name, key):
    """'34.02 fC (GN down, held 1)' per corner: the smallest figure of a qcrit column at 5/50 ps."""
    from .strike import read_report, smallest
    out = []
    for corner in ("typ", "slow"):
        r = smallest(read_report("qcrit", name, corner), key)
        out.append(f"{corner} {NOT_RUN}" if r is None else
                   f"{corner} {r[key]} fC ({r['node']} {r['direction']}, held {r['held']})")
    return "; ".join(out)


def _strike(name, reference=None):
    """Critical charge per node and direction, pairs, floating nodes and tolerated disturbance
    of one cell (ours or the kit reference), from the reports `qcrit` writes."""
    from .strike import PAPER_QCRIT, PROBE_CURRENT, PROBE_TIME, SHAPES, WINDOW, fc_value, read_report
    shapes = [(f"{tr * 1e12:g}", f"{tf * 1e12:g}") for tr, tf in SHAPES]
    paper = PAPER_QCRIT * 1e15
    out = [f"### Strike in hold ({name}; filled by `python -m suhold qcrit`)", "",
           "Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow "
           "(p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the "
           f"strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its "
           f"other rail, {WINDOW * 1e9:g} ns after the pulse start; glitch: Q crossed VDD/2 in that "
           "window (a floating node left just past half-way can upset below the glitch charge). "
           f"Figures in fC for tr/tf = {', '.join('/'.join(sh) + ' ps' for sh in shapes)}; '>2000': nothing "
           f"flips up to 2 pC. The paper's 1 pC ({paper:g} fC) is shown beside each, never a pass mark. "
           f"The window is 50 times the longer pulse's tf; near the critical charge a run may linger "
           "about half-way for most of it (the state resolves slowly there), so a figure is the charge "
           "that leaves the state wrong at the window's end.", "",
           f"Smallest upset charge, 5/50 ps: {_smallest(name, 'upset_fC')}.",
           f"Smallest glitch charge, 5/50 ps: {_smallest(name, 'glitch_fC')}."]
    if reference:
        out.append(f"The kit's {reference} on this bench, upset: {_smallest(reference, 'upset_fC')}.")
    out.append("")
    for corner in ("typ", "slow"):
        rows = read_report("qcrit", name, corner)
        if rows is None:
            out += [f"- {corner}: {NOT_RUN}", ""]
            continue
        head = ["node", "diffusion", "direction", "held"]
        for tr, tf in shapes:
            head += [f"upset {tr}/{tf}", f"glitch {tr}/{tf}"]
        head.append(f"5/50 upset vs paper's {paper:g} fC")
        out += [f"{corner} (reports/qcrit_{name}_{corner}.tsv):", "",
                "| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
        for (node, kind, direction, held), by in _shapes(
                lambda r: (r["node"], r["diffusion"], r["direction"], r["held"]), rows).items():
            cells = [node, kind, direction, held]
            for sh in shapes:
                cells += [by[sh]["upset_fC"], by[sh]["glitch_fC"]]
            cells.append("below" if fc_value(by[shapes[0]]["upset_fC"]) < paper else "above")
            out.append("| " + " | ".join(cells) + " |")
        out.append("")
    out += ["Node pairs: the smallest distance between the two nets' source/drain diffusion (Activ of "
            "their transistors' S/D terminals, from the kit LVS's cross-reference of the layout), and the "
            "critical charge when both are struck at once with equal charge, each in an allowed direction "
            "(charge per node).", ""]
    for corner in ("typ", "slow"):
        rows = read_report("pairs", name, corner)
        if rows is None:
            out += [f"- {corner}: {NOT_RUN}", ""]
            continue
        head = ["pair", "spacing (um)", "directions", "held"] + [f"upset {tr}/{tf}" for tr, tf in shapes]
        out += [f"{corner} (reports/pairs_{name}_{corner}.tsv):", "",
                "| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
        for (a, da, b, db, sp, held), by in _shapes(
                lambda r: (r["node_a"], r["direction_a"], r["node_b"], r["direction_b"], r["spacing_um"],
                           r["held"]), rows).items():
            out.append(f"| {a}-{b} | {sp} | {da}/{db} | {held} | "
                       + " | ".join(by[sh]["upset_fC"] for sh in shapes) + " |")
        out.append("")
    out += [f"Floating nodes in hold: nets that a {PROBE_CURRENT * 1e9:g} nA probe toward the other rail "
            f"moves more than half-way there within {PROBE_TIME * 1e6:g} us (by simulation; D opposite).", ""]
    for corner in ("typ", "slow"):
        rows = read_report("floating", name, corner)
        if rows is None:
            out.append(f"- {corner}: {NOT_RUN}")
            continue
        for held in ("0", "1"):
            nets = [r["node"] for r in rows if r["held"] == held and r["floating"] == "yes"]
            out.append(f"- {corner}, storing {held}: {', '.join(nets) or 'none'}")
    out += ["", "Tolerated disturbance: the longest time a storage node may be held at the rail a strike "
            "can push it to (through 10 ohm) and then released, without an upset.", ""]
    for corner in ("typ", "slow"):
        rows = read_report("disturb", name, corner)
        if rows is None:
            out.append(f"- {corner}: {NOT_RUN}")
            continue
        out += [f"- {corner}, {r['node']} held {r['direction']} while storing {r['held']} "
                f"(from {r['level_V']} V): {r['tolerated']}" for r in rows]
    return out


def _included(title, path, code=False):
    """A short report of another driver, as it stands."""
    text = path.read_text().strip() if path.exists() else NOT_RUN
    if code and path.exists():
        text = f"```\n{text}\n```"
    return [f"### {title}", "", text]


def datasheet_text():
    cells = all_cells()
    out = ["# Suhold datasheet", "",
           "Written by `python -m suhold char`; do not edit. Figures at input slew "
           f"{POINT_SLEW * 1e3:g} ps (20-80 %, linear ramp), load {POINT_LOAD * 1e3:g} fF, delays 50 % to 50 %;"
           f" setup and hold at {POINT_SLEW * 1e3:g} ps on D and GATE (index points "
           f"of {', '.join(f'{s:g}' for s in CON_SLEWS)} ns), on the passing side of a 14-step bisection, "
           "with Q within 10 % of its rail and the storage node (cell.toml storage_node) within 10 % of a rail.",
           "Project cells: ngspice on the Magic-extracted netlist (views/lib). Kit reference, same bench: "
           "ngspice on the kit's CDL netlist, NOT extracted (wiring adds 10-28 % to the kit's CK-Q, "
           "KIT-NOTES). Kit Liberty: its tables interpolated at the same point.",
           "Leakage: mean over the states (D, GATE, Q) of the kit's dlhq_1 Liberty, from .op; in hold the "
           "nodes a cell leaves floating (cell.toml hold_nodes) are clamped at the level they were written to "
           "and the clamps' power counted. Pin capacitance: the charge an "
           "input edge draws over its whole swing, divided by VDD, averaged over rise, fall and the other "
           "input's level (Miller charge included; it reads about 20 % above the kit Liberty on dlhq_1).", ""]
    for cell in cells:
        out += _cell_section(cell)
    for ref in references():
        out += [f"## {ref} (kit reference cell)", "", *_strike(ref), ""]
    out += ["## Block (filled by `python -m suhold block`)", ""]
    block = REPORTS / "block.md"
    # its headings go two levels down, under this section
    out.append("\n".join("##" + l if l.startswith("#") else l for l in block.read_text().strip().splitlines())
               if block.exists() else NOT_RUN)
    return "\n".join(out) + "\n"


def write_datasheet():
    replace_file(DATASHEET, datasheet_text())
