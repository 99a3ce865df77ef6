"""Characterisation of the latch cells on their Magic-extracted netlists with ngspice: the
figures of the Liberty files (views/lib/suhold_<corner>.lib), from which the Verilog view and
the datasheet are written, and the cost of getting them (reports/char_cost.md). The bench
settings (axes, thresholds, sequence, numerics, search limits) are in bench.py.

How it stays cheap: every table or search is one ngspice session (spice.Session), whose input
sources take their edge times, ramps and levels from control sources that `alter` re-sets
between analyses; transients leave the step to ngspice's error control (bench.TIMING_OPTIONS,
bench.SEARCH_OPTIONS); one transient per (slew, load) gives the four arcs' delays, transitions
and energies, one per slew every input edge's energy and charge; a constraint or pulse-width
search starts from a bracket predicted by the table's points already found. Every choice is
fixed (no limit in seconds) and the extracted netlist comes in one order, so a run is
deterministic; sessions run in parallel, one run folder each."""
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field

import numpy as np

from . import bench, liberty, spice, strike
from .cells import Cell, KitCell, all_cells, get_cell
from .datasheet import REF_DIR
from .kit import BUILD, ROOT, SuholdError, cores, lef_area, replace_file
from .layout import boundary_box, read_cell

WORKERS = cores()
COST = ROOT / "reports" / "char_cost.md"


@dataclass(frozen=True)
class Numerics:
    """How finely a bench is solved: the transients' options (timing runs, searches) and step
    ceiling (s), and the searches' stopping width. FINE solves the same benches for the
    reference that the tests keep (tests/fine_reference.py)."""
    timing_options: str = bench.TIMING_OPTIONS
    search_options: str = bench.SEARCH_OPTIONS
    tmax: float = bench.TMAX
    search_tmax: float = bench.SEARCH_TMAX
    tol_abs: float = bench.SEARCH_TOL_ABS
    tol_rel: float = bench.SEARCH_TOL_REL


CHAR = Numerics()
FINE = Numerics(timing_options="reltol=1e-6 trtol=1", search_options="reltol=1e-6 trtol=1", tmax=0.5e-12,
                search_tmax=0.1e-9, tol_abs=0.00002, tol_rel=0.0002)


# ---- stimulus -----------------------------------------------------------------------------

class Stimulus:
    """Input B sources of time: sums of clipped linear ramps, with no breakpoints (at a PWL
    corner, some step sizes stop ngspice 45 with 'timestep too small'). Their edge times
    (ns), ramps (ns, 0-100 %) and levels (0..1) are numbers or expressions of a few named
    controls, written '{name}': DC sources that a session re-sets by `alter` between analyses.
    Ramps add up, so a pulse narrower than its ramps stays a (lower) pulse. A pin's current is
    that of the 0 V source vin_<pin>."""

    def __init__(self, pins: dict, controls=()):
        self.pins = pins            # {pin: (first level, [(time, ramp, new level), ...])}
        self.controls = tuple(controls)

    def lines(self, vdd) -> str:
        sub = {c: f"v(c_{c})" for c in self.controls}

        def f(x):
            return f"({x.format(**sub)})" if isinstance(x, str) else f"{x:.9g}"
        out = []
        for pin, (level, edges) in self.pins.items():
            expr, old = f(level), level
            for t, r, new in edges:
                expr += f" + ({f(new)} - {f(old)}) * min(max((time * 1e9 - {f(t)} + {f(r)} / 2) / {f(r)}, 0), 1)"
                old = new
            out += [f"b_{pin.lower()} {pin}_src 0 V = {vdd} * ({expr})", f"vin_{pin.lower()} {pin} {pin}_src dc 0"]
        return "\n".join(out + [f"vc_{c} c_{c} 0 dc 1" for c in self.controls])

    def values(self, **controls) -> dict:
        return {f"vc_{c}": controls[c] for c in self.controls}


def ramp(slew):
    """0-100 % ramp (ns) of a 20-80 % slew."""
    return slew / bench.SLEW_FRACTION


def crossing(t, v, level, t0, t1, rising):
    """First time in [t0, t1] that v crosses level in the given sense: the cubic through the
    two points either side where v is monotonic there (the points are accurate but sparse,
    and a line between them misplaces a crossing on a curved edge), else the line."""
    sel = np.nonzero((t[:-1] >= t0) & (t[1:] <= t1) &
                     ((v[:-1] < level) & (v[1:] >= level) if rising else (v[:-1] > level) & (v[1:] <= level)))[0]
    if not len(sel):
        return None
    i = sel[0]
    linear = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    if i == 0 or i + 2 >= len(t):
        return linear
    tt, vv = t[i - 1:i + 3], v[i - 1:i + 3]
    if not np.all(np.diff(vv) > 0 if rising else np.diff(vv) < 0):
        return linear
    cubic = np.polyval(np.polyfit(vv - level, tt, 3), 0.0)
    return cubic if t[i] <= cubic <= t[i + 1] else linear


# ---- the bench ----------------------------------------------------------------------------

