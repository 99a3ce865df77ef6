"""Every committed strike figure against the tests' own bench (strike_deck.py), for each of
our cells and the kit reference, at both corners:
- qcrit (upset and glitch, each node, direction, held value and pulse shape) and pair qcrit:
  a finite figure X must not act at 0.95 X and must at 1.05 X; '>2000' must not act at 2 pC;
- pair spacing: KLayout's separation check finds the two diffusions closer than 1.05 x the
  figure and none closer than 0.95 x;
- floating nets: the probe moves each net as far as the report says (within 0.05 of the way);
- tolerated disturbance: tolerated at 0.95 x, upset at 1.05 x.
So a figure edited by 10 % (or a factor of 2, or a swapped direction or held value) fails.
The datasheet's strike tables must be the reports'."""
import csv
import re
from concurrent.futures import ProcessPoolExecutor

import klayout.db as db
import pytest

import strike_deck
from helpers import extracted as dut
from suhold import datasheet, lvs, spice, strike
from suhold.cells import all_cells, get_cell_or_reference, references
from suhold.kit import ROOT, cores

NAMES = [c.name for c in all_cells()] + references()
CASES = [(n, c) for n in NAMES for c in strike.CORNERS]
QMAX = 2000e-15
PROBE_CURRENT, PROBE_TIME = 10e-9, 1e-6
WORKERS = cores()


def rows(kind, name, corner):
    path = ROOT / "reports" / f"{kind}_{name}_{corner}.tsv"
    assert path.exists(), f"{path.relative_to(ROOT)} not committed"
    return list(csv.DictReader(path.open(), delimiter="\t"))


def trials(text):
    """(charge, expected to act) pairs that pin down a committed figure."""
    if text.startswith(">"):
        return [(float(text[1:]) * 1e-15, False)]
    if text.startswith("<"):
        return [(float(text[1:]) * 1e-15, True)]
    x = float(text) * 1e-15
    return [(0.95 * x, False), (1.05 * x, True)]


def _strike_job(job):
    dut_, corner, held, hits, q, tr, tf, run_dir = job
    return strike_deck.strike(dut_, spice.corner(corner), held, hits, q, tr, tf, run_dir)


def _check_charges(name, corner, cases):
    """The figures the test bench disagrees with. cases: (label, held, hits, tr, tf, {verdict
    key: committed text}); each charge is run once."""
    runs, wanted = {}, []
    for label, held, hits, tr, tf, figures in cases:
        for key, text in figures.items():
            for q, acts in trials(text):
                k = (held, tuple(hits), tr, tf, round(q * 1e21))
                tag = "+".join(f"{n}_{d}" for n, d in hits)
                runs[k] = (dut(name), corner, held, hits, q, tr, tf,
                           spice.runs_dir("test_figures", name, corner, tag, f"h{held}_{tr * 1e12:g}_{tf * 1e12:g}",
                                          f"q{q * 1e15:.6g}"))
                wanted.append((label, key, text, q, acts, k))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        got = dict(zip(runs, pool.map(_strike_job, runs.values())))
    return [f"{label}: {key} {text} fC, at {q * 1e15:.4g} fC the test bench says "
            f"{'no ' if acts else ''}{key}" for label, key, text, q, acts, k in wanted if got[k][key] != acts]


def _qcrit_cases(table):
    return [(f"{r['node']} {r['direction']} held {r['held']} {r['tr_ps']}/{r['tf_ps']}", int(r["held"]),
             [(r["node"], r["direction"])], float(r["tr_ps"]) * 1e-12, float(r["tf_ps"]) * 1e-12,
             {"upset": r["upset_fC"], "glitch": r["glitch_fC"]}) for r in table]


def _pair_cases(table):
    return [(f"{r['node_a']} {r['direction_a']} + {r['node_b']} {r['direction_b']} held {r['held']} "
             f"{r['tr_ps']}/{r['tf_ps']}", int(r["held"]), [(r["node_a"], r["direction_a"]), (r["node_b"], r["direction_b"])],
             float(r["tr_ps"]) * 1e-12, float(r["tf_ps"]) * 1e-12, {"upset": r["upset_fC"]}) for r in table]


