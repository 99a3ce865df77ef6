"""The committed Liberty files against a fresh characterisation at every corner (the
regeneration gate, 1 % or 0.5 ps), its cost against the budget and the committed report, the
gates just past their limits, the fine reference the tests keep for two tables, the tools
that read the files, the reader on the kit's Liberty, and the char command's errors."""
import csv
import re
import shutil
import subprocess
import sys

import pytest

from suhold import bench, char, liberty, spec, spice
from suhold.kit import BUILD, ROOT

CORNERS = list(spice.CORNERS)
FRESH = BUILD / "test_char"
FINE = ROOT / "tests" / "cases" / "fine_reference.tsv"


@pytest.fixture(scope="session")
def fresh():
    """Every corner characterised once per session into build/test_char, not over views/lib:
    {corner: (Liberty, {cell: Cost})}."""
    out = {}
    for c in CORNERS:
        path, data = char.run_char(c, lib_dir=FRESH, tag="char-test", with_reference=False)
        out[c] = (liberty.read(path), {d["name"]: d["cost"] for d in data})
    return out


def committed(corner):
    return liberty.read(liberty.lib_path(corner))


def count_tables(lib):
    """Tables per kind of every cell: {(cell, group kind): n}."""
    found = {}

    def walk(g, cell):
        for sub in g.groups:
            if sub.get("values") is not None:
                found[(cell, sub.kind)] = found.get((cell, sub.kind), 0) + 1
            walk(sub, cell)
    for c in lib.all("cell"):
        walk(c, c.name)
    return found


def test_committed_liberty_matches_a_fresh_run(fresh):
    """At every corner, every latch: 4 delay and 4 transition tables, 4 constraint tables, a
    pulse-width table, 4 output energy tables and 2 x 3 x 2 input energy tables (two hold states
    and every other state per input), a leakage per state; and every figure within the
    regeneration gate of the fresh run."""
    for corner in CORNERS:
        lib = committed(corner)
        for cell in lib.all("cell"):
            n = {k: v for (c, k), v in count_tables(lib).items() if c == cell.name}
            assert n == {"cell_rise": 2, "cell_fall": 2, "rise_transition": 2, "fall_transition": 2,
                         "rise_constraint": 3, "fall_constraint": 2, "rise_power": 8, "fall_power": 8}, (corner, n)
            assert len(cell.all("leakage_power")) == len(bench.LEAK_STATES)
    assert liberty.compare_corners({c: committed(c) for c in CORNERS}, {c: fresh[c][0] for c in CORNERS}) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_cost_is_within_budget_and_as_reported(fresh, corner):
    """At most 150 ngspice processes per cell and corner; reports/char_cost.md states the
    counts a run gives (processes and analyses are deterministic, the wall time is not)."""
    reported = char.read_cost()
    for cell, cost in fresh[corner][1].items():
        assert cost.processes <= bench.MAX_PROCESSES
        assert (reported[(cell, corner)].processes, reported[(cell, corner)].runs) == (cost.processes, cost.runs)


def _table_text_edit(text, cell, related, kind, factor=None, delta=None):
    """The Liberty text with the first value of a table of the output's arc from `related`
    changed by a factor or by delta (ns); returns (text, old value, new value)."""
    start = text.index(f"cell ({cell})")
    start = text.index(f'related_pin : "{related}"', start)
    start = text.index(f"{kind} (", start)
    m = re.compile(r'"([-0-9.e]+),').search(text, text.index("values", start))
    old = float(m.group(1))
    new = old * factor if factor else old + delta
    return text[:m.start(1)] + f"{new:.7g}" + text[m.end(1):], old, new


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("how, change, caught", [
    ("factor", 1 + 1.1 * bench.REGEN_REL, True), ("factor", 1 - 1.1 * bench.REGEN_REL, True),
    ("factor", 1 + 0.9 * bench.REGEN_REL, False), ("factor", 1 - 0.9 * bench.REGEN_REL, False),
    ("delta", 1.2 * bench.REGEN_TIME, True), ("delta", -1.2 * bench.REGEN_TIME, True),
    ("delta", 0.8 * bench.REGEN_TIME, False), ("delta", -0.8 * bench.REGEN_TIME, False)])
def test_regeneration_one_corner_just_past_its_limit(corner, how, change, caught):
    """1 % or 0.5 ps, the larger (the specification's limit.liberty-regeneration), over the three
    corners: the committed files against copies in which one figure of one corner moved by 1.1
    times the relative limit (1.1 %; a delay above 50 ps, where 1 % is the larger) or 1.2 times
    the absolute one (0.6 ps; one below 50 ps), either way, fail on that figure of that corner
    alone; by 0.9 and 0.8 times (0.9 %, 0.4 ps) nothing fails."""
    text = liberty.lib_path(corner).read_text()
    if how == "factor":
        edited, old, _ = _table_text_edit(text, "su_sehlat_1", "GATE", "cell_rise", factor=change)
        assert old > 0.05
    else:
        edited, old, _ = _table_text_edit(text, "su_dynlat_1", "D", "rise_transition", delta=change)
        assert old < 0.05
    fresh = {c: liberty.parse(edited) if c == corner else committed(c) for c in CORNERS}
    bad = liberty.compare_corners({c: committed(c) for c in CORNERS}, fresh)
    if caught:
        cell, pin = ("su_sehlat_1", "cell_rise") if how == "factor" else ("su_dynlat_1", "rise_transition")
        assert len(bad) == 1 and bad[0].startswith(f"{corner}: ") and cell in bad[0] and pin in bad[0], bad
    else:
        assert bad == []