@dataclass
class Bench:
    """A cell (its netlist and roles) at a corner; counts the ngspice processes it starts."""
    dut: spice.Dut
    corner: spice.Corner
    data: str
    enable: str
    output: str
    storage: str       # storage node: must end on its side in constraint and pulse-width trials
    wait: float        # ns from a trial's last edge to its verdict (bench.constraint_wait)
    tag: str           # first part of the run folders
    numerics: Numerics = CHAR
    processes: int = 0
    runs: int = 0

    def run_dir(self, name):
        return spice.runs_dir(self.tag, self.corner.name, f"{self.dut.cell.name}_{name}")

    def session(self, name, stimulus: Stimulus, options) -> spice.Session:
        body = (f"vvdd VDD 0 dc {self.corner.vdd}\nvvss VSS 0 dc 0\n{stimulus.lines(self.corner.vdd)}\n"
                f"cl {self.output} 0 {bench.CON_LOAD}p\n{self.dut.instance()}\n")
        self.processes += 1
        return spice.Session(spice.deck(self.corner, self.dut, body, options=options),
                             self.run_dir(name))

    def transient(self, s: spice.Session, tstop_ns, probes, values, tmax=None):
        self.runs += 1
        return s.transient(tstop_ns * 1e-9, tmax or self.numerics.tmax, probes, values)

    def trial(self, s: spice.Session, tstop_ns, values, want) -> bool:
        """A constraint or pulse-width trial, judged the cell's wait after its last edge (tstop_ns)
        by settled()."""
        w = self.transient(s, tstop_ns + self.wait, [f"v({self.output})", f"v(xdut.{self.storage})"], values,
                           self.numerics.search_tmax)
        return self.settled(w, want)

    def settled(self, w, want) -> bool:
        """At the end, Q within the rail margin of want and the storage node on the side of VDD/2
        that holds want (its side relative to Q's as at the start, a settled DC state): a node
        written only just across may take microseconds to reach its rail, but does not turn back."""
        vdd, m = self.corner.vdd, bench.RAIL_MARGIN * self.corner.vdd
        q, s = w[f"v({self.output})"], w[f"v(xdut.{self.storage})"]
        same = (q[0] > vdd / 2) == (s[0] > vdd / 2)
        return abs(q[-1] - want * vdd) < m and (s[-1] > vdd / 2) == (bool(want) == same)


# ---- timing, energy and pin charge: one transient per (slew, load) -------------------------

@dataclass(frozen=True)
class Event:
    pin: str           # "D" or "G" (the names of bench's sequences)
    edge: str          # "rise" or "fall"
    before: tuple      # (D, G, Q) before the event
    q_edge: str        # "rise", "fall" or "" (Q does not switch)
    first: bool        # the first event of its kind (repeats only lead to the next one)

    @property
    def arc(self):
        return (self.pin, self.q_edge) if self.q_edge else None

    @property
    def passive(self):
        """(pin, edge, (D, G, Q)) of an input edge that leaves Q alone."""
        return None if self.q_edge else (self.pin, self.edge, self.before)


def sequence_events(sequence, start=0) -> list:
    """A sequence of (pin, new level) as events of a latch (transparent while G = 1), from
    D = Q = start."""
    d, g, q = start, 1, start
    out, seen = [], set()
    for pin, level in sequence:
        before = (d, g, q)
        if pin == "D":
            d = level
        else:
            g = level
        new_q = d if g else q
        key = (pin, level, before)
        out.append(Event(pin, "rise" if level else "fall", before,
                         "" if new_q == q else ("rise" if new_q else "fall"), key not in seen))
        seen.add(key)
        q = new_q
    return out


def inverted(sequence) -> tuple:
    """The sequence with its D levels inverted (run from start level 1)."""
    return tuple((pin, 1 - level if pin == "D" else level) for pin, level in sequence)


def timing_stimulus(b: Bench, sequence, start=0) -> Stimulus:
    """A sequence's inputs from D = start, an event every {per} ns from half a period, each
    over {ramp} ns."""
    names = {"D": b.data, "G": b.enable}
    pins = {b.data: (start, []), b.enable: (1, [])}
    for k, (pin, level) in enumerate(sequence):
        pins[names[pin]][1].append((f"{k + 0.5:g} * {{per}}", "{ramp}", level))
    return Stimulus(pins, ("per", "ramp"))


def period(slew, load):
    """ns between events: both input ramps, the slowest output, the settling of the internal nodes."""
    return 2 * ramp(slew) + bench.SETTLE + bench.LOAD_TIME * load


