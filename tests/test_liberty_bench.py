"""Every Liberty entry type of every cell at every corner against the tests' own bench
(liberty_bench.py), within 5 % or 2 ps (energy 0.5 fJ); and the teeth of that check: a copy
of the Liberty with one entry doubled or halved, rise read where fall belongs, the related
edge or the timing_sense swapped, is caught."""
import copy
import dataclasses
import functools
import re

import pytest

import liberty_bench
from helpers import extracted as dut
from suhold import bench, liberty, spice, strike
from suhold.cells import all_cells, get_cell

CASES = [(c.name, corner) for c in all_cells() for corner in spice.CORNERS]


def problems(lib, name, corner):
    return liberty_bench.check_cell(lib.one("cell", name), dut(name), spice.corner(corner), get_cell(name).meta,
                                    bench.POINT_SLEW, bench.POINT_LOAD, hold_us(name, corner))


def hold_us(name, corner):
    """The hold (us) the Liberty's hold-state leakage holds for: the specification's, or the
    retention time where that is shorter."""
    hold = bench.LEAK_HOLD * 1e6
    if not get_cell(name).meta.get("hold_nodes"):
        return hold
    return min([hold] + [t for t in retention_figures(name, corner)[0].values() if t is not None])


def committed(corner):
    return liberty.read(liberty.lib_path(corner))


@pytest.mark.parametrize("name, corner", CASES)
def test_every_entry_type_agrees_with_the_bench(name, corner):
    bad = problems(committed(corner), name, corner)
    assert not bad, "\n".join(bad)


def retention_figures(name, corner):
    """{held: us or None for '>TSTOP'} and TSTOP (us) from reports/retention_<cell>_<corner>.txt."""
    text = strike.retention_path(name, corner).read_text()
    m = re.search(r": (>?[0-9.]+) us \(held ([01]), the worse; held ([01]): (>?[0-9.]+) us\)", text)
    assert m, text
    tstop = float(re.search(r"simulated ([0-9.]+) ms", text).group(1)) * 1e3
    fig = lambda s: None if s.startswith(">") else float(s)
    return {int(m.group(2)): fig(m.group(1)), int(m.group(3)): fig(m.group(4))}, tstop


@pytest.mark.parametrize("name, corner", [(n, c) for n, c in CASES if get_cell(n).meta.get("hold_nodes")])
def test_retention_agrees_with_the_bench(name, corner):
    """Q still right at 0.95 x the retention time and wrong at 1.05 x; right at the end of the
    simulated time where the report says the cell retains past it."""
    figures, tstop = retention_figures(name, corner)
    c = spice.corner(corner)
    for held, t in figures.items():
        times = [tstop] if t is None else [0.95 * t, 1.05 * t]
        levels = liberty_bench.retention_levels(dut(name), c, get_cell(name).meta, held, times)
        right = [v is not None and (v > c.vdd / 2) == bool(held) for v in levels]
        assert right == ([True] if t is None else [True, False]), (held, t, levels)


# ---- the write-history and settling reports ---------------------------------------------------

def _report(path, name, corner):
    from suhold.char import read_tsv
    return [r for r in read_tsv(path) if r["cell"] == name and r["corner"] == corner]


@pytest.mark.parametrize("name, corner", CASES)
def test_write_history_report_agrees_with_the_bench(name, corner):
    """reports/write_history.tsv: each arc's delay and energy (as simulated) after each history
    at the datasheet point, within the re-simulation gate of this bench's own run of that history
    (the just-written one at this bench's spacing, a settling of microseconds apart)."""
    from suhold.char import HISTORY
    meta = get_cell(name).meta
    cell = committed(corner).one("cell", name)
    rows = _report(HISTORY, name, corner)
    assert len(rows) == 4 * len(bench.HISTORIES), rows
    bad = []
    for pin in (meta["data"], meta["enable"]):
        got = liberty_bench.arc(dut(name), spice.corner(corner), meta, liberty.timing_group(cell, "Q", pin),
                                bench.POINT_SLEW, bench.POINT_LOAD)
        for q_edge in ("rise", "fall"):
            for r in [r for r in rows if r["arc"] == f"{pin}->Q {q_edge}"]:
                for what, col, kind, scale in (("delay", "delay_ps", "time", 1e3), ("energy", "energy_fJ", "power", 1e3)):
                    measured = got[(q_edge, what)].get(r["history"])
                    if measured is None or not liberty.resimulated(float(r[col]) / scale, measured, kind):
                        bad.append((r["arc"], r["history"], col, r[col], measured))
    assert not bad, bad