@pytest.mark.parametrize("kind, table, measured, ok", [
    ("time", 0.3, 0.3 * (1 + 1.1 * bench.RESIM_REL), False), ("time", 0.3, 0.3 / (1 + 1.1 * bench.RESIM_REL), False),
    ("time", 0.3, 0.3 * (1 + 0.9 * bench.RESIM_REL), True), ("time", 0.3, 0.3 / (1 + 0.9 * bench.RESIM_REL), True),
    ("time", 0.02, 0.02 + 1.2 * bench.RESIM_TIME, False), ("time", 0.02, 0.02 - 1.2 * bench.RESIM_TIME, False),
    ("time", 0.02, 0.02 + 0.8 * bench.RESIM_TIME, True), ("time", 0.02, 0.02 - 0.8 * bench.RESIM_TIME, True),
    ("power", 0.003, 0.003 + 1.2 * bench.RESIM_ENERGY, False), ("power", 0.003, 0.003 - 1.2 * bench.RESIM_ENERGY, False),
    ("power", 0.003, 0.003 + 0.8 * bench.RESIM_ENERGY, True), ("power", 0.003, 0.003 - 0.8 * bench.RESIM_ENERGY, True),
    ("cap", 0.003, 0.003 * (1 + 1.1 * bench.RESIM_REL), False), ("cap", 0.003, 0.003 * (1 + 0.9 * bench.RESIM_REL), True)])
def test_resimulation_gate_just_past_its_limits(kind, table, measured, ok):
    """5 % or 2 ps (energy: 0.5 fJ), the larger (limit.resimulation): 1.1 times the relative
    limit and 1.2 times the absolute ones (5.5 %, 2.4 ps, 0.6 fJ) fail, 0.9 and 0.8 times (4.5 %,
    1.6 ps, 0.4 fJ) pass, on either side."""
    assert liberty.resimulated(table, measured, kind) == ok


def _fine_rows():
    return list(csv.DictReader(FINE.open(), delimiter="\t"))


def test_liberty_is_within_the_gate_of_the_fine_reference():
    """Every figure of the kept tables (su_sehlat_1, typ: GATE->Q cell_rise and
    rise_transition, setup of D rising) within 1 % or 0.5 ps of the fine reference run
    (tests/fine_reference.py)."""
    cell = committed("typ").one("cell", "su_sehlat_1")
    tables = {"GATE_Q_cell_rise": liberty.timing_group(cell, "Q", "GATE").one("cell_rise").table()[2],
              "GATE_Q_rise_transition": liberty.timing_group(cell, "Q", "GATE").one("rise_transition").table()[2],
              "D_setup_rise_constraint": liberty.timing_group(cell, "D", "GATE", "setup_falling")
              .one("rise_constraint").table()[2]}
    rows = _fine_rows()
    assert {r["table"] for r in rows} == set(tables)
    assert len(rows) == 2 * len(bench.SLEWS) * len(bench.LOADS) + len(bench.CON_SLEWS) ** 2
    bad = [(r, float(tables[r["table"]][int(r["i"]), int(r["j"])])) for r in rows
           if not liberty.regenerated(float(tables[r["table"]][int(r["i"]), int(r["j"])]), float(r["value_ns"]), "time")]
    assert not bad, bad


def test_tools_read_every_liberty_without_warning(tmp_path):
    """OpenSTA, Yosys (read_liberty -lib) and OpenROAD read all three files; none warns."""
    libs = [liberty.lib_path(c) for c in CORNERS]
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in libs) + "exit\n")
    runs = {"sta": ["sta", "-no_init", "-exit", str(tcl)],
            "openroad": ["openroad", "-no_init", "-exit", str(tcl)],
            "yosys": ["yosys", "-p", "; ".join(f"read_liberty -lib {p}" for p in libs)]}
    for tool, cmd in runs.items():
        assert shutil.which(cmd[0]), f"{cmd[0]} is not on PATH"
        p = subprocess.run(cmd, cwd=tmp_path, text=True, capture_output=True)
        out = p.stdout + p.stderr
        assert p.returncode == 0, (tool, out[-2000:])
        assert not re.search(r"warning|error", out, re.I), (tool, [l for l in out.splitlines()
                                                                    if re.search(r"warning|error", l, re.I)])
        assert all(str(p) in out for p in libs) or tool != "yosys", out[-2000:]