def timing_run(b: Bench, s: spice.Session, stim: Stimulus, sequence, start, slew, load, histories) -> dict:
    """The events of one run from D = Q = start: {'arcs': {(pin, q edge, history): (delay ns,
    transition ns, energy pJ)} of the events `histories` names ({event index: history}),
    'passive': {(pin, edge, state): energy pJ} of the first event of each kind that leaves Q
    alone, 'charge': {(pin, edge): [pC, ...]} of the first event of each kind. Energy: what VDD delivers from the event's ramp start to the next one's, less the
    static power over that window (read at its end), less load x VDD^2 when Q rises (the load's
    switching energy, which a tool adds itself)."""
    vdd, p = b.corner.vdd, period(slew, load)
    names = {"D": b.data, "G": b.enable}
    values = dict(stim.values(per=p, ramp=ramp(slew)), cl=load * 1e-12)
    probes = [f"v({b.output})", "i(vvdd)", f"i(vin_{b.data.lower()})", f"i(vin_{b.enable.lower()})"]
    w = b.transient(s, len(sequence) * p, probes, values)
    t, q, ivdd = w["time"] * 1e9, w[probes[0]], w["i(vvdd)"]
    out = {"arcs": {}, "passive": {}, "charge": {}}
    r = ramp(slew)
    for k, e in enumerate(sequence_events(sequence, start)):
        history = histories.get(k)
        if not e.first and history is None:
            continue
        tk = (k + 0.5) * p
        lo, hi = tk - r / 2, tk + p - r / 2
        sel = (t >= lo) & (t <= hi)
        ts = t[sel] * 1e-9
        static = -vdd * ivdd[sel][-1]
        energy = (-vdd * np.trapezoid(ivdd[sel], ts) - static * (ts[-1] - ts[0])) * 1e12
        if e.first:
            # the source delivers the pin's charge: its current is negative while the pin rises
            i_in = w[f"i(vin_{names[e.pin].lower()})"][sel]
            out["charge"].setdefault((e.pin, e.edge), []).append(abs(np.trapezoid(i_in, ts)) * 1e12)
        if e.arc and history is not None:
            c = [crossing(t, q, f * vdd, lo, hi, e.q_edge == "rise") for f in (0.5, bench.OUT_LO, bench.OUT_HI)]
            if None in c:
                raise SuholdError(f"{b.dut.cell.name}: Q did not switch on {e.pin} {e.edge} (event {k}) "
                                  f"in {s.dir}")
            if e.q_edge == "rise":
                energy -= load * vdd ** 2
            out["arcs"][e.arc + (history,)] = (c[0] - tk, abs(c[2] - c[1]), energy)
        elif e.passive and e.first:
            out["passive"][e.passive] = energy
    return out


def sequence_runs(b: Bench, name, sequence, slew, loads, start=0, histories=()) -> list:
    """timing_run() of one sequence from one start level at one slew over loads, in one session."""
    stim = timing_stimulus(b, sequence, start)
    with b.session(name, stim, b.numerics.timing_options) as s:
        return [timing_run(b, s, stim, sequence, start, slew, load, dict(histories)) for load in loads]


def input_runs(b: Bench, name, slew) -> dict:
    """bench.INPUT_SEQUENCE from both start levels at the datasheet load: {'passive': {(pin,
    edge, state): pJ, the larger of the two runs}, 'charge': {(pin, edge): [pC, ...] of both}}."""
    runs = [sequence_runs(b, f"{name}_from{start}", seq, slew, [bench.POINT_LOAD], start)[0]
            for start, seq in ((0, bench.INPUT_SEQUENCE), (1, inverted(bench.INPUT_SEQUENCE)))]
    passive, charge = {}, {}
    for r in runs:
        for key, e in r["passive"].items():
            passive[key] = max(e, passive.get(key, e))
        for key, qs in r["charge"].items():
            charge.setdefault(key, []).extend(qs)
    return {"passive": passive, "charge": charge}


def arc_runs(b: Bench, name, slew, loads) -> list:
    """The arcs of bench.ARC_SEQUENCES, one session each, per load: [{(pin, q edge, history):
    (delay, transition, energy)}, ...]."""
    per_load = [{} for _ in loads]
    for k, (start, seq, histories) in enumerate(bench.ARC_SEQUENCES):
        for got, run in zip(per_load, sequence_runs(b, f"{name}_{k}", seq, slew, loads, start, histories)):
            got.update(run["arcs"])
    return per_load


def timing_row(b: Bench, i) -> dict:
    """The runs of one input slew: {'arcs': [one per load], 'inputs': input_runs()}."""
    slew = bench.SLEWS[i]
    return {"arcs": arc_runs(b, f"arcs_{i}", slew, bench.LOADS), "inputs": input_runs(b, f"inputs_{i}", slew)}


def arc_edge(arc) -> str:
    """The input edge of an arc (pin, Q edge): D is positive unate, the enable opens the latch."""
    pin, q_edge = arc
    return q_edge if pin == "D" else "rise"


# ---- searches: setup, hold, minimum pulse width --------------------------------------------