@pytest.mark.parametrize("name, corner", CASES)
def test_settling_report_agrees_with_the_bench(name, corner):
    """reports/settling.tsv: after each write, the named slowest net still lies more than the
    stated tolerance from its DC level at 0.95 times the stated time, and within it at 1.05
    times, on this bench."""
    from suhold.char import SETTLING
    rows = _report(SETTLING, name, corner)
    assert {r["written"] for r in rows} == {"0", "1"}, rows
    tol = bench.SETTLE_TOL * spice.corner(corner).vdd
    for r in rows:
        t = float(r["settled_us"]) * 1e3
        off = liberty_bench.settling_offsets(dut(name), spice.corner(corner), get_cell(name).meta,
                                             int(r["written"]), r["slowest_net"], [0.95 * t, 1.05 * t])
        assert off[0] is not None and off[1] is not None and off[0] > tol >= off[1], (r, off, tol)


# ---- teeth: su_dynlat_1 at typ --------------------------------------------------------------

NAME, CORNER = "su_dynlat_1", "typ"


# ---- one item just past the gate while the rest pass ----------------------------------------

@functools.cache
def _comparisons(corner):
    """su_dynlat_1's figures at one corner beside the bench's, measured once a session."""
    return tuple(liberty_bench.measure_cell(committed(corner).one("cell", NAME), dut(NAME), spice.corner(corner),
                                            get_cell(NAME).meta, bench.POINT_SLEW, bench.POINT_LOAD,
                                            hold_us(NAME, corner))[0])


def _planted(corner, pick, value):
    """The problems over the three corners with the picked comparison of one corner given the
    table value value(measured); each problem led by its corner."""
    out = []
    for c in spice.CORNERS:
        comps = _comparisons(c)
        hit = [k for k, cmp in enumerate(comps) if pick(cmp)]
        assert len(hit) == 1, [cmp.what for cmp in comps]
        if c == corner:
            comps = list(comps)
            cmp = comps[hit[0]]
            comps[hit[0]] = dataclasses.replace(cmp, table=value(cmp.measured))
            picked = cmp
        out += [f"{c}: {p}" for p in liberty_bench.problems(comps)]
    return out, picked


@pytest.mark.parametrize("corner", list(spice.CORNERS))
@pytest.mark.parametrize("term, change, caught", [
    ("relative", 1 + 1.1 * bench.RESIM_REL, True), ("relative", 1 / (1 + 1.1 * bench.RESIM_REL), True),
    ("relative", 1 + 0.9 * bench.RESIM_REL, False), ("relative", 1 / (1 + 0.9 * bench.RESIM_REL), False),
    ("absolute", 1.2 * bench.RESIM_TIME, True), ("absolute", -1.2 * bench.RESIM_TIME, True),
    ("absolute", 0.8 * bench.RESIM_TIME, False), ("absolute", -0.8 * bench.RESIM_TIME, False)])
def test_resimulation_one_corner_just_past_its_limit(corner, term, change, caught):
    """5 % or 2 ps, the larger (the specification's limit.resimulation), over the three corners:
    D->Q cell_fall (above 40 ps, where 5 % is the larger: the relative term) 1.1 times the
    relative limit above or below the bench's value (5.5 %), or GATE->Q fall_transition (below
    40 ps: the absolute term) 1.2 times the absolute limit off (2.4 ps), fails at that corner
    alone and names the entry; 0.9 and 0.8 times (4.5 %, 1.6 ps) pass everywhere."""
    if term == "relative":
        pick = lambda c: "from D combinational" in c.what and " cell_fall " in c.what and c.gate == "resim"
        value = lambda m: m * change
    else:
        pick = lambda c: "from GATE rising_edge" in c.what and " fall_transition " in c.what and c.gate == "resim"
        value = lambda m: m + change
    bad, picked = _planted(corner, pick, value)
    assert (picked.measured > 0.04) == (term == "relative"), picked
    assert bad == ([f"{corner}: {picked.what}: table {value(picked.measured):.6g}, bench {picked.measured}"]
                   if caught else []), bad


@pytest.mark.parametrize("corner", list(spice.CORNERS))
@pytest.mark.parametrize("term, change, caught", [
    ("relative", 1 - 1.1 * bench.HISTORY_REL, True), ("relative", 1 - 0.9 * bench.HISTORY_REL, False),
    ("relative", 1 + 1.1 * bench.HISTORY_REL, False),
    ("absolute", -1.2 * bench.HISTORY_TIME, True), ("absolute", -0.8 * bench.HISTORY_TIME, False),
    ("absolute", 1.2 * bench.HISTORY_TIME, False)])
