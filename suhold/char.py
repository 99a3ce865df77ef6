"""Characterisation of the latch cells on their Magic-extracted netlists with ngspice:
Liberty (views/lib/suhold_<corner>.lib), the Verilog view with specify delays read back from
the Liberty (views/verilog/suhold.v) and the datasheet (reports/datasheet.md).

Bench conventions (as the kit's Liberty states them): input slews are 20-80 % of a linear
ramp, delays 50 % to 50 %, output transitions 20-80 %. Every search has a fixed step count,
so that a run is deterministic; ngspice runs go two at a time, one run folder each."""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty, spice
from .cells import Cell, KitCell, all_cells, get_cell
from .kit import BUILD, ROOT, SuholdError, replace_file, stdcell
from .layout import boundary_box, read_cell

SLEWS = (0.0186, 0.0966, 0.3294, 1.263)   # ns, 20-80 %: points of the kit's own index
LOADS = (0.001, 0.01, 0.0648, 0.18)       # pF
CON_SLEWS = (0.0186, 0.0966, 0.3294)      # ns, for setup and hold
POINT_SLEW, POINT_LOAD = 0.0966, 0.01     # datasheet, pin capacitance and Verilog point
CON_LOAD = 0.01                           # pF on Q while setup and hold are searched
WINDOW = (-1.5, 1.5)                      # ns, D edge relative to GATE falling, searched
STEPS = 14                                # bisection steps: 3 ns / 2**14 = 0.18 ps
TMAX_TIMING = 2e-12                       # 0.02 ps off a 0.5 ps step on the GATE-Q delay
TMAX_TRIAL = 5e-12                        # pass/fail runs only read final levels
WORKERS = 2
LIB_DIR = ROOT / "views" / "lib"
VERILOG = ROOT / "views" / "verilog" / "suhold.v"
REF_DIR = ROOT / "reports" / "reference"  # kit reference figures, committed, read by the datasheet
LEAK_STATES = ((0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1))  # D, GATE, Q


@dataclass
class Bench:
    dut: spice.Dut
    corner: spice.Corner
    data: str
    enable: str
    output: str
    storage: str       # storage node: must end near a rail in setup and hold trials
    hold_nodes: tuple  # nodes left floating in hold: clamped for leakage (none: a .nodeset)
    tag: str           # first part of the run folders

    def run_dir(self, name):
        return spice.runs_dir(self.tag, self.corner.name, f"{self.dut.cell.name}_{name}")

    def body(self, d_src, g_src, load_pf, extra=""):
        """The bench around the DUT; d_src and g_src from source() (names vd and vg)."""
        return (f"vvdd VDD 0 dc {self.corner.vdd}\nvvss VSS 0 dc 0\n{d_src}\n{g_src}\n"
                f"cl {self.output} 0 {load_pf:.6g}p\n{extra}{self.dut.instance()}\n")


def source(name, node, v0, edges=(), ramp_ns=0.0, vdd=1.0):
    """Input `node` from level v0 (0/1) through linear ramps [(mid time ns, new level), ...],
    measured by the 0 V source v<name>. A B source of time has no breakpoints: PWL
    breakpoints stop ngspice 45 with 'timestep too small' at some tmax values."""
    if not edges:
        return f"v{name} {node} 0 dc {v0 * vdd:.6g}"
    expr, level = f"{v0 * vdd:.6g}", v0
    for t, new in edges:
        expr += (f" + {(new - level) * vdd:.6g}*min(max((time-{t - ramp_ns / 2:.6g}e-9)"
                 f"/{ramp_ns:.6g}e-9,0),1)")
        level = new
    return f"b{name} {node}_src 0 V={expr}\nv{name} {node} {node}_src dc 0"


