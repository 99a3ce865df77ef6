"""reports/datasheet.md: each cell beside the kit's reference cell at every corner, from the
project's Liberty files, the kit reference figures on the same bench (reports/reference,
written by char) and the kit's own Liberty; plus the figures other drivers leave in reports/
(critical charge, retention, block), or 'not yet run'."""
import json

from . import bench, liberty, spec, spice
from .cells import all_cells, references
from .kit import ROOT, replace_file

DATASHEET = ROOT / "reports" / "datasheet.md"
REPORTS = ROOT / "reports"
REF_DIR = REPORTS / "reference"     # the kit reference cells on our bench, written by char
# CK-Q rise/fall (ps) of the kit netlist at 10 fF, 96.6 ps: "Facts about the kit's tools", section
# "Kit reference figures".
KIT_FIGURES_CKQ = {"sg13g2_dlhq_1": {"typ": (204, 207), "slow": (304, 312)}}
NOT_RUN = "not yet run"


def kit_lib(corner):
    return liberty.read(liberty.kit_lib_path(corner))


def ref_figures(path, meta):
    """The kit reference cell on our bench (json from char.reference) in datasheet units."""
    r = json.loads(path.read_text())
    f = {"area": r["area"], "leakage": r["leakage"], "pulse": 1e3 * r["pulse"]}
    for arc, (delay, _) in r["arcs"].items():
        f[arc] = 1e3 * delay
    for edge in ("rise", "fall"):
        f[f"energy_{edge}"] = 1e3 * r["energy"][f"G_{edge}"]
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
        ("pulse", "minimum GATE high pulse (ps)", "{:.1f}"),
        ("energy_rise", "internal energy, GATE->Q rise (fJ)", "{:.2f}"),
        ("energy_fall", "internal energy, GATE->Q fall (fJ)", "{:.2f}"),
        ("leakage", "leakage, mean of states (pW)", "{:.0f}"))


def _cell_section(cell):
    meta = cell.meta
    ref = meta["reference"]
    corners = list(spice.CORNERS.values())
    cols, head = [], []
    for c in corners:
        p = liberty.lib_path(c.name)
        cols.append(liberty.point_figures(liberty.read(p), cell.name, meta) if p.exists() else None)
        head.append(f"{cell.name} {c.name}")
    for c in corners:
        p = REF_DIR / f"ref_{ref}_{c.name}.json"
        cols.append(ref_figures(p, meta) if p.exists() else None)
        head.append(f"{ref} {c.name}, same bench")
    for c in corners:
        cols.append(liberty.point_figures(kit_lib(c), ref, meta))
        head.append(f"{ref} {c.name}, kit Liberty")
    rows = list(ROWS) + [(f"cap_{p}", f"pin capacitance {p} (fF)", "{:.2f}")
                         for p in (meta["data"], meta["enable"])]
    out = [f"## {cell.name}", "", meta.get("description", ""), "",
           "| figure | " + " | ".join(head) + " |", "|---" * (len(head) + 1) + "|"]
    for key, label, fmt in rows:
        out.append(f"| {label} | " + " | ".join(fmt.format(col[key]) if col else NOT_RUN for col in cols) + " |")
    out += ["", "Sanity check of the bench on the kit netlist (CK-Q rise/fall ps; the kit reference figures of "
                "\"Facts about the kit's tools\", section \"Kit reference figures\"):"]
    for i, c in enumerate(corners):
        notes = KIT_FIGURES_CKQ.get(ref, {}).get(c.name)
        got = cols[len(corners) + i]
        mine = f"{got['G_rise']:.0f}/{got['G_fall']:.0f}" if got else NOT_RUN
        out.append(f"- {c.name}: this bench {mine}, kit reference figures {'/'.join(map(str, notes)) if notes else 'none'}")
    out += ["", *_histories(cell, corners)]
    out += ["", *_hold_leakage(cell, corners)]
    out += ["", *_targets(cell)]
    out += ["", *_included(f"Sign-off ({cell.name}; filled by `python -m suhold check`)",
                           REPORTS / f"check_{cell.name}.txt", code=True),
            "", *_strike(cell.name, ref), ""]
    return out


def _hold_leakage(cell, corners):
    """Where the cell leaves nodes floating in hold, its hold-state leakage grows as they drift
    and holds for the hold the Liberty states; the retention time per corner
    (reports/retention_<cell>_<corner>.txt)."""
    from .strike import retention_path
    nodes = cell.meta.get("hold_nodes") or []
    if not nodes:
        return [f"Hold-state leakage: {cell.name} leaves no node floating in hold; its leakage holds for "
                "any length of hold."]
    out = [f"Hold-state leakage: {cell.name} leaves {', '.join(nodes)} floating in hold; as they drift the cell "
           f"draws more, so the hold states' leakage (Liberty `when` with GATE low) is the worst over a hold of up "
           f"to {bench.LEAK_HOLD * 1e6:g} us, or up to the retention time where that is shorter (after it the cell "
           "has lost its state). Retention, by corner (written by `python -m suhold char`):", ""]
    for c in corners:
        path = retention_path(cell.name, c.name)
        out.append(f"- {c.name}: " + (path.read_text().strip().replace("\n", " ") if path.exists() else NOT_RUN))
    return out