def search(passes, guess, width, numerics: Numerics, what):
    """The smallest x that passes (passes(x) iff x >= the boundary), within the numerics'
    stopping width: a bracket of +-width around guess, moved and widened by doubling until
    it holds, then halved. Returns the bracket's passing side."""
    lo, hi, step = guess - width, guess + width, width
    if passes(hi):
        while passes(lo):
            hi, lo, step = lo, lo - 2 * step, 2 * step
            if lo < -bench.SEARCH_LIMIT:
                raise SuholdError(f"{what}: everything passes above {-bench.SEARCH_LIMIT} ns")
    else:
        lo, hi = hi, hi + 2 * step
        while not passes(hi):
            lo, hi, step = hi, hi + 4 * step, 2 * step
            if hi > bench.SEARCH_LIMIT:
                raise SuholdError(f"{what}: nothing passes below {bench.SEARCH_LIMIT} ns")
    while hi - lo > max(numerics.tol_abs, numerics.tol_rel * abs(hi)):
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def table_order(n1, n2) -> list:
    """The first row, then the first column, then the rest row by row: every point after the
    first row and column has the three neighbours a plane needs."""
    return ([(0, j) for j in range(n2)] + [(i, 0) for i in range(1, n1)]
            + [(i, j) for i in range(1, n1) for j in range(1, n2)])


def bracket(table: dict, i, j, axis1, axis2):
    """(guess, half-width) of the value at (i, j) from the points of the table already found:
    the plane through (i-1, j), (i, j-1), (i-1, j-1), else the line through two points of the
    row or column, each +-max(SEARCH_WIDTH_ABS, SEARCH_WIDTH_REL x guess); else the one
    neighbour, +-half the ramp between the two slews as well; else 0 +-SEARCH_FIRST_WIDTH."""
    def line(p1, p2, x1, x2, x):
        return table[p1] + (table[p1] - table[p2]) * (x - x1) / (x1 - x2)
    guess, spread = None, 0.0
    if (i - 1, j) in table and (i, j - 1) in table and (i - 1, j - 1) in table:
        guess = table[(i - 1, j)] + table[(i, j - 1)] - table[(i - 1, j - 1)]
    elif (i, j - 1) in table and (i, j - 2) in table:
        guess = line((i, j - 1), (i, j - 2), axis2[j - 1], axis2[j - 2], axis2[j])
    elif (i - 1, j) in table and (i - 2, j) in table:
        guess = line((i - 1, j), (i - 2, j), axis1[i - 1], axis1[i - 2], axis1[i])
    elif (i, j - 1) in table:
        guess, spread = table[(i, j - 1)], ramp(axis2[j] - axis2[j - 1]) / 2
    elif (i - 1, j) in table:
        guess, spread = table[(i - 1, j)], ramp(axis1[i] - axis1[i - 1]) / 2
    if guess is None:
        return 0.0, bench.SEARCH_FIRST_WIDTH
    return guess, max(bench.SEARCH_WIDTH_ABS, bench.SEARCH_WIDTH_REL * abs(guess), spread)


def constraint_stimulus(b: Bench, new) -> Stimulus:
    """GATE falls at {tg} over {rg}; D goes from !new to new at {tg} + {u} over {rd}."""
    return Stimulus({b.data: (1 - new, [("{tg} + {u}", "{rd}", new)]), b.enable: (1, [("{tg}", "{rg}", 0)])},
                    ("tg", "u", "rd", "rg"))


def constraint_trial(b: Bench, s, kind, new, x, d_slew, g_slew) -> bool:
    """GATE falls at tg; D goes from !new to new at tg + u, u = -x for setup and x for hold.
    Passes if the latch ends right (setup: new, hold: the old value) and settled."""
    u = -x if kind == "setup" else x
    rd, rg = ramp(d_slew), ramp(g_slew)
    tg = bench.LEAD + max(rg / 2, rd / 2 - u)
    values = dict(constraint_stimulus(b, new).values(tg=tg, u=u, rd=rd, rg=rg), cl=bench.CON_LOAD * 1e-12)
    return b.trial(s, tg + max(u, 0) + rd / 2 + rg / 2, values, new if kind == "setup" else 1 - new)


def constraint_table(b: Bench, kind, new, slews=bench.CON_SLEWS) -> np.ndarray:
    """Setup or hold (ns) of D going to `new` against GATE falling, over (D slew, GATE slew)."""
    found = {}
    with b.session(f"{kind}{new}", constraint_stimulus(b, new), b.numerics.search_options) as s:
        for i, j in table_order(len(slews), len(slews)):
            guess, width = bracket(found, i, j, slews, slews)
            found[(i, j)] = search(
                lambda x: constraint_trial(b, s, kind, new, x, slews[i], slews[j]), guess, width,
                b.numerics, f"{b.dut.cell.name} {kind} D={new} at {b.corner.name}, slews "
                            f"{slews[i]}/{slews[j]} ns")
    return np.array([[found[(i, j)] for j in range(len(slews))] for i in range(len(slews))])


def pulse_stimulus(b: Bench) -> Stimulus:
    """D goes from {d0} to {d1} at {td} over {rd}; GATE closes at {tc}, opens at {to} and
    closes {w} later, each over {rg}."""
    return Stimulus({b.data: ("{d0}", [("{td}", "{rd}", "{d1}")]),
                     b.enable: (1, [("{tc}", "{rg}", 0), ("{to}", "{rg}", 1), ("{to} + {w}", "{rg}", 0)])},
                    ("d0", "d1", "td", "rd", "tc", "to", "w", "rg"))