def test_history_one_corner_just_past_its_limit(corner, term, change, caught):
    """2 % or 1 ps below one history, the larger (limit.write-history, one-sided: a table above
    a history is not optimistic), over the three corners: D->Q cell_fall against its just-written
    history (above 50 ps: the relative term) 1.1 times the relative limit below (2.2 %), or
    GATE->Q fall_transition against its settled history (below 50 ps: the absolute term) 1.2
    times the absolute limit below (1.2 ps), fails at that corner alone naming the entry and
    history; 0.9 and 0.8 times below (1.8 %, 0.8 ps), or above, pass everywhere."""
    if term == "relative":
        pick = lambda c: "from D combinational" in c.what and " cell_fall " in c.what and c.what.endswith("(just written)")
        value = lambda m: m * change
    else:
        pick = lambda c: "from GATE rising_edge" in c.what and " fall_transition " in c.what and c.what.endswith("(settled)")
        value = lambda m: m + change
    bad, picked = _planted(corner, pick, value)
    assert (picked.measured > 0.05) == (term == "relative"), picked
    assert bad == ([f"{corner}: {picked.what}: table {value(picked.measured):.6g} below the bench's {picked.measured}"]
                   if caught else []), bad


def test_a_table_from_the_favourable_history_is_caught():
    """su_sehlat_1 at slow, D->Q rise at the datasheet point: the bench's settled and
    just-written histories differ by more than the write-history gate, so a table taken from
    the more favourable one fails it against the other, while the committed table passes both."""
    name, corner = "su_sehlat_1", "slow"
    t = liberty.timing_group(committed(corner).one("cell", name), "Q", "D")
    got = liberty_bench.arc(dut(name), spice.corner(corner), get_cell(name).meta, t, bench.POINT_SLEW,
                            bench.POINT_LOAD)[("rise", "delay")]
    assert set(got) == {"settled", "just written"}, got
    worst, best = max(got.values()), min(got.values())
    assert not liberty.not_optimistic(best, worst, "time"), got
    table = liberty.value_at(t.one("cell_rise"), bench.POINT_SLEW, bench.POINT_LOAD)
    assert all(liberty.not_optimistic(table, v, "time") for v in got.values()), (table, got)


# ---- constraints on a settled state: ten times the wait --------------------------------------

REJUDGE_POINTS = ((0, 0), (1, 2), (3, 3))   # (constrained slew, related slew) indices of each table


def _long_wait(name):
    """ns: ten times the cell's wait (limit.settled-constraints)."""
    return bench.REJUDGE_FACTOR * bench.constraint_wait(get_cell(name).meta)


def rejudge(name, corner, timing, edge, value, i, j, tol=None):
    """(right just beyond the table value, right just within it) with ten times the wait: the
    value stands if (True, False). tol: how far either side (the gate's by default)."""
    i1, i2, _ = timing.one(f"{edge}_constraint").table()
    tol = tol if tol is not None else max(bench.REJUDGE_REL * abs(value), bench.REJUDGE_TIME)
    return tuple(liberty_bench.constraint_ends_right(dut(name), spice.corner(corner), get_cell(name).meta, timing,
                                                     edge, value + s * tol, i1[i], i2[j], wait=_long_wait(name))
                 for s in (1, -1))


def _tables(lib, name):
    return [(t, edge) for t in lib.one("cell", name).one("pin", "D").all("timing") for edge in ("rise", "fall")]


def restores(name) -> bool:
    """The cell drives its storage node in hold (it is not among the nodes it leaves floating)."""
    meta = get_cell(name).meta
    return meta["storage_node"] not in meta.get("hold_nodes", [])


@pytest.mark.parametrize("name, corner", [(n, c) for n, c in CASES if restores(n)])
def test_constraints_stand_with_ten_times_the_wait(name, corner):
    """Three points of every setup and hold table of a cell that restores its storage node,
    re-judged with ten times its wait (limit.settled-constraints): the latch ends right 1 % or
    1 ps (the larger) beyond the table value and wrong as much within it. (A dynamic node left
    near its inverter's threshold keeps Q between the rails while it leaks: no wait settles it;
    the specification lists that as unmet.)"""
    bad = []
    for t, edge in _tables(committed(corner), name):
        vals = t.one(f"{edge}_constraint").table()[2]
        for i, j in REJUDGE_POINTS:
            got = rejudge(name, corner, t, edge, float(vals[i, j]), i, j)
            if got != (True, False):
                bad.append((t.get("timing_type"), edge, (i, j), float(vals[i, j]), got))
    assert not bad, bad