def _histories(cell, corners):
    """Each arc at the datasheet point after each write history, the spread between them, and
    the cell's slowest internal node after a write (reports/write_history.tsv, settling.tsv)."""
    from .char import HISTORY, SETTLING, read_tsv
    from .strike import time_text
    rows = [r for r in read_tsv(HISTORY) if r["cell"] == cell.name] if HISTORY.exists() else []
    settle = [r for r in read_tsv(SETTLING) if r["cell"] == cell.name] if SETTLING.exists() else []
    out = ["Write histories at the datasheet point (delay ps; energy fJ as simulated, the input pin's share "
           "included); the Liberty keeps the worse:", "",
           "| corner | arc | settled | just written | spread |", "|---|---|---|---|---|"]
    by = {}
    for r in rows:
        by.setdefault((r["corner"], r["arc"]), {})[r["history"]] = r
    for c in corners:
        for (corner, arc), h in sorted(by.items()):
            if corner != c.name or set(h) != set(bench.HISTORIES):
                continue
            s, j = (float(h[k]["delay_ps"]) for k in bench.HISTORIES)
            es, ej = (float(h[k]["energy_fJ"]) for k in bench.HISTORIES)
            out.append(f"| {c.name} | {arc} | {s:.1f} ps, {es:.2f} fJ | {j:.1f} ps, {ej:.2f} fJ | "
                       f"{(j - s) / min(s, j) * 100:+.1f} % delay, {(ej - es) / min(es, ej) * 100:+.1f} % energy |")
    if not by:
        out.append(f"| {NOT_RUN} | | | | |")
    out += ["", f"Slowest internal node after a write (the last within {bench.SETTLE_TOL * 100:g} % of VDD of its "
                "DC level; `settled` is longer ago than this):", ""]
    out += [f"- {r['corner']}, writing {r['written']}: {r['slowest_net']} after "
            + (r["settled_us"] + " us" if r["settled_us"].startswith(">") else time_text(float(r["settled_us"]) * 1e-6))
            for r in settle] or [f"- {NOT_RUN}"]
    return out


def _targets(cell):
    """The cell's design targets (rows of the specification) against its measured figures;
    unmet ones are also in reports/unmet.md."""
    from .unmet import Evidence, targets
    found = targets(spec.load(), Evidence(), cell.name)
    if not found:
        return [f"Targets: the specification sets none for {cell.name}."]
    out = ["| target (spec row) | limit | measured | |", "|---|---|---|---|"]
    for tg in found:
        out.append(f"| {tg.figure} ({tg.row}) | {tg.limit_text} | {tg.measured_text} | "
                   f"{'met' if tg.met else 'NOT MET (reports/unmet.md)'} |")
    return out


def _hardness_line(name, corner):
    from .strike import hardness, storage_qcrit
    w = hardness(name, corner)
    if w is None:
        return NOT_RUN
    value = w.what if w.fc == float("inf") else f"{w.fc:.4g} fC, set by {w.what}"
    s = storage_qcrit(name, corner)
    alone = "no upset up to the search's cap" if s and s.fc == float("inf") else s and f"{s.fc:.4g} fC, {s.what}"
    return value + (f" (its storage nodes alone: {alone})" if s else "")


def _pinned_text(r):
    """How long the strike of the search's cap holds the node past half-way to its rail."""
    return f"{float(r['pinned_ps']) / 1e3:.3g} ns" if r["pinned_ps"] else "at that rail or beyond"