def pulse_trial(b: Bench, s, new, width, g_slew) -> bool:
    """The latch holds !new; D goes to new; GATE opens for `width` (50 % to 50 %) and closes.
    Passes if the pulse reaches the rail (width at least its ramp) and the latch ends holding
    new, settled."""
    rg, rd = ramp(g_slew), ramp(bench.POINT_SLEW)
    if width < rg:
        return False
    t_close = bench.LEAD + rg / 2
    t_data = t_close + rg / 2 + bench.LEAD + rd / 2
    t_open = t_data + rd / 2 + bench.LEAD + rg / 2
    values = dict(pulse_stimulus(b).values(d0=1 - new, d1=new, td=t_data, rd=rd, tc=t_close, to=t_open,
                                           w=width, rg=rg), cl=bench.CON_LOAD * 1e-12)
    return b.trial(s, t_open + width + rg / 2, values, new)


def pulse_widths(b: Bench, slews=bench.CON_SLEWS) -> np.ndarray:
    """Minimum GATE high pulse (ns) per GATE slew: the wider of what writing a 1 and a 0 need."""
    found = {new: {} for new in (1, 0)}
    with b.session("pulse", pulse_stimulus(b), b.numerics.search_options) as s:
        for i, slew in enumerate(slews):
            for new in (1, 0):
                guess, width = bracket(found[new], i, 0, slews, [0])
                found[new][(i, 0)] = search(lambda x: pulse_trial(b, s, new, x, slew), guess, width,
                                            b.numerics, f"{b.dut.cell.name} pulse width D={new} at "
                                                        f"{b.corner.name}, slew {slew} ns")
    return np.array([max(found[1][(i, 0)], found[0][(i, 0)]) for i in range(len(slews))])


# ---- leakage and settling -----------------------------------------------------------------

def leakage_transparent(b: Bench, state) -> float:
    """pW of a transparent state (D, 1, Q = D) at its DC operating point."""
    d, g, qv = state
    vdd = b.corner.vdd
    body = (f"vvdd VDD 0 dc {vdd}\nvvss VSS 0 dc 0\nvd {b.data} 0 dc {d * vdd:.6g}\n"
            f"vg {b.enable} 0 dc {g * vdd:.6g}\ncl {b.output} 0 {bench.POINT_LOAD}p\n{b.dut.instance()}\n")
    b.processes += 1
    b.runs += 1
    r = spice.op(b.corner, b.dut, body, ["i(vvdd)", f"v({b.output})"], b.run_dir(f"leak_{d}{g}{qv}"))
    if abs(r[f"v({b.output})"] - qv * vdd) > 0.1 * vdd:
        raise SuholdError(f"{b.dut.cell.name}: state D={d} GATE={g} Q={qv} does not hold at {b.corner.name}")
    return -vdd * r["i(vvdd)"] * 1e12


def hold_stimulus(b: Bench) -> Stimulus:
    """From the transparent state D = Q = {q}: the enable closes at LEAK_EDGE, D goes to {d}
    at twice that, each over the datasheet slew's ramp."""
    e, r = bench.LEAK_EDGE * 1e9, ramp(bench.POINT_SLEW)
    return Stimulus({b.data: ("{q}", [(2 * e, r, "{d}")]), b.enable: (1, [(e, r, 0)])}, ("q", "d"))


def hold_power(b: Bench) -> dict:
    """{hold state (D, 0, Q): (s, pW)}: VDD's power at every point of a transient from the
    written state through LEAK_HOLD of hold, from LEAK_FROM of hold. Raises if Q does not
    hold at LEAK_FROM."""
    stim, vdd, out = hold_stimulus(b), b.corner.vdd, {}
    t_last = 2 * bench.LEAK_EDGE + ramp(bench.POINT_SLEW) * 1e-9
    with b.session("leak_hold", stim, b.numerics.search_options) as s:
        for state in [s_ for s_ in bench.LEAK_STATES if s_[1] == 0]:
            d, _, qv = state
            w = b.transient(s, (t_last + bench.LEAK_HOLD) * 1e9, ["i(vvdd)", f"v({b.output})"],
                            stim.values(q=qv, d=d), bench.LEAK_TMAX)
            t = w["time"] - t_last
            if abs(w[f"v({b.output})"][np.searchsorted(t, bench.LEAK_FROM)] - qv * vdd) > 0.1 * vdd:
                raise SuholdError(f"{b.dut.cell.name}: hold state D={d} Q={qv} does not hold at {b.corner.name}")
            sel = t >= bench.LEAK_FROM
            out[state] = (t[sel], -vdd * w["i(vvdd)"][sel] * 1e12)
    return out


def leakage_states(b: Bench, hold: dict, retention_s=math.inf) -> dict:
    """{(D, GATE, Q): pW}: the transparent states at their DC point; each hold state the worst
    of hold_power() up to LEAK_HOLD or the retention time, whichever is shorter."""
    out = {}
    for state in bench.LEAK_STATES:
        if state[1] == 1:
            out[state] = leakage_transparent(b, state)
        else:
            t, p = hold[state]
            out[state] = float(np.max(p[t <= min(bench.LEAK_HOLD, retention_s)]))
    return out