def _boundary(name, corner, timing, edge, value, i, j):
    """The boundary at ten times the wait, bisected from +-2 gates around the table value to a
    thousandth of the gate."""
    tol = max(bench.REJUDGE_REL * abs(value), bench.REJUDGE_TIME)
    i1, i2, _ = timing.one(f"{edge}_constraint").table()
    right = lambda x: liberty_bench.constraint_ends_right(dut(name), spice.corner(corner), get_cell(name).meta,
                                                          timing, edge, x, i1[i], i2[j], wait=_long_wait(name))
    lo, hi = value - 2 * tol, value + 2 * tol
    assert right(hi) and not right(lo), (value, tol)
    while hi - lo > tol / 1000:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if right(mid) else (mid, hi)
    return (lo + hi) / 2


REJUDGE_CELL = "su_sehlat_1"
REJUDGE_CORNERS = {"relative": "typ", "absolute": "fast"}


@functools.cache
def _rejudge_case(term):
    """su_sehlat_1: the hold table of D rising at typ (relative term: a point beyond 100 ps, where
    1 % is the larger) or at fast (absolute term: a point within 100 ps), the boundary at ten
    times the wait at that point, and the table."""
    corner = REJUDGE_CORNERS[term]
    t = _timing(committed(corner), "D", "hold_falling", REJUDGE_CELL)
    vals = t.one("rise_constraint").table()[2]
    k = next(k for k, (i, j) in enumerate(REJUDGE_POINTS) if (abs(vals[i, j]) > 0.1) == (term == "relative"))
    i, j = REJUDGE_POINTS[k]
    return t, k, _boundary(REJUDGE_CELL, corner, t, "rise", float(vals[i, j]), i, j)


@pytest.mark.parametrize("term, side, factor, caught", [
    (term, side, f, f > 1) for term in ("relative", "absolute") for side in (1, -1) for f in (1.1, 0.9)])
def test_rejudging_one_table_just_past_its_limit(term, side, factor, caught):
    """One point of a table set 1.1 times the gate (1.1 %, or 1.1 ps) above or below the
    boundary found with ten times the wait fails that point alone while the table's other two
    points (their committed values) stand; 0.9 times stands."""
    t, k, b = _rejudge_case(term)
    corner = REJUDGE_CORNERS[term]
    vals = t.one("rise_constraint").table()[2]
    gate = bench.REJUDGE_REL * abs(b) if term == "relative" else bench.REJUDGE_TIME
    assert (bench.REJUDGE_REL * abs(b) > bench.REJUDGE_TIME) == (term == "relative")
    got = []
    for n, (i, j) in enumerate(REJUDGE_POINTS):
        value = b + side * factor * gate if n == k else float(vals[i, j])
        got.append(rejudge(REJUDGE_CELL, corner, t, "rise", value, i, j) == (True, False))
    assert got == [n != k or not caught for n in range(len(REJUDGE_POINTS))], got


@pytest.mark.parametrize("corner", list(spice.CORNERS))
@pytest.mark.parametrize("pin", ["D rise", "D fall", "GATE rise", "GATE fall"])
@pytest.mark.parametrize("factor, caught", [(1 + 1.1 * bench.RESIM_REL, True), (1 / (1 + 1.1 * bench.RESIM_REL), True),
                                            (1 + 0.9 * bench.RESIM_REL, False), (1 / (1 + 0.9 * bench.RESIM_REL), False)])
def test_pin_capacitance_one_pin_just_past_its_limit(corner, pin, factor, caught):
    """Pin capacitance is relative only (5 %): one pin's one edge at one corner 1.1 times the
    limit (5.5 %) above or below the bench fails naming that pin and corner while the other pins
    and corners pass; 0.9 times (4.5 %) passes."""
    bad, picked = _planted(corner, lambda c: c.what == f"{pin}_capacitance", lambda m: m * factor)
    assert bad == ([f"{corner}: {pin}_capacitance: table {picked.measured * factor:.6g}, bench {picked.measured}"]
                   if caught else []), bad


def _cell(lib, name=NAME):
    return lib.one("cell", name)


def _timing(lib, pin, ttype, name=NAME):
    return next(t for t in _cell(lib, name).one("pin", pin).all("timing") if t.get("timing_type") == ttype)


def _scale_table(group, factor):
    """Every value of a table group times factor, in place."""
    i1, i2, v = group.table()
    rows = (v * factor).reshape(len(i1), -1) if i2 else [v * factor]
    group.attrs = [(k, val) for k, val in group.attrs if k != "values"] + [
        ("values", [", ".join(f"{x:.6g}" for x in r) for r in rows])]