def test_reader_on_the_kit_liberty():
    """"Facts about the kit's tools", section "Kit reference figures": sg13g2_dlhq_1 CK-Q typ at 10 fF and 96.6 ps reads [211/218] ps in the kit's Liberty."""
    from suhold.datasheet import kit_lib
    lib = kit_lib(spice.corner("typ"))
    cell = lib.one("cell", "sg13g2_dlhq_1")
    assert float(cell.get("area")) == pytest.approx(30.8448)
    t = liberty.timing_group(cell, "Q", "GATE")
    assert liberty.value_at(t.one("cell_rise"), 0.0966, 0.01) * 1e3 == pytest.approx(211, abs=0.5)
    assert liberty.value_at(t.one("cell_fall"), 0.0966, 0.01) * 1e3 == pytest.approx(218, abs=0.5)


@pytest.mark.parametrize("args, message", [
    (["--corner", "nocorner"], "unknown corner 'nocorner'"),
    (["--corner", "typ", "--cells", "no_such_cell"], "unknown cell 'no_such_cell'"),
])
def test_char_bad_input_is_one_error_line(args, message):
    p = subprocess.run([sys.executable, "-m", "suhold", "char", *args], cwd=ROOT, text=True,
                       capture_output=True)
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("suhold char: error:") and message in lines[0], p.stderr
    assert p.stdout == ""


def test_bench_settings_are_the_specification_values():
    """The bench's hold for leakage, the write-history gate and the re-judging wait are the
    specification's (limit.hold-leakage, limit.write-history, limit.settled-constraints)."""
    assert bench.LEAK_HOLD == spec.limit("limit.hold-leakage", "hold_us") / 1e6 == 100e-6
    assert (bench.HISTORY_REL, bench.HISTORY_TIME, bench.HISTORY_ENERGY) == (0.02, 0.001, 0.0001)
    assert (spec.limit("limit.write-history", "rel"), spec.limit("limit.write-history", "time_ps"),
            spec.limit("limit.write-history", "energy_fJ")) == (0.02, 1.0, 0.1)
    assert (bench.REJUDGE_REL, bench.REJUDGE_TIME, bench.REJUDGE_FACTOR) == (0.01, 0.001, 10)
    assert bench.HISTORIES == ("settled", "just written")


@pytest.mark.parametrize("corner", CORNERS)
def test_pulse_widths_reach_the_rail(corner):
    """Every min_pulse_width value is at least the 0-100 % ramp of its slew (a pulse that
    reaches the rail), at every slew of every cell's table."""
    for cell in committed(corner).all("cell"):
        i1, _, v = liberty.timing_group(cell, "GATE", "GATE", "min_pulse_width").one("rise_constraint").table()
        short = [(s, w) for s, w in zip(i1, v) if w < s / bench.SLEW_FRACTION]
        assert not short, (cell.name, short)


def test_leakage_comment_states_the_hold():
    """Each cell's Liberty states the hold its hold-state leakage holds for."""
    for corner in CORNERS:
        text = liberty.lib_path(corner).read_text()
        for cell in committed(corner).all("cell"):
            body = text[text.index(f"cell ({cell.name})"):]
            assert re.search(r"Leakage with GATE low: the worst over a hold of up to [0-9.]+ us", body[:2000]), \
                (corner, cell.name)


# ---- dont_use -----------------------------------------------------------------------------

LATCH_RTL = """module latches(input d1, d2, en1, en2, output reg q1, output reg q2);
  always @* if (en1) q1 = d1;
  always @* if (en2) q2 = d2;
endmodule
"""


def _mapped_latches(tmp_path, libs):
    """The cells Yosys dfflibmap picks for a small RTL with two latches, given the libraries."""
    rtl = tmp_path / "latches.v"
    rtl.write_text(LATCH_RTL)
    stat = tmp_path / "stat.txt"
    script = (f"read_verilog {rtl}; proc; opt; techmap; opt; "
              + " ".join(["dfflibmap"] + [f"-liberty {lib}" for lib in libs]) + f"; tee -q -o {stat} stat")
    p = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, text=True, capture_output=True)
    assert p.returncode == 0, p.stderr[-2000:]
    return re.findall(r"^\s+\d+\s+((?:sg13g2|su)_\w+)$", stat.read_text(), re.M)


def test_synthesis_picks_no_dont_use_cell(tmp_path):
    """Yosys dfflibmap over the kit's Liberty and ours maps the RTL's latches onto none of our
    dont_use cells (limit.dont-use), and each such cell states why in its Liberty; without the
    attribute it would pick su_dynlat_1 (the smallest latch), which the damaged copy shows."""
    from suhold.datasheet import kit_lib
    ours = liberty.lib_path("typ")
    lib = committed("typ")
    dont = [c.name for c in lib.all("cell") if c.get("dont_use") == "true"]
    assert "su_dynlat_1" in dont
    text = ours.read_text()
    for name in dont:
        body = text[text.index(f"cell ({name})"):][:1500]
        assert re.search(r"/\* dont_use: .{20,}\*/", body), name
    kit = liberty.kit_lib_path(spice.corner("typ"))
    picked = _mapped_latches(tmp_path, [kit, ours])
    assert picked and not set(picked) & set(dont), picked
    damaged = tmp_path / "no_dont_use.lib"
    damaged.write_text(text.replace("dont_use : true;", ""))
    assert "su_dynlat_1" in _mapped_latches(tmp_path, [kit, damaged])