def settling(b: Bench) -> dict:
    """{written value: (net, s)}: after D writes the value (from the DC point of the other
    transparent state), the internal net that comes last within SETTLE_TOL x VDD of its DC
    level in the written state, and when (inf: not within SETTLE_TSTOP)."""
    nets = list(b.dut.cell.subckt.internal_nets)
    stim = Stimulus({b.data: ("{d0}", [(1.0, ramp(bench.POINT_SLEW), "{d1}")]), b.enable: (1, [])}, ("d0", "d1"))
    probes = [f"v(xdut.{n})" for n in nets]
    with b.session("settling", stim, b.numerics.search_options) as s:
        runs = {v: b.transient(s, bench.SETTLE_TSTOP * 1e9, probes, stim.values(d0=1 - v, d1=v), bench.LEAK_TMAX)
                for v in (0, 1)}
    out = {}
    for v, w in runs.items():
        dc = runs[1 - v]       # that run starts from the DC point of the state this one writes
        last = {}
        for n, pr in zip(nets, probes):
            off = np.nonzero(np.abs(w[pr] - dc[pr][0]) > bench.SETTLE_TOL * b.corner.vdd)[0]
            last[n] = math.inf if len(off) and off[-1] == len(w["time"]) - 1 else (
                w["time"][off[-1] + 1] - 1e-9 if len(off) else 0.0)
        net = max(nets, key=lambda n: last[n])
        out[v] = (net, last[net])
    return out


# ---- whole cells -------------------------------------------------------------------------

def gds_area(cell: Cell) -> float:
    """um2 of the prBoundary (189/4) of the cell's drawn GDS (built by spice.dut)."""
    ly, top = read_cell(BUILD / "cells" / f"{cell.name}.gds", cell.name)
    box = boundary_box(ly, top)
    if box.empty():
        raise SuholdError(f"{cell.name}: no prBoundary (189/4) in its GDS")
    return box.width() * ly.dbu * box.height() * ly.dbu


def make_bench(cell: Cell, dut_, corner, tag, numerics=CHAR) -> Bench:
    meta = cell.meta
    if meta.get("kind") != "latch":
        raise SuholdError(f"{cell.name}: char knows latch cells only (its kind in spec.toml: {meta.get('kind')!r})")
    return Bench(dut_, corner, meta["data"], meta["enable"], meta["output"], meta["storage_node"],
                 bench.constraint_wait(meta), tag, numerics)


@dataclass
class Cost:
    processes: int = 0
    runs: int = 0
    seconds: float = 0.0
    cores: int = field(default_factory=cores)


def _progress(cell, corner, what, k, n):
    print(f"char {cell} {corner}: {what} ({k} of {n})", flush=True)


def retention(b: Bench, held) -> float:
    """strike.retention (s) of the bench's cell, counted in its cost."""
    b.processes += 1
    b.runs += 1
    return strike.retention(b.dut, b.corner, held)


def worst_arcs(arc_rows, passive_rows) -> dict:
    """{(pin, Q edge): (delays, transitions, energies)} over (slew, load), from arc_runs() and
    input_runs()' passive energies per slew: each the worst over the write histories, the
    energy less the input pin's own energy of the arc's edge (the kit's split: a tool adds the
    pin's internal_power to the arc's)."""
    out = {}
    for a in sorted({k[:2] for k in arc_rows[0][0]}):
        fig = np.array([[[max(at[a + (h,)][m] for h in bench.HISTORIES) for m in range(3)] for at in row]
                        for row in arc_rows])
        own = np.array([liberty.pin_energy(p, a[0], arc_edge(a)) for p in passive_rows])
        out[a] = (fig[..., 0], fig[..., 1], fig[..., 2] - own[:, None])
    return out


