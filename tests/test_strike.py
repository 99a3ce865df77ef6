"""Strike benches on su_dynlat_1: flips, no flips, bad input, the committed critical charge,
and a damaged cell caught by the bench."""
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import pytest

from suhold import spice, strike
from suhold.cells import get_cell
from suhold.kit import ROOT, SuholdError

CELL = "su_dynlat_1"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "suhold", *args], cwd=ROOT, text=True,
                          capture_output=True)


def held_lines(out):
    return [l for l in out.splitlines() if re.match(r"\s+held [01]:", l)]


def test_large_charge_flips():
    p = run_cli("strike", CELL, "--node", "S", "--state", "hold", "--q", "200f", "--corner", "slow")
    assert p.returncode == 0, p.stderr
    assert "tr = 5 ps, tf = 50 ps" in p.stdout
    lines = held_lines(p.stdout)
    assert len(lines) == 2 and all(l.endswith("FLIPPED") for l in lines), p.stdout


def test_tiny_charge_does_not_flip():
    p = run_cli("strike", CELL, "--node", "S", "--q", "0.5f", "--corner", "slow")
    assert p.returncode == 0, p.stderr
    lines = held_lines(p.stdout)
    assert len(lines) == 2 and all(l.endswith(": held") for l in lines), p.stdout


def test_unknown_node_is_one_error_line():
    p = run_cli("strike", CELL, "--node", "NOPE", "--q", "20f")
    assert p.returncode != 0
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and "unknown node 'NOPE'" in err[0], p.stderr
    for n in ("GN", "S", "PM", "NM"):
        assert n in err[0]


def _same_qcrit(got, want):
    """Equal bounds ('>1000') or figures within 5 %."""
    if want[0] in "<>" or got[0] in "<>":
        return got == want
    return abs(float(got) - float(want)) <= 0.05 * float(want)


@pytest.mark.parametrize("cell, node", [(CELL, "S"), ("su_sehlat_1", "NDH")])
def test_committed_qcrit_is_reproduced(cell, node):
    tsv = (ROOT / "reports" / f"qcrit_{cell}_slow.tsv").read_text().splitlines()
    head = tsv[0].split("\t")
    assert head == ["node", "held", "qcrit_fC", "tr_ps", "tf_ps"]
    rows = {int(r[1]): r for r in (l.split("\t") for l in tsv[1:]) if r[0] == node}
    assert sorted(rows) == [0, 1]
    c = spice.corner("slow")
    dut_ = spice.dut(get_cell(cell), "pex")
    jobs = [(dut_, c, node, h, float(rows[h][3]) * 1e-12, float(rows[h][4]) * 1e-12) for h in (0, 1)]
    with ProcessPoolExecutor(max_workers=strike.WORKERS) as pool:
        fresh = list(pool.map(strike.qcrit_job, jobs))
    for h, got in zip((0, 1), fresh):
        assert _same_qcrit(got, rows[h][2]), (h, got, rows[h])


def damaged_dut():
    """The CDL-based DUT with the output inverter's gate moved from S to GN."""
    d = spice.dut(get_cell(CELL), "cdl")
    text, n = re.subn(r"^(XM[NP]_Q Q) S ", r"\1 GN ", d.text, flags=re.M)
    assert n == 2
    return spice.Dut(d.cell, d.view, text, d.ports)


def test_storage_node_cut_from_output_is_caught():
    c = spice.corner("slow")
    pulse = strike.Pulse(0.5e-15, 5e-12, 50e-12)
    good = spice.dut(get_cell(CELL), "cdl")
    for held in (0, 1):
        # the intact CDL netlist passes the same bench
        ok = strike.strike_once(good, c, "S", held, pulse,
                                spice.runs_dir("test_strike", "good", f"held{held}"))
        assert not ok.flipped
        with pytest.raises(SuholdError, match="does not store D"):
            strike.strike_once(damaged_dut(), c, "S", held, pulse,
                               spice.runs_dir("test_strike", "damaged", f"held{held}"))