def _crossing(t, v, level, t0, t1, rising):
    sel = np.nonzero((t[:-1] >= t0) & (t[1:] <= t1) &
                     ((v[:-1] < level) & (v[1:] >= level) if rising else (v[:-1] > level) & (v[1:] <= level)))[0]
    if not len(sel):
        return None
    i = sel[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# ---- timing and pin capacitance -----------------------------------------------------------

# One run covers every arc: (pin, new level, arc measured on Q or None).
SEQUENCE = (("D", 1, "D_rise"), ("D", 0, "D_fall"), ("G", 0, None), ("D", 1, None),
            ("G", 1, "G_rise"), ("G", 0, None), ("D", 0, None), ("G", 1, "G_fall"))


def timing_run(b: Bench, slew, load, name):
    """Delays and output transitions (ns) of D->Q (transparent) and GATE->Q, and the charge
    drawn by each input edge: pin capacitances (pF) averaged over the other input's level."""
    vdd, ramp = b.corner.vdd, slew / 0.6
    period = ramp + 1.5 + 20 * load           # ns: the edge, the slowest output, settling
    times = [(k + 0.5) * period for k in range(len(SEQUENCE))]
    d_edges = [(t, lv) for t, (p, lv, _) in zip(times, SEQUENCE) if p == "D"]
    g_edges = [(t, lv) for t, (p, lv, _) in zip(times, SEQUENCE) if p == "G"]
    body = b.body(source("d", b.data, 0, d_edges, ramp, vdd), source("g", b.enable, 1, g_edges, ramp, vdd), load)
    w = spice.transient(b.corner, b.dut, body, len(SEQUENCE) * period * 1e-9, TMAX_TIMING,
                        [f"v({b.output})", "i(vd)", "i(vg)"], b.run_dir(name))
    t, q = w["time"] * 1e9, w[f"v({b.output})"]
    out, charge = {}, {}
    for tk, (pin, lv, arc) in zip(times, SEQUENCE):
        lo, hi = tk - ramp / 2, tk + period / 2
        if arc:
            c = [_crossing(t, q, f * vdd, lo, hi, arc.endswith("rise")) for f in (0.5, 0.2, 0.8)]
            if None in c:
                raise SuholdError(f"{b.dut.cell.name}: Q did not switch on {arc} in {b.run_dir(name)}")
            out[arc] = (c[0] - tk, abs(c[2] - c[1]))
        i = w["i(vd)" if pin == "D" else "i(vg)"]
        sel = (t >= tk - period / 2) & (t <= hi)
        # the source delivers the charge: its current is negative while the pin rises
        charge.setdefault((pin, lv), []).append(abs(np.trapezoid(i[sel], t[sel] * 1e-9)))
    names = {"D": b.data, "G": b.enable}
    out["caps"] = {(names[pin], lv): float(np.mean(qs)) / vdd * 1e12 for (pin, lv), qs in charge.items()}
    return out


# ---- leakage ------------------------------------------------------------------------------

def _op(b: Bench, body, name, probes):
    text = spice.run_ngspice(spice.deck(b.corner, b.dut, body, "op\nprint " + " ".join(probes)),
                             b.run_dir(name))
    vals = dict(re.findall(r"^(\S+) = (\S+)$", text, re.M))
    return {p: float(vals[p.lower()]) for p in probes}


def leakage(b: Bench, state, levels=None):
    """Leakage power (pW) of a state (D, GATE, Q): from the supply and, in hold, from sources
    that clamp the nodes the cell leaves floating (b.hold_nodes) at the levels they were
    written to: the power a keeper would need, measured before the nodes drift (a floating
    node's own .op level is where leakage takes it after milliseconds, not the held state).
    A cell with no floating node gets a .nodeset of Q and its storage node in hold instead.
    Returns (pW, {node: voltage}) with the hold nodes' (or the storage node's) voltages."""
    d, g, qv = state
    vdd = b.corner.vdd
    watched = b.hold_nodes or (b.storage,)
    extra, probes = "", ["i(vvdd)", f"v({b.output})"] + [f"v(xdut.{n})" for n in watched]
    if g == 0 and b.hold_nodes:
        extra = "".join(f"vclamp{k} xdut.{n} 0 dc {levels[n]:.6g}\n" for k, n in enumerate(b.hold_nodes))
        probes += [f"i(vclamp{k})" for k in range(len(b.hold_nodes))]
    elif g == 0:
        extra = f".nodeset v({b.output})={qv * vdd:.6g} v(xdut.{b.storage})={levels[b.storage]:.6g}\n"
    body = b.body(source("d", b.data, d, vdd=vdd), source("g", b.enable, g, vdd=vdd), POINT_LOAD, extra)
    r = _op(b, body, f"leak_{d}{g}{qv}", probes)
    if abs(r[f"v({b.output})"] - qv * vdd) > 0.1 * vdd:
        raise SuholdError(f"{b.dut.cell.name}: state D={d} GATE={g} Q={qv} does not hold at {b.corner.name}")
    power = -vdd * r["i(vvdd)"]
    if g == 0 and b.hold_nodes:
        power -= sum(levels[n] * r[f"i(vclamp{k})"] for k, n in enumerate(b.hold_nodes))
    return power * 1e12, {n: r[f"v(xdut.{n})"] for n in watched}


def leakage_states(b: Bench, pool):
    """{(D, GATE, Q): pW}. The transparent states run first: they give the levels written for
    each Q, at which the hold states clamp the floating nodes (or set the storage node)."""
    open_ = [s for s in LEAK_STATES if s[1] == 1]
    res = dict(zip(open_, pool.map(lambda s: leakage(b, s), open_)))
    levels = {s[2]: v for s, (_, v) in res.items()}
    held = [s for s in LEAK_STATES if s[1] == 0]
    res.update(zip(held, pool.map(lambda s: leakage(b, s, levels[s[2]]), held)))
    return {s: res[s][0] for s in LEAK_STATES}


# ---- setup and hold ----------------------------------------------------------------------

def trial(b: Bench, kind, new, u, d_slew, g_slew, name):
    """One latch run: GATE falls at tg, D goes from !new to new at tg + u (ns). True if the
    latch ends up right: setup wants the new value, hold the old one; Q within 10 % of its
    rail, and the storage node within 10 % of a rail (not half charged)."""
    vdd, rd, rg = b.corner.vdd, d_slew / 0.6, g_slew / 0.6
    tg = 2.0                                 # ns: room for the earliest D edge of WINDOW
    tstop = tg + max(u, 0) + rd / 2 + rg / 2 + 1.5
    body = b.body(source("d", b.data, 1 - new, [(tg + u, new)], rd, vdd),
                  source("g", b.enable, 1, [(tg, 0)], rg, vdd), CON_LOAD)
    probes = [f"v({b.output})", f"v(xdut.{b.storage})"]
    w = spice.transient(b.corner, b.dut, body, tstop * 1e-9, TMAX_TRIAL, probes, b.run_dir(name))
    want = new if kind == "setup" else 1 - new
    s = w[probes[1]][-1]
    return abs(w[probes[0]][-1] - want * vdd) < 0.1 * vdd and min(s, vdd - s) < 0.1 * vdd


def constraint(b: Bench, kind, new, d_slew, g_slew, name):
    """Setup (GATE fall minus D edge) or hold (D edge minus GATE fall) in ns, by bisection of
    the D edge time over WINDOW with STEPS steps; the value returned is on the passing side."""
    good, bad = (WINDOW[0], WINDOW[1]) if kind == "setup" else (WINDOW[1], WINDOW[0])
    for u, want in ((good, True), (bad, False)):
        if trial(b, kind, new, u, d_slew, g_slew, f"{name}_end{'ok' if want else 'ko'}") != want:
            raise SuholdError(f"{b.dut.cell.name}: {kind} search window {WINDOW} ns does not bracket "
                              f"the {kind} time at {b.corner.name} (see {b.run_dir(name)}_end*)")
    for step in range(STEPS):
        mid = (good + bad) / 2
        if trial(b, kind, new, mid, d_slew, g_slew, f"{name}_{step:02d}"):
            good = mid
        else:
            bad = mid
    return -good if kind == "setup" else good


# ---- whole cells -------------------------------------------------------------------------

def gds_area(cell: Cell) -> float:
    """um2 of the prBoundary (189/4) of the cell's drawn GDS (built by spice.dut)."""
    ly, top = read_cell(BUILD / "cells" / f"{cell.name}.gds", cell.name)
    box = boundary_box(ly, top)
    if box.empty():
        raise SuholdError(f"{cell.name}: no prBoundary (189/4) in its GDS")
    return box.width() * ly.dbu * box.height() * ly.dbu


def lef_area(name: str) -> float:
    text = stdcell("lef", "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"MACRO {name}\b.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not m:
        raise SuholdError(f"no MACRO {name} in the kit's LEF")
    return float(m.group(1)) * float(m.group(2))


def kit_dut(name: str) -> spice.Dut:
    """The kit's CDL of one cell as a Dut (M cards turned into X cards)."""
    return spice.dut(KitCell(name), "cdl")


def _bench(cell: Cell, dut_, corner, tag, storage, hold_nodes):
    meta = cell.meta
    if meta.get("kind") != "latch":
        raise SuholdError(f"{cell.name}: char knows latch cells only (cell.toml kind = {meta.get('kind')!r})")
    return Bench(dut_, corner, meta["data"], meta["enable"], meta["output"], storage, tuple(hold_nodes), tag)


def characterise(cell: Cell, corner, pool, tag="char") -> dict:
    """The figures of one cell at one corner, on its extracted netlist."""
    b = _bench(cell, spice.dut(cell, "pex"), corner, tag, cell.meta["storage_node"], cell.meta["hold_nodes"])
    grid = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    tim = dict(zip(grid, pool.map(lambda ij: timing_run(b, SLEWS[ij[0]], LOADS[ij[1]],
                                                        f"tim_{ij[0]}{ij[1]}"), grid)))
    cons_keys = [(kind, new, i, j) for kind in ("setup", "hold") for new in (1, 0)
                 for i in range(len(CON_SLEWS)) for j in range(len(CON_SLEWS))]
    cons = dict(zip(cons_keys, pool.map(
        lambda k: constraint(b, k[0], k[1], CON_SLEWS[k[2]], CON_SLEWS[k[3]],
                             f"{k[0]}{k[1]}_{k[2]}{k[3]}"), cons_keys)))
    leak = leakage_states(b, pool)
    shape = (len(SLEWS), len(LOADS))
    arcs = {}
    for arc in ("D_rise", "D_fall", "G_rise", "G_fall"):
        arcs[arc] = (np.array([tim[ij][arc][0] for ij in grid]).reshape(shape),
                     np.array([tim[ij][arc][1] for ij in grid]).reshape(shape))
    caps = tim[(SLEWS.index(POINT_SLEW), LOADS.index(POINT_LOAD))]["caps"]
    n = len(CON_SLEWS)
    return {
        "name": cell.name, "meta": cell.meta, "area": gds_area(cell), "leakage": leak,
        "arcs": arcs, "caps": caps,
        "constraints": {(kind, new): np.array([cons[(kind, new, i, j)] for i in range(n)
                                               for j in range(n)]).reshape(n, n)
                        for kind in ("setup", "hold") for new in (1, 0)},
    }


def reference(cell: Cell, corner, pool, tag="char") -> dict:
    """The kit's reference cell of `cell` on the same bench at the datasheet point only, from
    the kit's CDL netlist (not extracted)."""
    name = cell.meta["reference"]
    b = _bench(cell, kit_dut(name), corner, tag, KitCell(name).meta["storage_node"], ())
    tim = timing_run(b, POINT_SLEW, POINT_LOAD, "tim_point")
    keys = [(kind, new) for kind in ("setup", "hold") for new in (1, 0)]
    cons = pool.map(lambda k: constraint(b, k[0], k[1], POINT_SLEW, POINT_SLEW, f"{k[0]}{k[1]}_point"),
                    keys)
    leak = leakage_states(b, pool)
    return {"name": name, "corner": corner.name, "area": lef_area(name),
            "arcs": {a: tim[a] for a in ("D_rise", "D_fall", "G_rise", "G_fall")},
            "caps": {f"{p}{lv}": c for (p, lv), c in tim["caps"].items()},
            "constraints": {f"{k}{n}": v for (k, n), v in zip(keys, cons)},
            "leakage": float(np.mean(list(leak.values())))}


def lib_path(corner_name, lib_dir=LIB_DIR) -> Path:
    return Path(lib_dir) / f"suhold_{corner_name}.lib"


def run_char(corner_name, cell_names=None, lib_dir=LIB_DIR, tag="char", with_reference=True) -> Path:
    """Characterises the cells at one corner and writes the Liberty file into lib_dir; with
    with_reference also the kit reference figures (for the datasheet)."""
    corner = spice.corner(corner_name)
    cells = [get_cell(n) for n in cell_names] if cell_names else all_cells()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        data = [characterise(c, corner, pool, tag) for c in cells]
        if with_reference:
            for c in {c.meta["reference"]: c for c in cells}.values():    # each reference once
                ref = reference(c, corner, pool, tag)
                replace_file(REF_DIR / f"ref_{ref['name']}_{corner.name}.json", json.dumps(ref, indent=1))
    out = lib_path(corner.name, lib_dir)
    replace_file(out, liberty.library_text(corner, data))
    return out


# ---- Verilog view ------------------------------------------------------------------------

def point(lib: liberty.Group, cell, related, kind):
    """A table value of the output's arc from `related` at the datasheet point (a table index)."""
    c = lib.one("cell", cell)
    pin_q = [p for p in c.all("pin") if p.get("direction") == "output"]
    t = [t for p in pin_q for t in p.all("timing") if t.get("related_pin") == related]
    if len(t) != 1:
        raise SuholdError(f"{cell}: {len(t)} output timing groups from {related}")
    i1, i2, v = t[0].one(kind).table()
    return float(v[i1.index(POINT_SLEW), i2.index(POINT_LOAD)])


def specify(lib_dir=LIB_DIR) -> dict:
    """{cell: {(related pin, 'cell_rise' or 'cell_fall'): (typ, slow or None)}} in ns."""
    typ = liberty.read(lib_path("typ", lib_dir))
    slow = liberty.read(lib_path("slow", lib_dir)) if lib_path("slow", lib_dir).exists() else None
    out = {}
    for c in typ.all("cell"):
        meta = Cell(c.name).meta
        out[c.name] = {(rel, kind): (point(typ, c.name, rel, kind),
                                     point(slow, c.name, rel, kind) if slow else None)
                       for rel in (meta["data"], meta["enable"]) for kind in ("cell_rise", "cell_fall")}
    return out


def verilog_text(lib_dir=LIB_DIR) -> str:
    """Each cell's functional model with a specify block: (min:typ:max) = (typ:typ:slow) from
    the Liberty files (no fast corner is characterised, so min is typ), or typ alone while no
    slow Liberty exists."""
    lines = ["// Suhold cells: functional models with path delays (ns) read from",
             f"// views/lib/suhold_typ.lib and suhold_slow.lib at input slew {POINT_SLEW} ns (20-80 %)",
             f"// and load {POINT_LOAD} pF, written as (min:typ:max) = (typ:typ:slow). Generated by",
             "// python -m suhold char; do not edit.", "`timescale 1ns/1ps", ""]
    for name, vals in specify(lib_dir).items():
        meta = Cell(name).meta

        def v(rel, kind):
            t, s = vals[(rel, kind)]
            return f"{t:.6g}:{t:.6g}:{s:.6g}" if s is not None else f"{t:.6g}"
        spec = ["  specify"] + [f"    ({rel} => {meta['output']}) = ({v(rel, 'cell_rise')}, {v(rel, 'cell_fall')});"
                                for rel in (meta["data"], meta["enable"])] + ["  endspecify"]
        model = Cell(name).model_path.read_text().rstrip()
        k = model.rindex("endmodule")
        lines += [model[:k].rstrip(), *spec, model[k:], ""]
    return "\n".join(lines)


def char_command(args) -> int:
    corner = spice.corner(args.corner)
    names = args.cells or None
    for n in names or []:
        get_cell(n)
    out = run_char(corner.name, names)
    print(f"wrote {out.relative_to(ROOT)}")
    if lib_path("typ").exists():
        replace_file(VERILOG, verilog_text())
        print(f"wrote {VERILOG.relative_to(ROOT)}")
        from .targets import UNMET, write_unmet
        write_unmet()
        print(f"wrote {UNMET.relative_to(ROOT)}")
    else:
        print(f"{VERILOG.relative_to(ROOT)} not written: it needs views/lib/suhold_typ.lib (char --corner typ)")
    from .datasheet import DATASHEET, write_datasheet
    write_datasheet()
    print(f"wrote {DATASHEET.relative_to(ROOT)}")
    return 0