def _set_attr(group, key, value):
    group.attrs = [(k, value if k == key else v) for k, v in group.attrs]


def _swap_tables(group, a, b):
    ga, gb = group.one(a), group.one(b)
    ga.kind, gb.kind = b, a


def _damaged(edit):
    lib = copy.deepcopy(committed(CORNER))
    edit(lib)
    return lib


TABLES = {   # entry type -> (pin, timing_type or 'power:<related>' or 'when:<...>', table)
    "cell_rise": ("Q", "rising_edge", "cell_rise"),
    "cell_fall": ("Q", "combinational", "cell_fall"),
    "rise_transition": ("Q", "rising_edge", "rise_transition"),
    "fall_transition": ("Q", "combinational", "fall_transition"),
    "setup rise": ("D", "setup_falling", "rise_constraint"),
    "setup fall": ("D", "setup_falling", "fall_constraint"),
    "hold rise": ("D", "hold_falling", "rise_constraint"),
    "hold fall": ("D", "hold_falling", "fall_constraint"),
    "min_pulse_width": ("GATE", "min_pulse_width", "rise_constraint"),
}


def _table(lib, entry):
    pin, ttype, table = TABLES[entry]
    return _timing(lib, pin, ttype).one(table)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("entry", list(TABLES) + ["rise_capacitance", "fall_capacitance", "leakage",
                                                  "arc rise_power", "input fall_power"])
def test_an_entry_doubled_or_halved_is_caught(entry, factor):
    def edit(lib):
        c = _cell(lib)
        if entry in TABLES:
            _scale_table(_table(lib, entry), factor)
        elif entry.endswith("capacitance"):
            pin = c.one("pin", "D")
            _set_attr(pin, entry, f"{float(pin.get(entry)) * factor:.6g}")
        elif entry == "leakage":
            g = c.all("leakage_power")[0]
            _set_attr(g, "value", f"{float(g.get('value')) * factor:.6g}")
        elif entry == "arc rise_power":
            _scale_table(liberty.power_group(c, "Q", "GATE").one("rise_power"), factor)
        else:
            _scale_table(c.one("pin", "D").all("internal_power")[0].one("fall_power"), factor)
    bad = problems(_damaged(edit), NAME, CORNER)
    assert bad, f"{entry} x {factor} was not caught"


@pytest.mark.parametrize("pin, where, a, b", [
    ("Q", "rising_edge", "cell_rise", "cell_fall"),
    ("Q", "combinational", "cell_rise", "cell_fall"),
    ("Q", "rising_edge", "rise_transition", "fall_transition"),
    ("D", "setup_falling", "rise_constraint", "fall_constraint"),
    ("D", "hold_falling", "rise_constraint", "fall_constraint"),
    ("Q", "power:GATE", "rise_power", "fall_power"),
])
def test_rise_read_where_fall_belongs_is_caught(pin, where, a, b):
    def edit(lib):
        if where.startswith("power:"):
            _swap_tables(liberty.power_group(_cell(lib), pin, where.split(":")[1]), a, b)
        else:
            _swap_tables(_timing(lib, pin, where), a, b)
    assert problems(_damaged(edit), NAME, CORNER)


@pytest.mark.parametrize("pin, ttype, key, value", [
    ("Q", "rising_edge", "timing_type", "falling_edge"),
    ("D", "setup_falling", "timing_type", "setup_rising"),
    ("D", "hold_falling", "timing_type", "hold_rising"),
    ("Q", "combinational", "timing_sense", "negative_unate"),
])
def test_related_edge_or_timing_sense_swapped_is_caught(pin, ttype, key, value):
    assert problems(_damaged(lambda lib: _set_attr(_timing(lib, pin, ttype), key, value)), NAME, CORNER)


def test_the_swaps_are_visible_at_the_points_checked():
    """Rise read for fall can only show where they differ: at the points the bench picks, the
    committed rise and fall values of each swapped pair differ by more than the gate."""
    lib = committed(CORNER)
    for pin, ttype, a, b in (("Q", "rising_edge", "cell_rise", "cell_fall"),
                             ("D", "setup_falling", "rise_constraint", "fall_constraint"),
                             ("D", "hold_falling", "rise_constraint", "fall_constraint")):
        t = _timing(lib, pin, ttype)
        va, vb = t.one(a).table()[2], t.one(b).table()[2]
        i, j = liberty_bench.most_different(va, vb)
        assert not liberty.resimulated(va[i, j], vb[i, j], "time"), (ttype, a, va[i, j], vb[i, j])