def characterise(cell: Cell, corner, pool, tag="char") -> dict:
    """The figures of one cell at one corner, on its extracted netlist; the jobs (each timing
    row, each constraint table, the pulse widths, the leakage states, the settling of its
    internal nodes and, for a cell that leaves nodes floating in hold, its retention) run in
    the pool."""
    start = time.monotonic()
    b = make_bench(cell, spice.dut(cell, "pex"), corner, tag)
    jobs = {pool.submit(timing_row, b, i): (("timing", i), f"timing at slew {s} ns") for i, s in enumerate(bench.SLEWS)}
    jobs.update({pool.submit(constraint_table, b, kind, new): ((kind, new), f"{kind} table D={new}")
                 for kind in ("setup", "hold") for new in (1, 0)})
    jobs[pool.submit(pulse_widths, b)] = (("pulse", None), "minimum pulse width")
    jobs[pool.submit(hold_power, b)] = (("hold", None), "hold leakage")
    jobs[pool.submit(settling, b)] = (("settling", None), "settling after a write")
    if cell.meta.get("hold_nodes"):
        jobs.update({pool.submit(retention, b, held): (("retention", held), f"retention holding {held}")
                     for held in (0, 1)})
    got = {}
    for k, f in enumerate(as_completed(jobs), start=1):
        key, label = jobs[f]
        got[key] = f.result()
        _progress(cell.name, corner.name, label, k, len(jobs))
    rows = [got[("timing", i)] for i in range(len(bench.SLEWS))]
    arcs = worst_arcs([row["arcs"] for row in rows], [row["inputs"]["passive"] for row in rows])
    passive = {key: np.array([row["inputs"]["passive"][key] for row in rows]) for key in rows[0]["inputs"]["passive"]}
    i, j = bench.SLEWS.index(bench.POINT_SLEW), bench.LOADS.index(bench.POINT_LOAD)
    names = {"D": b.data, "G": b.enable}
    caps = {(names[p], 1 if edge == "rise" else 0): float(np.mean(qs)) / corner.vdd
            for (p, edge), qs in rows[i]["inputs"]["charge"].items()}
    kept, held_for = None, math.inf
    if cell.meta.get("hold_nodes"):
        times = [got[("retention", h)] for h in (0, 1)]
        kept, held_for = strike.retention_text(cell, corner, b.dut, times), min(times)
    return {"name": cell.name, "meta": cell.meta, "area": gds_area(cell),
            "leakage": leakage_states(b, got[("hold", None)], held_for),
            "leakage_hold": min(bench.LEAK_HOLD, held_for), "retention": kept, "settling": got[("settling", None)],
            "arcs": arcs, "histories": rows[i]["arcs"][j], "passive": passive, "caps": caps,
            "pulse": got[("pulse", None)],
            "constraints": {(kind, new): got[(kind, new)] for kind in ("setup", "hold") for new in (1, 0)},
            "cost": Cost(b.processes, b.runs, time.monotonic() - start)}


def reference(cell: Cell, corner, pool, tag="char") -> dict:
    """The kit's reference cell of `cell` on the same bench at the datasheet point only, from
    the kit's CDL netlist (not extracted)."""
    name = cell.meta["reference"]
    b = make_bench(KitCell(name), spice.dut(KitCell(name), "cdl"), corner, tag)
    keys = [(kind, new) for kind in ("setup", "hold") for new in (1, 0)]
    point = (bench.POINT_SLEW,)
    arcs = pool.submit(arc_runs, b, "arcs_point", bench.POINT_SLEW, [bench.POINT_LOAD])
    inputs = pool.submit(input_runs, b, "inputs_point", bench.POINT_SLEW)
    cons = [pool.submit(constraint_table, b, kind, new, point) for kind, new in keys]
    pulse = pool.submit(pulse_widths, b, point)
    hold = pool.submit(hold_power, b)
    inputs = inputs.result()
    split = {f"{p}_{q}": tuple(float(m[0, 0]) for m in v)
             for (p, q), v in worst_arcs([arcs.result()], [inputs["passive"]]).items()}
    return {"name": name, "corner": corner.name, "area": lef_area(name),
            "arcs": {a: (d, tr) for a, (d, tr, _) in split.items()},
            "energy": {a: e for a, (_, _, e) in split.items()},
            "caps": {f"{b.data if p == 'D' else b.enable}{1 if e == 'rise' else 0}": float(np.mean(qs)) / corner.vdd
                     for (p, e), qs in inputs["charge"].items()},
            "constraints": {f"{k}{n}": float(f.result()[0, 0]) for (k, n), f in zip(keys, cons)},
            "pulse": float(pulse.result()[0]),
            "leakage": float(np.mean(list(leakage_states(b, hold.result()).values())))}


def run_char(corner_name, cell_names=None, lib_dir=liberty.LIB_DIR, tag="char", with_reference=True) -> tuple:
    """Characterises the cells at one corner and writes the Liberty file into lib_dir; with
    with_reference also the kit reference figures (for the datasheet). Returns (the Liberty
    path, the characterise() results)."""
    corner = spice.corner(corner_name)
    cells = [get_cell(n) for n in cell_names] if cell_names else all_cells()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        data = [characterise(c, corner, pool, tag) for c in cells]
        if with_reference:
            for c in {c.meta["reference"]: c for c in cells}.values():    # each reference once
                ref = reference(c, corner, pool, tag)
                replace_file(REF_DIR / f"ref_{ref['name']}_{corner.name}.json", json.dumps(ref, indent=1))
    out = liberty.lib_path(corner.name, lib_dir)
    replace_file(out, liberty.library_text(corner, data))
    return out, data


# ---- write histories and settling ----------------------------------------------------------

HISTORY = ROOT / "reports" / "write_history.tsv"
HISTORY_HEADER = "cell\tcorner\tarc\thistory\tdelay_ps\ttransition_ps\tenergy_fJ\n"
SETTLING = ROOT / "reports" / "settling.tsv"
SETTLING_HEADER = "cell\tcorner\twritten\tslowest_net\tsettled_us\n"


