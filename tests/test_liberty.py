"""The committed Liberty files against a fresh characterisation, one arc against an independent
bench, a damaged copy caught by the same comparison, the reader on the kit's Liberty, and the
char command's errors."""
import re
import subprocess
import sys

import pytest

from suhold import char, liberty, spice
from suhold.cells import all_cells, get_cell
from suhold.kit import BUILD, ROOT

CELL = "su_dynlat_1"
FRESH = BUILD / "test_char"


@pytest.fixture(scope="session")
def fresh():
    """Both corners characterised once per session into build/test_char, not over views/lib."""
    return {c: liberty.read(char.run_char(c, lib_dir=FRESH, tag="char-test", with_reference=False))
            for c in ("typ", "slow")}


def committed(corner):
    return liberty.read(char.lib_path(corner))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_committed_liberty_matches_a_fresh_run(fresh, corner):
    lib = committed(corner)
    times = [k for k, (kind, _) in liberty.figures(lib).items() if kind == "time"]
    # every cell: 8 delay and transition tables, 4 constraint tables
    assert len(times) == len(lib.all("cell")) * (8 * len(char.SLEWS) * len(char.LOADS) + 4 * len(char.CON_SLEWS) ** 2)
    assert liberty.compare(lib, fresh[corner]) == []


def gate_q(lib, kind, cell=CELL):
    return [t for t in lib.one("cell", cell).one("pin", "Q").all("timing")
            if t.get("related_pin") == "GATE"][0].one(kind).table()


def test_damaged_liberty_is_caught(fresh):
    """A copy with GATE->Q cell_rise at the middle point halved, written as text and read back."""
    text = char.lib_path("typ").read_text()
    i1, i2, v = gate_q(committed("typ"), "cell_rise")
    value = f"{v[1, 1]:.6g}"
    start = text.index("cell_rise", text.index('related_pin : "GATE"'))
    at = text.index(value, start)
    damaged = FRESH / "damaged_typ.lib"
    damaged.write_text(text[:at] + f"{v[1, 1] / 2:.6g}" + text[at + len(value):])
    bad = liberty.compare(liberty.read(damaged), fresh["typ"])
    assert len(bad) == 1 and "related_pin=GATE" in bad[0] and "cell_rise" in bad[0], bad


@pytest.mark.parametrize("cell", [c.name for c in all_cells()])
def test_gate_to_q_rise_matches_an_independent_bench(tmp_path, cell):
    """GATE->Q cell_rise at (0.0966 ns, 0.01 pF) from ngspice's own PULSE sources and .meas:
    GATE closes with D = 0, D rises in hold, GATE opens."""
    _, _, v = gate_q(committed("typ"), "cell_rise", cell)
    i1, i2 = list(char.SLEWS), list(char.LOADS)
    table = v[i1.index(0.0966), i2.index(0.01)]
    c = spice.corner("typ")
    dut = spice.dut(get_cell(cell), "pex")
    edge = 0.0966 / 0.6                           # ns, 0-100 % of a 20-80 % slew of 96.6 ps
    deck = f"""* independent GATE->Q bench
.lib cornerMOSlv.lib {c.lib}
.temp {c.temp}
.option method=gear
{dut.text}
vvdd VDD 0 {c.vdd}
vvss VSS 0 0
vg GATE 0 PULSE({c.vdd} 0 1n {edge}n {edge}n 2n 20n)
vd D 0 PULSE(0 {c.vdd} 2n {edge}n {edge}n 20n 40n)
cq Q 0 10f
{dut.instance()}
.control
set num_threads=1
tran 1p 5n 0 1p
meas tran ckq trig v(GATE) val={c.vdd / 2} rise=1 targ v(Q) val={c.vdd / 2} rise=1
print ckq
.endc
.end
"""
    out = spice.run_ngspice(deck, tmp_path / "bench")
    ckq = float(re.search(r"^ckq\s*=\s*(\S+)", out, re.M).group(1)) * 1e9
    assert abs(ckq - table) <= max(0.05 * table, 0.002), (ckq, table)


def test_reader_on_the_kit_liberty():
    """KIT-NOTES: sg13g2_dlhq_1 CK-Q typ at 10 fF and 96.6 ps reads [211/218] ps in the kit's Liberty."""
    from suhold.datasheet import kit_lib
    lib = kit_lib(spice.corner("typ"))
    cell = lib.one("cell", "sg13g2_dlhq_1")
    assert float(cell.get("area")) == pytest.approx(30.8448)
    t = [t for t in cell.one("pin", "Q").all("timing") if t.get("related_pin") == "GATE"][0]
    assert liberty.interpolate(t.one("cell_rise").table(), 0.0966, 0.01) * 1e3 == pytest.approx(211, abs=0.5)
    assert liberty.interpolate(t.one("cell_fall").table(), 0.0966, 0.01) * 1e3 == pytest.approx(218, abs=0.5)


@pytest.mark.parametrize("args, message", [
    (["--corner", "fast"], "unknown corner 'fast'"),
    (["--corner", "typ", "--cells", "no_such_cell"], "unknown cell 'no_such_cell'"),
])
def test_char_bad_input_is_one_error_line(args, message):
    p = subprocess.run([sys.executable, "-m", "suhold", "char", *args], cwd=ROOT, text=True,
                       capture_output=True)
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("suhold char: error:") and message in lines[0], p.stderr
    assert p.stdout == ""
