"""The test block: one run of the flow and its checks (session fixture), and damage tests that
reuse its outputs: a routed netlist with one latch's D and GATE swapped must fail the
gate-level simulation, a schematic without one latch must fail LVS."""
import re

import klayout.db as db
import pytest

from suhold import block
from suhold.cells import all_cells
from suhold.kit import BUILD
from suhold.layout import KIT_LAYERS

TEST_DIR = BUILD / "block" / "pytest"


@pytest.fixture(scope="session")
def run(kit):
    lines = []
    res = block.run_block(TEST_DIR, echo=lines.append)
    res.lines = lines
    return res


@pytest.mark.parametrize("step", ["flow", "drc", "lvs", "sta", "glsim"])
def test_step_passes(run, step):
    st = run.step(step)
    assert st.ok, st.line()


def test_block_figures(run):
    assert run.stats is not None
    ours = {c.name for c in all_cells()}
    used = {m: n for m, n in run.stats["masters"].items() if m in ours}
    assert set(used) == ours and all(n >= 3 for n in used.values()), used
    assert run.stats["ours"] == sum(used.values()) <= 12
    assert run.stats["cells"] <= 300
    assert run.stats["core"][0] >= 100 and run.stats["core"][1] >= 100
    assert run.step("sta").data["ours"] == run.stats["ours"]


@pytest.mark.parametrize("corner", block.CORNERS)
@pytest.mark.parametrize("kind", ["max", "min"])
@pytest.mark.parametrize("slack, caught", [(-0.001, True), (0.001, False)])
def test_sta_one_corner_just_past_zero_slack(corner, kind, slack, caught):
    """The STA verdict over the corners, setup (max) and hold (min): one worst slack 1 ps below
    the limit fails naming its corner and check while the rest (0.5 ns) pass; 1 ps above passes.
    The verdict's other terms: a corner's slack table missing, no instance of ours, an untimed
    latch."""
    worst = {(c, k): 0.5 for c in block.CORNERS for k in ("max", "min")}
    worst[(corner, kind)] = block.SLACK_LIMIT + slack
    name = {"max": "setup", "min": "hold"}[kind]
    want = [f"{corner} {name} slack {worst[(corner, kind)]:.3f} ns, below {block.SLACK_LIMIT:g} ns"]
    assert block.sta_problems(worst, 3, []) == (want if caught else [])
    del worst[(corner, kind)]
    assert block.sta_problems(worst, 3, []) == [f"slack tables missing ({sorted(worst)})"]
    full = {(c, k): 0.5 for c in block.CORNERS for k in ("max", "min")}
    assert block.sta_problems(full, 0, []) == ["none of our instances found"]
    assert block.sta_problems(full, 3, ["u1@typ"]) == ["latch without a timed path to D or through Q: u1@typ"]


def _swap_d_gate(netlist_text):
    """Swaps the D and GATE nets of the first su_dynlat_1 instance of a routed netlist."""
    m = re.search(r"\bsu_dynlat_1\s+(\S+)\s*\((.*?)\);", netlist_text, re.S)
    assert m, "no su_dynlat_1 instance in the netlist"
    conns = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(2)))
    assert {"D", "GATE"} <= set(conns), conns
    swap = {"D": conns["GATE"], "GATE": conns["D"]}
    body = re.sub(r"\.(D|GATE)\([^()]*\)", lambda p: f".{p.group(1)}({swap[p.group(1)]})", m.group(2))
    return m.group(1), netlist_text[:m.start(2)] + body + netlist_text[m.end(2):]


def test_glsim_catches_swapped_d_gate(run):
    assert run.step("flow").ok
    src = run.flow.file("6_final.v")
    inst, text = _swap_d_gate(src.read_text())
    assert text != src.read_text()
    bad = TEST_DIR / "damage" / "swapped_6_final.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text)
    st = block.run_glsim(bad, TEST_DIR / "damage" / "glsim_swapped")
    assert not st.ok, f"swapping D and GATE of {inst} went unnoticed: {st.line()}"
    assert st.data.get("mismatches", 0) > 0, st.line()


def test_sta_catches_an_output_delay_beyond_the_cycle(run):
    """Every output due 4.9 ns into a 5 ns cycle: no path can meet it."""
    assert run.step("sta").ok
    text = run.flow.file("6_final.sdc").read_text()
    tight, n = re.subn(r"set_output_delay 1\.0000 ", "set_output_delay 4.9000 ", text)
    assert n == 8
    bad = TEST_DIR / "damage" / "tight.sdc"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(tight)
    st = block.run_sta(run.flow, TEST_DIR / "damage" / "sta_tight", sdc=bad)
    assert not st.ok and "slack" in st.detail, st.line()


def test_drc_catches_a_metal1_space_in_the_routed_gds(run):
    """Two Metal1 boxes 0.1 um apart in the die margin (M1.b is 0.18 um)."""
    assert run.step("drc").ok
    layout = db.Layout()
    layout.read(str(run.flow.file("6_final.gds")))
    m1 = layout.top_cell().shapes(layout.layer(*KIT_LAYERS["Metal1"]))
    m1.insert(db.Box(5000, 5000, 6000, 6000))
    m1.insert(db.Box(6100, 5000, 7100, 6000))
    bad = TEST_DIR / "damage" / "spaced_6_final.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(bad))
    st = block.run_drc(bad, TEST_DIR / "damage" / "drc_spaced")
    assert not st.ok and st.data["by_rule"].get("M1.b") == 1, st.line()


def test_lvs_catches_removed_latch(run):
    assert run.cdl is not None and run.step("lvs").ok
    text = run.cdl.read_text()
    lines = text.splitlines(keepends=True)
    top = next(i for i, l in enumerate(lines) if l.startswith(f".SUBCKT {block.DESIGN} "))
    # The cards of the top cell: an X line and its '+' continuations.
    cards, i = [], top + 1
    while not lines[i].upper().startswith(".ENDS"):
        j = i + 1
        while lines[j].startswith("+"):
            j += 1
        cards.append((i, j))
        i = j
    start, end = next((a, b) for a, b in cards
                      if " ".join(lines[a:b]).replace("+", " ").split()[-1] == "su_dynlat_1")
    bad = TEST_DIR / "damage" / "missing_latch.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text("".join(lines[:start] + lines[end:]))
    st = block.run_lvs(run.flow.file("6_final.gds"), bad, TEST_DIR / "damage" / "lvs_missing")
    assert not st.ok, f"LVS passed without {lines[start].split()[0]}: {st.line()}"