def corner_rows(old, corner_name, new) -> list:
    """A report's rows (cell, corner, ...) with one corner's replaced by new, in cell and corner
    order."""
    order = {n: i for i, n in enumerate(spice.CORNERS)}
    return sorted([r for r in old if r[1] != corner_name] + list(new), key=lambda r: (r[0], order[r[1]]))


def replace_corner_rows(path, header, corner_name, rows):
    """Replaces one corner's rows of a TSV report (corner_rows())."""
    old = [line.split("\t") for line in path.read_text().splitlines()[1:]] if path.exists() else []
    keep = corner_rows(old, corner_name, [[str(x) for x in r] for r in rows])
    replace_file(path, header + "".join("\t".join(r) + "\n" for r in keep))


def history_rows(d, corner_name) -> list:
    """The datasheet point's arcs of one characterise() result, per write history (energies
    as they were simulated, before the input pin's share is taken out)."""
    names = {"D": d["meta"]["data"], "G": d["meta"]["enable"]}
    return [[d["name"], corner_name, f"{names[p]}->{d['meta']['output']} {q}", h,
             f"{delay * 1e3:.2f}", f"{tr * 1e3:.2f}", f"{e * 1e3:.3f}"]
            for (p, q, h), (delay, tr, e) in sorted(d["histories"].items())]


def settling_rows(d, corner_name) -> list:
    return [[d["name"], corner_name, v, net, ">" + f"{bench.SETTLE_TSTOP * 1e6:g}" if math.isinf(s) else f"{s * 1e6:.3g}"]
            for v, (net, s) in sorted(d["settling"].items())]


def read_tsv(path) -> list:
    """A TSV report's rows as dicts."""
    lines = path.read_text().splitlines()
    head = lines[0].split("\t")
    return [dict(zip(head, line.split("\t"))) for line in lines[1:]]


# ---- cost report --------------------------------------------------------------------------

COST_HEADER = ("# Characterisation cost\n\n"
               "What `python -m suhold char` spent per cell and corner: ngspice processes (at most "
               f"{bench.MAX_PROCESSES}), analyses run in them, and the wall time on the cores it had. Written by "
               "char; the times are those of the run that wrote this file.\n\n"
               "| cell | corner | ngspice processes | analyses | wall time (s) | cores |\n|---|---|---|---|---|---|\n")


def read_cost() -> dict:
    """{(cell, corner): Cost} from reports/char_cost.md."""
    out = {}
    if COST.exists():
        for line in COST.read_text().splitlines():
            cells = [c.strip() for c in line.strip("|").split("|")]
            if len(cells) == 6 and cells[2].isdigit():
                out[(cells[0], cells[1])] = Cost(int(cells[2]), int(cells[3]), float(cells[4]), int(cells[5]))
    return out


def write_cost(corner_name, costs: dict):
    """Replaces this corner's rows of reports/char_cost.md (corner_rows())."""
    rows = corner_rows([(cell, corner, c) for (cell, corner), c in read_cost().items()], corner_name,
                       [(cell, corner_name, c) for cell, c in costs.items()])
    replace_file(COST, COST_HEADER + "".join(f"| {cell} | {corner} | {c.processes} | {c.runs} | {c.seconds:.0f} | "
                                             f"{c.cores} |\n" for cell, corner, c in rows))


def char_command(args) -> int:
    from . import verilog
    from .datasheet import DATASHEET, write_datasheet
    from .unmet import UNMET, write_unmet
    corner = spice.corner(args.corner)
    names = args.cells or None
    for n in names or []:
        get_cell(n)
    out, data = run_char(corner.name, names)
    print(f"wrote {out.relative_to(ROOT)}")
    for d in data:
        if d["retention"]:
            replace_file(strike.retention_path(d["name"], corner.name), d["retention"])
            print(f"wrote {strike.retention_path(d['name'], corner.name).relative_to(ROOT)}")
    write_cost(corner.name, {d["name"]: d["cost"] for d in data})
    print(f"wrote {COST.relative_to(ROOT)}")
    replace_corner_rows(HISTORY, HISTORY_HEADER, corner.name, [r for d in data for r in history_rows(d, corner.name)])
    replace_corner_rows(SETTLING, SETTLING_HEADER, corner.name, [r for d in data for r in settling_rows(d, corner.name)])
    print(f"wrote {HISTORY.relative_to(ROOT)} and {SETTLING.relative_to(ROOT)}")
    if all(liberty.lib_path(c).exists() for c in spice.CORNERS):
        replace_file(verilog.VERILOG, verilog.verilog_text())
        print(f"wrote {verilog.VERILOG.relative_to(ROOT)}")
    else:
        print(f"{verilog.VERILOG.relative_to(ROOT)} not written: it needs the Liberty files of every corner "
              f"({', '.join(spice.CORNERS)})")
    if liberty.lib_path("typ").exists():
        write_unmet()
        print(f"wrote {UNMET.relative_to(ROOT)}")
    write_datasheet()
    print(f"wrote {DATASHEET.relative_to(ROOT)}")
    return 0