@pytest.mark.parametrize("name, corner", CASES)
def test_qcrit_table(name, corner):
    table = rows("qcrit", name, corner)
    d = dut(name)
    nets = get_cell_or_reference(name).subckt.internal_nets
    # every internal net, each direction its diffusions allow, both values, both shapes
    from suhold.strike import diffusions, node_directions
    expect = {(n, dr, h, sh) for n, dr in node_directions(d, nets) for h in "01" for sh in (("5", "50"), ("10", "200"))}
    assert {(r["node"], r["direction"], r["held"], (r["tr_ps"], r["tf_ps"])) for r in table} == expect
    found = diffusions(d)
    for r in table:
        assert r["diffusion"] == "".join(k for k in "pn" if k in found[r["node"]])
    bad = _check_charges(name, corner, _qcrit_cases(table))
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("name, corner", CASES)
def test_pair_qcrit(name, corner):
    table = rows("pairs", name, corner)
    assert table, f"no node pairs for {name}"
    bad = _check_charges(name, corner, _pair_cases(table))
    assert not bad, "\n".join(bad)


def _lvsdb(name, tmp_path):
    from suhold.layout import cell_gds
    cell = get_cell_or_reference(name)
    gds = cell_gds(cell)
    assert lvs.kit_lvs(gds, cell.cdl_path, name, tmp_path) == []
    return tmp_path / f"{gds.stem}.lvsdb"


def _sd_region(l2n, circuit_nets, net):
    """The S/D terminal shapes of a net as one Region (dbu)."""
    region = db.Region()
    for ref in circuit_nets[net.upper()].each_terminal():
        if ref.terminal_def().name in ("S", "D"):
            for r in l2n.shapes_of_terminal(ref).values():
                region += r
    return region.merged()


class Diffusions:
    """The S/D diffusion of each net, from a clean kit LVS of the cell's layout."""

    def __init__(self, name, tmp_path):
        self.l2n = db.LayoutVsSchematic()
        self.l2n.read(str(_lvsdb(name, tmp_path)))
        xref = self.l2n.xref()
        cp = next(iter(xref.each_circuit_pair()))
        self.nets = {p.second().name.upper(): p.first() for p in xref.each_net_pair(cp) if p.first() and p.second()}
        self.dbu = self.l2n.internal_layout().dbu

    def spacing_agrees(self, a, b, spacing_um):
        """KLayout finds the two closer than 1.05 x the figure and not closer than 0.95 x."""
        ra, rb = _sd_region(self.l2n, self.nets, a), _sd_region(self.l2n, self.nets, b)
        near = lambda d: ra.separation_check(rb, round(d / self.dbu), False, db.Metrics.Euclidian).count() > 0
        return near(1.05 * spacing_um) and not near(0.95 * spacing_um)


@pytest.mark.parametrize("name", NAMES)
def test_pair_spacing(name, tmp_path):
    found = Diffusions(name, tmp_path)
    for corner in strike.CORNERS:
        for r in rows("pairs", name, corner):
            assert found.spacing_agrees(r["node_a"], r["node_b"], float(r["spacing_um"])), (name, corner, r)


def _probe_job(job):
    dut_, corner, held, node, run_dir = job
    return strike_deck.probe_moved(dut_, spice.corner(corner), held, node, PROBE_CURRENT, PROBE_TIME, run_dir)


@pytest.mark.parametrize("name, corner", CASES)
def test_floating_nodes(name, corner):
    table = rows("floating", name, corner)
    nets = get_cell_or_reference(name).subckt.internal_nets
    assert {(r["node"], r["held"]) for r in table} == {(n, h) for n in nets for h in "01"}
    jobs = [(dut(name), corner, int(r["held"]), r["node"],
             spice.runs_dir("test_figures", name, corner, "float", r["node"], r["held"])) for r in table]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        moved = list(pool.map(_probe_job, jobs))
    for r, m in zip(table, moved):
        assert abs(m - float(r["moved"])) <= 0.05, (r, m)
        assert (r["floating"] == "yes") == (m > 0.5), (r, m)


def seconds(text):
    m = re.fullmatch(r"([<>]?)([0-9.]+) (us|ns|ps)", text)
    return m.group(1), float(m.group(2)) * {"us": 1e-6, "ns": 1e-9, "ps": 1e-12}[m.group(3)]


