"""python -m suhold block: the test block (block/) through OpenROAD-flow-scripts, then the kit's
DRC, LVS against the netlist written from the routed database, OpenSTA at the corners of the
specification's limit.block, and a gate-level simulation of the routed netlist against the RTL.

Each step prints one line, PASS or FAIL; the command exits 1 if any failed. The run lives in
build/block/run (one run per folder); reports/block.md gets the figures.
"""
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import drc, liberty, lvs, spec, spice
from .cells import all_cells
from .kit import BUILD, ROOT, SuholdError, cores, fresh_dir, replace_file, stdcell, tool_env
from .datasheet import write_datasheet
from .layout import build_gds

DESIGN = "suhold_block"
BLOCK_DIR = ROOT / "block"
RUN_DIR = BUILD / "block" / "run"
REPORT = ROOT / "reports" / "block.md"
CORNERS = tuple(spec.limit("limit.block", "sta_corners"))
GL_CYCLES = 2000
GL_SEED = 20261216
GL_WARMUP = 4        # cycles of the test bench before comparing (reset)
GL_COMPARES_PER_CYCLE = 3


@dataclass
class Step:
    name: str
    ok: bool
    detail: str
    seconds: float = 0.0
    data: dict = field(default_factory=dict)

    def line(self):
        return f"{'PASS' if self.ok else 'FAIL'} {self.name}: {self.detail}"


# ---------------------------------------------------------------------------------------------
# Inputs

def project_libs(corner: str) -> Path:
    return liberty.lib_path(corner)


def kit_lib(corner: str) -> Path:
    return liberty.kit_lib_path(spice.corner(corner))


def project_cdls():
    return [c.cdl_path for c in all_cells()]


def cell_models():
    """The Verilog the routed netlist is simulated with: views/verilog/suhold.v (with the
    characterised delays) if it exists, else each cell's functional model."""
    from .verilog import VERILOG
    return [VERILOG] if VERILOG.exists() else [c.model_path for c in all_cells()]


def check_inputs():
    build_gds("all", BUILD / "suhold.gds")      # the block is always routed with freshly drawn cells
    need = [BLOCK_DIR / "config.mk", BLOCK_DIR / f"{DESIGN}.v", BLOCK_DIR / "constraint.sdc",
            BLOCK_DIR / "tb_block.v"]
    need += [ROOT / "views" / "lef" / f"{c.name}.lef" for c in all_cells()]
    need += [project_libs(c) for c in CORNERS]
    missing = [str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p) for p in need if not p.exists()]
    if missing:
        raise SuholdError("missing " + ", ".join(missing) + " (make cells writes the LEF, "
                          "make char the Liberty files)")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow / "Makefile").exists():
        raise SuholdError(f"no OpenROAD-flow-scripts at FLOW_HOME={flow}")
    return flow


def num_cores() -> int:
    """The cores this process may use, at most 4."""
    return min(4, cores())