def _strike(name, reference=None):
    """The strike section of one cell (ours or the kit reference), from the reports `qcrit`
    writes: the hardness figure beside the reference's, single nodes (clamped ones with their
    tolerated disturbance), pairs by diffusion with shared strikes, floating nodes."""
    from .strike import (ACROSS, CORNERS, CROSS_WELL, NOT_SHARED, PAIR_MARGIN, PAIR_SHAPE, PAPER_QCRIT,
                         PROBE_CURRENT, PROBE_TIME, QHI, SHAPES, SHARING_LENGTH, SHARING_SCALES, WINDOW, at_shape,
                         fc_value, read_report, shape_label, shape_text, shared_column, sharing_column)
    shapes = [shape_text(sh) for sh in SHAPES]
    first = shape_label(SHAPES[0])
    paper = PAPER_QCRIT * 1e15
    cap = f"{QHI * 1e12:g} pC"
    row = spec.load().row("proof.strike")
    out = [f"### Strike in hold ({name}; filled by `python -m suhold qcrit`)", "",
           f"Hardness at {first} (the weakest of every single node, each way its diffusions allow, clock nodes "
           "included, and every shared strike at the stated sharing length):", ""]
    for corner in CORNERS:
        out.append(f"- {corner}: {name}: {_hardness_line(name, corner)}")
        if reference:
            out.append(f"- {corner}: {reference} on this bench: {_hardness_line(reference, corner)}")
    out += ["",
            "Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow "
            "(p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the "
            f"strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its "
            f"other rail, {WINDOW * 1e9:g} ns after the pulse start; glitch: Q crossed VDD/2 in that "
            "window (a floating node left just past half-way can upset below the glitch charge). "
            f"Figures in fC for tr/tf = {', '.join(shape_label(sh) for sh in SHAPES)}, searched up to "
            f"{cap}. The paper's 1 pC ({paper:g} fC) is shown beside each, never a pass mark. "
            f"The window is 50 times the longer pulse's tf; near the critical charge a run may linger "
            "about half-way for most of it (the state resolves slowly there), so a figure is the charge "
            "that leaves the state wrong at the window's end.", "",
            f"A node that no charge up to {cap} upsets is clamped by its own junctions or left harmless: for it "
            f"the table gives how long the {cap} strike holds it past half-way to the rail it is pushed to, "
            "and how long it may be held at that rail (through 10 ohm) and released without an upset "
            "(tolerated disturbance).", ""]
    for corner in CORNERS:
        rows = read_report("qcrit", name, corner)
        if rows is None:
            out += [f"- {corner}: {NOT_RUN}", ""]
            continue
        tolerated = {(r["node"], r["direction"], r["held"]): r["tolerated"]
                     for r in read_report("disturb", name, corner) or []}
        head = ["node", "diffusion", "direction", "held"]
        for tr, tf in shapes:
            head += [f"upset {tr}/{tf}", f"glitch {tr}/{tf}"]
        head += [f"{cap} holds it ({first})", "tolerated at the rail", f"{first} upset vs paper's {paper:g} fC"]
        out += [f"{corner} (reports/qcrit_{name}_{corner}.tsv, reports/disturb_{name}_{corner}.tsv):", "",
                "| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
        folded = {}
        for r in rows:
            folded.setdefault((r["node"], r["diffusion"], r["direction"], r["held"]), {})[(r["tr_ps"], r["tf_ps"])] = r
        for key, by in folded.items():
            cells = list(key)
            for sh in shapes:
                cells += [by[sh]["upset_fC"], by[sh]["glitch_fC"]]
            held_at_rail = tolerated.get(key[:1] + key[2:])
            cells += [_pinned_text(by[shapes[0]]) if held_at_rail else "", held_at_rail or ""]
            cells.append("below" if fc_value(by[shapes[0]]["upset_fC"]) < paper else "above")
            out.append("| " + " | ".join(cells) + " |")
        out.append("")
    lam = SHARING_LENGTH
    scales = ", ".join(f"{k * lam:g} um" for k in SHARING_SCALES)
    out += [f"Pairs by diffusion ({shape_label(PAIR_SHAPE)}): every pair of internal nets, each "
            "diffusion of one beside each of the other (every finger), each pushed the way its kind allows, "
            "with their wells and edge-to-edge spacing (the kit LVS's nets of the layout). Equal: both struck "
            "with the same charge. Shared: a strike collected at one diffusion (near) puts s times its charge "
            f"on the other, s = exp(-d / L) in one well and {CROSS_WELL:g} x that {ACROSS}, L = {lam:g} um "
            f"(stated) and at {scales} ({spec.load().cite(row['sharing_source'])} and the reasoning in "
            "SPEC.md, proof.strike); the figure is the charge at the near diffusion. Shared strikes are run "
            f"for the combinations that upset as a pair (below {1 - PAIR_MARGIN:g} x either node struck alone); "
            f"'{NOT_SHARED}': the pair upsets only where one of its nodes alone does. Listed: the combinations "
            "that upset at equal charge.", ""]
    for corner in CORNERS:
        rows = read_report("pairs", name, corner)
        if rows is None:
            out += [f"- {corner}: {NOT_RUN}", ""]
            continue
        upsetting = [r for r in at_shape(rows, PAIR_SHAPE) if not r["equal_fC"].startswith(">")]
        head = ["pair", "wells", "spacing (um)", "held", "equal", "s at L"]
        for k in SHARING_SCALES:
            head += [f"near a, {k * lam:g} um", f"near b, {k * lam:g} um"]
        out += [f"{corner} (reports/pairs_{name}_{corner}.tsv): {len(rows)} combinations and values held, "
                f"{len(upsetting)} upset at equal charge, "
                f"{sum(r[shared_column('a', 1)] != NOT_SHARED for r in upsetting)} as a pair:", "",
                "| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
        for r in upsetting:
            cells = [f"a {r['node_a']} {r['diffusion_a']}, b {r['node_b']} {r['diffusion_b']}", r["wells"],
                     r["spacing_um"], r["held"], r["equal_fC"], r[sharing_column(1)]]
            for k in SHARING_SCALES:
                cells += [r[shared_column("a", k)], r[shared_column("b", k)]]
            out.append("| " + " | ".join(cells) + " |")
        out.append("")
    out += [f"Floating nodes in hold: nets that a {PROBE_CURRENT * 1e9:g} nA probe toward the other rail "
            f"moves more than half-way there within {PROBE_TIME * 1e6:g} us (by simulation; D opposite).", ""]
    for corner in CORNERS:
        rows = read_report("floating", name, corner)
        if rows is None:
            out.append(f"- {corner}: {NOT_RUN}")
            continue
        for held in ("0", "1"):
            nets = [r["node"] for r in rows if r["held"] == held and r["floating"] == "yes"]
            out.append(f"- {corner}, storing {held}: {', '.join(nets) or 'none'}")
    return out


def _included(title, path, code=False):
    """A short report of another driver, as it stands."""
    text = path.read_text().strip() if path.exists() else NOT_RUN
    if code and path.exists():
        text = f"```\n{text}\n```"
    return [f"### {title}", "", text]


def datasheet_text():
    cells = all_cells()
    p, load, cs = bench.POINT_SLEW * 1e3, bench.POINT_LOAD * 1e3, ", ".join(f"{s:g}" for s in bench.CON_SLEWS)
    out = ["# Suhold datasheet", "",
           f"Written by `python -m suhold char`; do not edit. Corners: "
           + "; ".join(f"{c.name} = {c.lib}, {c.vdd:g} V, {c.temp:g} C" for c in spice.CORNERS.values()) + ". "
           f"Figures at input slew {p:g} ps (20-80 %, linear ramp), load {load:g} fF, delays 50 % to 50 %, "
           "transitions 20-80 %. Setup, hold and the minimum GATE high pulse are interpolated at "
           f"{p:g} ps in their tables (index {cs} ns), as in the kit's; each table value is the passing side "
           "of a search whose last bracket is narrower than "
           f"max({bench.SEARCH_TOL_ABS * 1e3:g} ps, {bench.SEARCH_TOL_REL * 100:g} %), passing meaning Q within "
           f"{bench.RAIL_MARGIN * 100:g} % of its rail and the storage node (cell.toml storage_node) on the side of "
           f"VDD/2 that holds Q's value, {bench.CON_SETTLE:g} ns after the last edge, or sooner where a cell's "
           "storage node leaks away within microseconds ("
           + (", ".join(f"{c.name}: {bench.constraint_wait(c.meta):g} ns" for c in cells
                        if bench.constraint_wait(c.meta) != bench.CON_SETTLE)
              or "none") + "; its cell.toml says why): a settled "
           "state, which the tests re-judge with ten times the wait. A GATE pulse counts only if it reaches the rail "
           "(its 50 %-50 % width at least the 0-100 % ramp of its slew).",
           "Write histories: every delay, transition and energy is the worse of two histories, the stored value "
           "settled (the run starts from the DC operating point: longer ago than the cell's slowest internal "
           "node needs, stated per cell) and just written (one period before: both input ramps, "
           f"{bench.SETTLE:g} ns and {bench.LOAD_TIME:g} ns per pF of load); each cell states both per arc.",
           "Project cells: ngspice on the Magic-extracted netlist (views/lib). Kit reference, same bench: "
           "ngspice on the kit's CDL netlist, NOT extracted (wiring adds 10-28 % to the kit's CK-Q: "
           "\"Facts about the kit's tools\", section \"Magic extraction and netgen\"). Kit Liberty: its tables interpolated at the same point.",
           "Internal energy, in the kit's split: an arc's energy is what VDD delivers from the input edge until "
           "the next event, less the static power over that time, less load x VDD^2 when Q rises (the load's "
           "switching energy, which a power tool adds itself), less the input pin's own energy for that edge "
           "(the largest it draws in the states where Q does not switch), which the pin's internal_power lists; "
           "a power tool adds the two.",
           "Leakage: mean over the states (D, GATE, Q) of the kit's dlhq_1 Liberty; transparent states at their "
           f"DC operating point, hold states the worst VDD power of a transient from {bench.LEAK_FROM * 1e6:g} us to "
           f"{bench.LEAK_HOLD * 1e6:g} us of hold (or the retention time, where shorter) from the written state. Pin "
           "capacitance: the charge an "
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