def _disturb_job(job):
    dut_, corner, held, node, direction, t, run_dir = job
    return strike_deck.disturb(dut_, spice.corner(corner), held, node, direction, t, run_dir)["upset"]


@pytest.mark.parametrize("name, corner", CASES)
def test_tolerated_disturbance(name, corner):
    table = rows("disturb", name, corner)
    jobs, expect = [], []
    for r in table:
        bound, t = seconds(r["tolerated"])
        cases = {">": [(t, False)], "<": [(t, True)]}.get(bound, [(0.95 * t, False), (1.05 * t, True)])
        for tt, upset in cases:
            jobs.append((dut(name), corner, int(r["held"]), r["node"], r["direction"], tt,
                         spice.runs_dir("test_figures", name, corner, "disturb", f"{r['node']}_{r['direction']}",
                                        r["held"], f"t{tt:.4g}")))
            expect.append((r, tt, upset))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        got = list(pool.map(_disturb_job, jobs))
    bad = [(r["node"], r["direction"], r["held"], r["tolerated"], tt, g) for (r, tt, upset), g in zip(expect, got)
           if g != upset]
    assert not bad, bad


def test_the_hardened_latch_is_disturbed_on_its_weak_nodes():
    """The tolerated disturbance covers PDH held up and NDH held down at slow: the nodes that
    float in hold, where the seed paper (section "Existing system") places the defect."""
    got = {(r["node"], r["direction"]) for r in rows("disturb", "su_sehlat_1", "slow")}
    assert {("PDH", "up"), ("NDH", "down")} <= got


def _edited(row, key, factor):
    return dict(row, **{key: f"{float(row[key]) * factor:.4g}"})


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_figures_edited_by_ten_percent_are_caught(factor, tmp_path):
    """A qcrit, a pair qcrit and a pair spacing of su_sehlat_1 (slow) edited by 10 %: the checks above fail."""
    name, corner = "su_sehlat_1", "slow"
    single = next(r for r in rows("qcrit", name, corner) if r["node"] == "GN" and r["held"] == "1"
                  and r["direction"] == "down" and r["tr_ps"] == "5")
    pair = next(r for r in rows("pairs", name, corner) if not r["upset_fC"].startswith(">") and r["tr_ps"] == "5")
    assert not _check_charges(name, corner, _qcrit_cases([single]) + _pair_cases([pair]))
    assert len(_check_charges(name, corner, _qcrit_cases([_edited(single, "upset_fC", factor)]))) == 1
    assert len(_check_charges(name, corner, _pair_cases([_edited(pair, "upset_fC", factor)]))) == 1
    found = Diffusions(name, tmp_path)
    assert found.spacing_agrees(pair["node_a"], pair["node_b"], float(pair["spacing_um"]))
    assert not found.spacing_agrees(pair["node_a"], pair["node_b"], float(pair["spacing_um"]) * factor)


@pytest.mark.parametrize("name", NAMES)
def test_datasheet_carries_the_reports(name):
    """The datasheet's strike section is what the reports give now."""
    text = (ROOT / "reports" / "datasheet.md").read_text()
    assert "\n".join(datasheet._strike(name, get_cell_or_reference(name).meta.get("reference"))) in text


def test_the_test_bench_reproduces_the_kit_reference_charge():
    """The test bench itself against a figure measured apart from this project: "Facts about the
    kit's tools", section "Kit reference figures", gives 8.6 fC (Q=1) for sg13g2_dlhq_1's qint, typ, 5/50 ps, on the kit CDL with D kept."""
    assert strike_deck.table_charge(strike_deck.pulse_table(1e-15, 5e-12, 50e-12)) == pytest.approx(1e-15, rel=2e-3)
    cdl = spice.dut(get_cell_or_reference("sg13g2_dlhq_1"), "cdl")
    c = spice.corner("typ")
    got = []
    for q in (0.95 * 8.6e-15, 1.05 * 8.6e-15):
        got.append(strike_deck.strike(cdl, c, 1, [("qint", "down")], q, 5e-12, 50e-12,
                                      spice.runs_dir("test_figures", "kitnotes", f"q{q:.3g}"), keep_data=True)["upset"])
    assert got == [False, True]