def _run(cmd, cwd: Path, log: Path, env_home: Path, extra_env=None):
    env = tool_env(env_home)
    for k, v in (extra_env or {}).items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    t0 = time.monotonic()
    proc = subprocess.run([str(c) for c in cmd], cwd=cwd, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(proc.stdout)
    return proc, time.monotonic() - t0


# ---------------------------------------------------------------------------------------------
# The flow

class Flow:
    def __init__(self, run_dir: Path):
        self.run_dir = run_dir
        self.results = run_dir / "results" / "ihp-sg13g2" / DESIGN / "base"
        self.checks = run_dir / "checks"

    def file(self, name):
        return self.results / name


def run_flow(run_dir: Path) -> (Flow, Step):
    flow_home = check_inputs()
    fresh_dir(run_dir)
    flow = Flow(run_dir)
    flow.checks.mkdir()
    extra = {"FLOW_HOME": str(flow_home), "SUHOLD_ROOT": str(ROOT), "SUHOLD_LIB_DIR": str(liberty.LIB_DIR),
             "SUHOLD_GDS": str(BUILD / "suhold.gds"), "NUM_CORES": str(num_cores()),
             "WORK_HOME": str(run_dir), "OMP_NUM_THREADS": None}
    cmd = ["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={BLOCK_DIR / 'config.mk'}",
           f"WORK_HOME={run_dir}"]
    proc, secs = _run(cmd, run_dir, run_dir / "flow.log", run_dir, extra)
    needed = ["6_final.gds", "6_final.odb", "6_final.v", "6_final.spef", "6_final.sdc"]
    missing = [n for n in needed if not flow.file(n).exists()]
    if proc.returncode != 0 or missing:
        tail = proc.stdout.strip().splitlines()[-1:] or [""]
        return flow, Step("flow", False, f"make exit {proc.returncode}, missing {missing or 'nothing'}: "
                          f"{tail[0]} (log {run_dir / 'flow.log'})", secs)
    return flow, Step("flow", True, f"routed GDS in {secs:.0f} s on {num_cores()} cores", secs,
                      {"seconds": secs, "cores": num_cores()})


# ---------------------------------------------------------------------------------------------
# Figures and the CDL, from the routed database

STATS_TCL = """read_db {odb}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  puts "INST [$m getName] [$m getType] [expr double([$m getWidth]) * [$m getHeight] / $dbu / $dbu]"
}}
set core [$block getCoreArea]
set die [$block getDieArea]
puts "CORE [expr double([$core dx]) / $dbu] [expr double([$core dy]) / $dbu]"
puts "DIE [expr double([$die dx]) / $dbu] [expr double([$die dy]) / $dbu]"
write_cdl -masters {{{masters}}} {cdl}
puts "CDL_WRITTEN"
exit
"""


def block_stats_and_cdl(flow: Flow, out_dir: Path) -> (dict, Path):
    """Cell count, area and utilisation of the routed block, and its CDL for LVS: write_cdl of
    the database followed by the kit's and the project's CDL."""
    out_dir.mkdir(parents=True, exist_ok=True)
    cdl = out_dir / f"{DESIGN}.cdl"
    masters = [stdcell("cdl", "sg13g2_stdcell.cdl")] + project_cdls()
    tcl = out_dir / "stats_cdl.tcl"
    tcl.write_text(STATS_TCL.format(odb=flow.file("6_final.odb"), masters=" ".join(map(str, masters)), cdl=cdl))
    proc, _ = _run(["openroad", "-no_init", "-exit", tcl], out_dir, out_dir / "stats_cdl.log", out_dir)
    if proc.returncode != 0 or "CDL_WRITTEN" not in proc.stdout or not cdl.exists():
        raise SuholdError(f"openroad write_cdl failed (exit {proc.returncode}), log {out_dir / 'stats_cdl.log'}")
    text = cdl.read_text()
    if not re.search(rf"^\.SUBCKT {DESIGN}\b", text, re.M) or not re.match(r"\.ENDS\b", text.rstrip().splitlines()[-1].upper()):
        raise SuholdError(f"{cdl}: truncated CDL from write_cdl")
    cdl.write_text(text.rstrip() + "\n\n" + "\n".join(Path(m).read_text() for m in masters))
    ours = {c.name for c in all_cells()}
    stats = {"cells": 0, "fill": 0, "area": 0.0, "ours": 0, "masters": {}}
    for line in proc.stdout.splitlines():
        w = line.split()
        if w[:1] == ["INST"]:
            name, kind, area = w[1], w[2], float(w[3])
            if kind == "CORE_SPACER" or re.match(r"sg13g2_(fill|decap)_", name):
                stats["fill"] += 1
                continue
            stats["cells"] += 1
            stats["area"] += area
            stats["masters"][name] = stats["masters"].get(name, 0) + 1
            if name in ours:
                stats["ours"] += 1
        elif w[:1] == ["CORE"]:
            stats["core"] = (float(w[1]), float(w[2]))
        elif w[:1] == ["DIE"]:
            stats["die"] = (float(w[1]), float(w[2]))
    stats["util"] = stats["area"] / (stats["core"][0] * stats["core"][1])
    return stats, cdl


# ---------------------------------------------------------------------------------------------
# DRC

def gds_pin_datatypes(gds: Path) -> dict:
    """Shapes per metal layer/datatype pair at the top of the GDS (pins on 2, labels on 25 in
    the kit's map; 16 and 20 are what other flows write)."""
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(str(gds))
    top = lay.top_cell()
    out = {}
    for li in lay.layer_indexes():
        info = lay.get_info(li)
        n = top.shapes(li).size()
        if n and info.datatype in (2, 16, 20, 25):
            out[f"{info.layer}/{info.datatype}"] = n
    return out


def run_drc(gds: Path, run_dir: Path, top=DESIGN) -> Step:
    """The kit's run_drc.py without the chip-level density rules; zero items in the lyrdb.
    Each violation is located, and named when it lies in one of the project's cells."""
    import klayout.db as kdb
    import klayout.rdb as krdb
    pins = gds_pin_datatypes(gds)
    if not any(k.endswith("/2") for k in pins):
        return Step("drc", False, f"{gds.name}: no pin shapes on datatype 2 ({pins})")
    start = time.time()
    report = drc.kit_drc_report(gds, top, run_dir, mp=3)
    secs = time.time() - start
    rdb = krdb.ReportDatabase("")
    rdb.load(str(report))
    lay = kdb.Layout()
    lay.read(str(gds))
    ours = {c.name for c in all_cells()}
    boxes = [(inst.cell.name, inst.dbbox()) for inst in lay.top_cell().each_inst() if inst.cell.name in ours]
    by_rule, where = {}, []
    for item in rdb.each_item():
        rule = rdb.category_by_id(item.category_id()).name()
        by_rule[rule] = by_rule.get(rule, 0) + 1
        for v in item.each_value():
            bb = None
            for test, get in (("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"), ("is_box", "box"),
                              ("is_edge", "edge")):
                if getattr(v, test)():
                    bb = getattr(v, get)().bbox()
                    break
            if bb is not None:
                hit = [n for n, b in boxes if b.overlaps(bb) or b.contains(bb.center())]
                where.append(f"{rule} at ({bb.center().x:.3f},{bb.center().y:.3f})"
                             + (f" in {hit[0]}" if hit else ""))
                break
    n = sum(by_rule.values())
    data = {"violations": n, "by_rule": by_rule, "where": where, "pins": pins, "seconds": secs}
    (run_dir.parent / f"{run_dir.name}_violations.txt").write_text("\n".join(where) + "\n")
    if n:
        rules = ", ".join(f"{r} x{k}" for r, k in sorted(by_rule.items()))
        return Step("drc", False, f"{n} violations ({rules}); {'; '.join(where[:5])} "
                    f"(all in {run_dir.parent / (run_dir.name + '_violations.txt')})", secs, data)
    return Step("drc", True, f"0 violations in {report.name} ({secs:.0f} s)", secs, data)


# ---------------------------------------------------------------------------------------------
# LVS

def run_lvs(gds: Path, cdl: Path, run_dir: Path, top=DESIGN) -> Step:
    """The kit's run_lvs.py in deep mode, judged as every LVS of the project (lvs.kit_lvs)."""
    start = time.time()
    bad = lvs.kit_lvs(gds, cdl, top, run_dir)
    secs = time.time() - start
    counts = lvs.lvsdb_counts(run_dir / f"{Path(gds).stem}.lvsdb")
    data = {"counts": counts, "bad": bad, "seconds": secs}
    if bad or not counts:
        return Step("lvs", False, f"{len(bad)} mismatches: {'; '.join(bad[:4])} ({run_dir})", secs, data)
    summary = ", ".join(f"{v} {k}s" for k, v in counts.items())
    return Step("lvs", True, f"netlists match ({summary}; {secs:.0f} s)", secs, data)


# ---------------------------------------------------------------------------------------------
# STA

SLACK_LIMIT = spec.limit("limit.block", "slack_ns")     # ns: worst setup and hold slack, at least
CHECK_NAMES = {"max": "setup", "min": "hold"}


def sta_problems(worst: dict, n_ours: int, untimed: list) -> list:
    """The verdict of the block's STA: worst slack ({(corner, 'max' | 'min'): ns}) at or above
    the limit for setup and hold at every corner, our instances found, each latch timed."""
    problems = []
    if set(worst) != {(c, k) for c in CORNERS for k in CHECK_NAMES} or any(v is None for v in worst.values()):
        problems.append(f"slack tables missing ({sorted(worst)})")
    problems += [f"{c} {CHECK_NAMES[k]} slack {v:.3f} ns, below {SLACK_LIMIT:g} ns" for (c, k), v in worst.items()
                 if v is not None and v < SLACK_LIMIT]
    if n_ours == 0:
        problems.append("none of our instances found")
    if untimed:
        problems.append(f"latch without a timed path to D or through Q: {', '.join(untimed)}")
    return problems


def sta_script(flow: Flow, run_dir: Path, sdc: Path = None) -> str:
    """The OpenSTA script of the routed block: every STA corner of the specification with the
    kit's Liberty and ours and the flow's one SPEF, under the flow's final SDC unless sdc is given."""
    ours = [c.name for c in all_cells()]
    lines = [f"define_corners {' '.join(CORNERS)}"]
    for c in CORNERS:
        lines += [f"read_liberty -corner {c} {kit_lib(c)}", f"read_liberty -corner {c} {project_libs(c)}"]
    lines += [f"read_verilog {flow.file('6_final.v')}", f"link_design {DESIGN}",
              f"read_sdc {sdc or flow.file('6_final.sdc')}"]
    lines += [f"read_spef -corner {c} {flow.file('6_final.spef')}" for c in CORNERS]
    lines += ["set ours [get_cells -filter {" + " || ".join(f"ref_name == {n}" for n in ours) + "} *]",
              'puts "OURS [llength $ours]"',
              "foreach inst $ours {",
              "  foreach c {" + " ".join(CORNERS) + "} {",
              '    set d [get_pins -of_objects $inst -filter "lib_pin_name == D"]',
              '    set q [get_pins -of_objects $inst -filter "lib_pin_name == Q"]',
              "    set pd [find_timing_paths -to $d -path_delay max -scenes $c]",
              "    set pq [find_timing_paths -through $q -path_delay max -scenes $c]",
              '    puts "LATCH [get_full_name $inst] $c [llength $pd] [llength $pq]"',
              "  }",
              "}"]
    for c in CORNERS:
        for kind in ("max", "min"):
            lines += [f'puts "SLACKS {c} {kind}"',
                      f"report_checks -path_delay {kind} -scenes {c} -format slack_only", 'puts "END"']
        lines += [f"report_checks -path_delay max -scenes {c} > {run_dir / f'worst_setup_{c}.rpt'}"]
    lines += ['puts "UNCONSTRAINED"', f"report_checks -unconstrained -path_delay max -format end -scenes {CORNERS[0]} "
              "-group_path_count 1000 > " + str(run_dir / "unconstrained.rpt"), "exit"]
    return "\n".join(lines) + "\n"


def run_sta(flow: Flow, run_dir: Path, sdc: Path = None) -> Step:
    """OpenSTA on the routed netlist (sta_script). Passes by sta_problems: setup and hold slack
    at or above the limit at every corner and every one of our instances a timed latch (a path
    ends at its D and one passes through its Q)."""
    fresh_dir(run_dir)
    tcl = run_dir / "sta.tcl"
    tcl.write_text(sta_script(flow, run_dir, sdc))
    proc, secs = _run(["sta", "-no_init", "-exit", tcl], run_dir, run_dir.parent / f"{run_dir.name}.log", run_dir)
    out = proc.stdout
    if proc.returncode != 0 or re.search(r"^Error", out, re.M):
        err = re.search(r"^Error.*$", out, re.M)
        return Step("sta", False, f"sta exit {proc.returncode}: {err.group(0) if err else ''}", secs)
    slacks = {}
    for m in re.finditer(r"^SLACKS (\w+) (\w+)\n(.*?)^END", out, re.M | re.S):
        vals = {}
        for row in m.group(3).splitlines():
            w = row.split()
            if len(w) >= 2 and re.fullmatch(r"-?[0-9.]+", w[-1]):
                vals[" ".join(w[:-1])] = float(w[-1])
        slacks[(m.group(1), m.group(2))] = vals
    n_ours = int(re.search(r"^OURS (\d+)", out, re.M).group(1))
    untimed = sorted({f"{w[1]}@{w[2]}" for w in (l.split() for l in out.splitlines())
                      if w[:1] == ["LATCH"] and "0" in w[3:5]})
    worst = {k: min(v.values()) if v else None for k, v in slacks.items()}
    data = {"worst": worst, "groups": slacks, "ours": n_ours, "untimed": untimed, "seconds": secs}
    problems = sta_problems(worst, n_ours, untimed)
    figs = ", ".join(f"{c} setup {worst.get((c, 'max'), float('nan')):.2f} / hold "
                     f"{worst.get((c, 'min'), float('nan')):.2f} ns" for c in CORNERS)
    if problems:
        return Step("sta", False, "; ".join(problems) + f" ({figs})", secs, data)
    return Step("sta", True, f"worst slack {figs}; {n_ours} latches timed", secs, data)


# ---------------------------------------------------------------------------------------------
# Gate-level simulation

def run_glsim(netlist: Path, run_dir: Path, cycles=GL_CYCLES, seed=GL_SEED) -> Step:
    """Icarus: the routed netlist with the kit's cell models and ours, against the RTL (renamed
    suhold_block_ref, each of our cells <cell>_ref: the functional models under other names)."""
    fresh_dir(run_dir)
    ours = all_cells()
    ref = BLOCK_DIR.joinpath(f"{DESIGN}.v").read_text()
    ref = re.sub(rf"\bmodule {DESIGN}\b", f"module {DESIGN}_ref", ref)
    ref_models = []
    for c in ours:
        ref = re.sub(rf"^(\s*){c.name}(\s)", rf"\1{c.name}_ref\2", ref, flags=re.M)
        ref_models.append(re.sub(rf"\bmodule {c.name}\b", f"module {c.name}_ref", c.model_path.read_text()))
    (run_dir / "ref.v").write_text("`timescale 1ns/10ps\n" + ref)
    (run_dir / "ref_cells.v").write_text("`timescale 1ns/10ps\n" + "\n".join(ref_models))
    kv = stdcell("verilog")
    srcs = [BLOCK_DIR / "tb_block.v", run_dir / "ref.v", run_dir / "ref_cells.v", netlist,
            kv / "sg13g2_stdcell.v", kv / "sg13g2_udp.v"] + cell_models()
    proc, t1 = _run(["iverilog", "-g2012", f"-Ptb_block.CYCLES={cycles}", f"-Ptb_block.SEED={seed}",
                     "-s", "tb_block", "-o", run_dir / "sim.vvp"] + srcs,
                    run_dir, run_dir / "iverilog.log", run_dir)
    if proc.returncode != 0:
        errs = [l for l in proc.stdout.splitlines() if "sorry: ifnone" not in l][:2]
        return Step("glsim", False, f"iverilog exit {proc.returncode}: {' | '.join(errs)}", t1)
    proc, t2 = _run(["vvp", "-n", run_dir / "sim.vvp"], run_dir, run_dir / "vvp.log", run_dir)
    m = re.search(r"GLSIM cycles=(\d+) compares=(\d+) mismatches=(\d+) x=(\d+) first_bad_cycle=(-?\d+) "
                  r"toggles=([\d,]+)", proc.stdout)
    if proc.returncode != 0 or not m:
        return Step("glsim", False, f"vvp exit {proc.returncode}, no GLSIM line ({run_dir / 'vvp.log'})", t1 + t2)
    n_cyc, compares, mism, xs, first = (int(m.group(i)) for i in range(1, 6))
    toggles = [int(t) for t in m.group(6).split(",")]
    data = {"cycles": n_cyc, "compares": compares, "mismatches": mism, "x": xs, "first_bad": first,
            "toggles": toggles, "seconds": t1 + t2}
    expected = (cycles - GL_WARMUP) * GL_COMPARES_PER_CYCLE
    problems = []
    if mism:
        problems.append(f"{mism} mismatches, first in cycle {first}")
    if xs:
        problems.append(f"{xs} compares with X")
    if compares != expected:
        problems.append(f"{compares} compares, {expected} expected")
    if min(toggles) == 0:
        problems.append(f"an output never toggles ({toggles})")
    if problems:
        return Step("glsim", False, "; ".join(problems) + f" over {n_cyc} cycles", t1 + t2, data)
    return Step("glsim", True, f"{n_cyc} cycles, {compares} compares, 0 mismatches, seed {seed}", t1 + t2, data)


# ---------------------------------------------------------------------------------------------

@dataclass
class BlockRun:
    flow: Flow
    steps: list
    stats: dict = None
    cdl: Path = None

    @property
    def ok(self):
        return all(s.ok for s in self.steps)

    def step(self, name):
        return next(s for s in self.steps if s.name == name)


def run_block(run_dir: Path = RUN_DIR, echo=print) -> BlockRun:
    flow, st = run_flow(run_dir)
    echo(st.line())
    res = BlockRun(flow, [st])
    if not st.ok:
        for name in ("drc", "lvs", "sta", "glsim"):
            res.steps.append(Step(name, False, "not run: the flow failed"))
            echo(res.steps[-1].line())
        return res
    try:
        res.stats, res.cdl = block_stats_and_cdl(flow, flow.checks / "lvs_in")
    except SuholdError as e:
        res.stats, res.cdl = None, None
        cdl_err = str(e)
    steps = [lambda: run_drc(flow.file("6_final.gds"), flow.checks / "drc"),
             lambda: (run_lvs(flow.file("6_final.gds"), res.cdl, flow.checks / "lvs") if res.cdl
                      else Step("lvs", False, cdl_err)),
             lambda: run_sta(flow, flow.checks / "sta"),
             lambda: run_glsim(flow.file("6_final.v"), flow.checks / "glsim")]
    for fn in steps:
        st = fn()
        res.steps.append(st)
        echo(st.line())
    return res


def report_text(res: BlockRun) -> str:
    s = res.stats or {}
    sta = res.step("sta").data
    w = sta.get("worst", {})
    flow = res.step("flow").data
    lines = ["# The test block", "",
             "`make block` (`python -m suhold block`): block/suhold_block.v through OpenROAD-flow-scripts "
             "(ihp-sg13g2), then the kit's DRC and LVS, OpenSTA and a gate-level simulation. "
             "Written by the run; figures of the last run.", ""]
    lines += ["| figure | value |", "|---|---|"]
    if s:
        lines += [f"| cells (without fill) | {s['cells']} ({s['fill']} fill cells besides) |",
                  f"| our instances | {s['ours']}: " + ", ".join(f"{m} {n}" for m, n in sorted(s["masters"].items())
                                                         if m in {c.name for c in all_cells()}) + " |",
                  f"| cell area | {s['area']:.0f} um2 |",
                  f"| core / die | {s['core'][0]:.1f} x {s['core'][1]:.1f} um / {s['die'][0]:.0f} x {s['die'][1]:.0f} um |",
                  f"| utilisation (cell area / core area) | {100 * s['util']:.1f} % |"]
    for c in CORNERS:
        if (c, "max") in w:
            lines.append(f"| worst slack {c}: setup / hold | {w[(c, 'max')]:.2f} / {w[(c, 'min')]:.2f} ns |")
    if flow:
        lines.append(f"| flow time | {flow['seconds']:.0f} s on {flow['cores']} cores |")
    lines += ["", "| check | result |", "|---|---|"]
    lines += [f"| {st.name} | {'PASS' if st.ok else 'FAIL'}: {st.detail} |" for st in res.steps]
    if s:
        lines += ["", "Cells: " + ", ".join(f"{m} {n}" for m, n in sorted(s["masters"].items())) + "."]
    lines += ["", "Clocks (block/constraint.sdc): clk, 5 ns, clocks the flops; phi, of the same period and "
              "high from 1.25 to 2.5 ns, opens latch i through phi & en[i]. A latch D path is timed against "
              "the opening edge of phi (OpenSTA: slack before any time borrowing)."]
    groups = sta.get("groups", {})
    for c in CORNERS:
        g = groups.get((c, "max"))
        if g:
            lines.append(f"Setup slack by path group, {c}: " + ", ".join(f"{k} {v:.2f}" for k, v in g.items()) + " ns.")
    return "\n".join(lines).rstrip() + "\n"


def routed_cells(report: Path = REPORT) -> dict:
    """Our cells in the last routed block and their instance counts, read from its report;
    empty when the report is missing or any of its checks failed."""
    if not report.exists():
        return {}
    text = report.read_text()
    checks = re.findall(r"^\| (\w+) \| (PASS|FAIL):", text, re.M)
    m = re.search(r"^\| our instances \| \d+: (.*) \|$", text, re.M)
    if not checks or any(v != "PASS" for _, v in checks) or not m:
        return {}
    return {name: int(n) for name, n in (item.rsplit(" ", 1) for item in m.group(1).split(", "))}


def block_command(args) -> int:
    res = run_block(RUN_DIR)
    replace_file(REPORT, report_text(res))
    write_datasheet()
    print(f"{'PASS' if res.ok else 'FAIL'} block: report in {REPORT.relative_to(ROOT)}")
    return 0 if res.ok else 1
