"""The tests' own characterisation bench: ngspice decks written here with .meas, apart from
suhold.char, so that every Liberty entry type is checked by a second bench. It shares with
suhold only the extracted netlist (spice.dut), the cell's roles (cell.toml), the kit's models,
the Liberty reader and the re-simulation gate. Its numerics differ from char's on purpose:
reltol 1e-6 with ngspice's default trtol (char: 1e-5 and 1), a 20 ps ceiling (0.5 ns in the
constraint and pulse trials, 20 ns in hold; char: 50 ps, 1 ns, 50 ns), crossings and integrals
by .meas (char: numpy), its own histories, event spacing and windows.

What each entry is checked against, at one index point of its table (the one where its rise
and fall tables differ most, so that rise read for fall shows):
- cell_rise/fall, rise/fall_transition and the arc energies: the arc the timing group describes
  (related pin, timing_type's edge, timing_sense), from .meas trig/targ, after this bench's own
  write histories (HISTORY_RUNS: settled since the DC point, and just written by a D edge one
  period of this bench before; not char's sequences): the table within the re-simulation gate
  of the worst of them, and not below any by more than the write-history gate;
- setup/hold rise/fall constraints: the latch ends right with the data edge the margin
  (5 % or 2 ps) earlier than the table says, and wrong with it the margin later (hold: the
  other way round), judged the datasheet's wait after the last edge (the tests re-judge with
  ten times it);
- min_pulse_width: a high pulse the margin wider than the table reaches the rail and writes
  both values, one the margin narrower fails to (the peak is read by .meas);
- pin capacitance and input energies: runs through bench.INPUT_SEQUENCE (every input edge in
  every state) from either start level, charges and energies by .meas integ; an arc's energy
  less the input pin's own (the largest energy of that edge where Q does not switch), as the
  kit splits them;
- leakage: .op in each transparent `when` state; in each hold state the power VDD delivers at
  1, 10 and 100 us of hold (within the hold the Liberty states), by transient from the written
  state: the table within the gate of the largest."""
import hashlib
import os
import re
from dataclasses import dataclass

import numpy as np

from strike_deck import deck_head, run_deck
from suhold import bench, liberty, spice

TMAX = 20e-12
OPTIONS = "reltol=1e-6"
_RESULTS = {}         # deck text -> measured values (a deck is simulated once per session)


def ramp(slew):
    return slew / 0.6


def source(name, node, level, edges, vdd):
    """A B source (and the 0 V source v<name> that measures its current) from a first level
    and [(50 % time ns, ramp ns, new level)]: ramps add up, so that a pulse narrower than its
    ramps is a triangle."""
    expr = f"{level * vdd:.6g}"
    for (t, r, new), old in zip(edges, [level] + [e[2] for e in edges]):
        expr += f" + {(new - old) * vdd:.6g}*min(max((time-{t - r / 2:.6g}e-9)/{r:.6g}e-9,0),1)"
    return f"b{name} {node}_src 0 V={expr}\nv{name} {node} {node}_src 0"


def deck(dut, corner, sources, control, load_pf=0.01, extra=""):
    out = dut.cell.meta["output"]
    return f"""{deck_head(f"tests/liberty_bench.py: {dut.cell.name} at {corner.name}", dut, corner, OPTIONS)}
vvdd VDD 0 {corner.vdd}
vvss VSS 0 0
{sources}
cload {out} 0 {load_pf:.6g}p
{extra}
{dut.instance("x1")}
.control
set num_threads=1
{control}
.endc
.end
"""


def run(text) -> dict:
    """The deck's printed values {name: float}; a deck already run gives its old values."""
    if text not in _RESULTS:
        name = f"{hashlib.sha1(text.encode()).hexdigest()[:16]}_{os.getpid()}"     # one folder per worker
        _RESULTS[text] = run_deck(text, spice.runs_dir("test_liberty_bench", name))
    return _RESULTS[text]


# ---- sequence runs: delays, transitions, input charges, energies --------------------------

def latch_events(sequence, start=0):
    """[(pin, edge, (D, G, Q) before, Q edge or '')] of a sequence from D = Q = start, enable open."""
    state, out = (start, 1, start), []
    for pin, new in sequence:
        dv, gv, qv = state
        dv, gv = (new, gv) if pin == "D" else (dv, new)
        q_new = dv if gv else qv
        out.append((pin, "rise" if new else "fall", state, "" if q_new == qv else ("rise" if q_new else "fall")))
        state = (dv, gv, q_new)
    return out


def sequence_run(dut, corner, roles, sequence, slew, load, start=0):
    """One run through a sequence of (pin, new level) from D = Q = start (the DC point of that
    transparent state), an event a period; per event k: {k: {'charge': pC the pin draws,
    'energy': pJ, 'delay', 'transition': ns or None}}. Energy: VDD's over the event's window,
    less the static power at its end over the window, less load x VDD^2 when Q rises. Delay
    and transition of the Q edge the latch makes."""
    vdd, h = corner.vdd, corner.vdd / 2
    d, g, q = roles["data"], roles["enable"], roles["output"]
    names = {"D": d, "G": g}
    r = ramp(slew)
    p = 2 * r + 5 + 25 * load
    edges = {"D": [], "G": []}
    for k, (pin, new) in enumerate(sequence):
        edges[pin].append(((k + 1) * p, r, new))
    sources = source("d", d, start, edges["D"], vdd) + "\n" + source("g", g, 1, edges["G"], vdd)
    meas = []
    events = latch_events(sequence, start)
    for k, (pin, edge, _, q_edge) in enumerate(events):
        t0, t1 = (k + 1) * p - r / 2 - 0.05, (k + 2) * p - r / 2 - 0.05
        src = "vd" if pin == "D" else "vg"
        meas += [f"meas tran c{k} integ i({src}) from={t0}n to={t1}n",
                 f"meas tran e{k} integ i(vvdd) from={t0}n to={t1}n",
                 f"meas tran s{k} find i(vvdd) at={t1}n"]
        if q_edge:
            lo, hi = (0.2, 0.8) if q_edge == "rise" else (0.8, 0.2)
            meas += [f"meas tran d{k} trig v({names[pin]}) val={h} {edge}=1 td={t0}n "
                     f"targ v({q}) val={h} {q_edge}=1 td={t0}n",
                     f"meas tran t{k} trig v({q}) val={lo * vdd} {q_edge}=1 td={t0}n "
                     f"targ v({q}) val={hi * vdd} {q_edge}=1 td={t0}n"]
    t_end = (len(sequence) + 1) * p
    got = run(deck(dut, corner, sources, f"tran {TMAX} {t_end + 0.1}n 0 {TMAX}\n" + "\n".join(meas), load))
    out = {}
    for k, (_, _, _, q_edge) in enumerate(events):
        t0, t1 = (k + 1) * p - r / 2 - 0.05, (k + 2) * p - r / 2 - 0.05
        ev = {"charge": None, "energy": None, "delay": None, "transition": None}
        if all(f"{x}{k}" in got for x in "ces"):
            energy = -vdd * got[f"e{k}"] + vdd * got[f"s{k}"] * (t1 - t0) * 1e-9
            ev.update(charge=abs(got[f"c{k}"]) * 1e12,
                      energy=(energy - (load * 1e-12 * vdd ** 2 if q_edge == "rise" else 0)) * 1e12)
        if q_edge and f"d{k}" in got and f"t{k}" in got:
            ev.update(delay=got[f"d{k}"] * 1e9, transition=got[f"t{k}"] * 1e9)
        out[k] = ev
    return events, out


# This bench's write histories (char takes its own): each arc once from the DC point of the
# state before it ('settled'), and once with the stored value written by a D edge while
# transparent one period of this bench before the arc's edge (D arcs) or before the enable
# closes (enable arcs) ('just written'). {related pin: [(start level, sequence, history)]}.
HISTORY_RUNS = {
    "D": [(0, (("D", 1),), "settled"), (1, (("D", 0),), "settled"),
          (1, (("D", 0), ("D", 1), ("D", 0)), "just written")],
    "G": [(0, (("G", 0), ("D", 1), ("G", 1)), "settled"), (1, (("G", 0), ("D", 0), ("G", 1)), "settled"),
          (1, (("D", 0), ("G", 0), ("D", 1), ("G", 1), ("G", 0), ("D", 0), ("G", 1)), "just written")],
}


def arc(dut, corner, roles, timing, slew, load):
    """{(output edge, 'delay' | 'transition' | 'energy'): {history: ns or pJ}} of the arc a
    timing group describes, from this bench's history runs: the edges of the related pin that
    its timing_type (rising_edge, falling_edge, or combinational with its timing_sense) names
    and that make the latch's Q take that output edge (missing where there is none). Energy:
    as simulated, the input pin's own share included."""
    pin = "D" if timing.get("related_pin") == roles["data"] else "G"
    ttype, sense = timing.get("timing_type"), timing.get("timing_sense")
    out = {(q_edge, what): {} for q_edge in ("rise", "fall") for what in ("delay", "transition", "energy")}
    for start, seq, history in HISTORY_RUNS[pin]:
        events, got = sequence_run(dut, corner, roles, seq, slew, load, start)
        for q_edge in ("rise", "fall"):
            if ttype == "combinational":
                rel = q_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[q_edge]
            else:
                rel = {"rising_edge": "rise", "falling_edge": "fall"}.get(ttype)
            for k, e in enumerate(events):
                if e[0] == pin and e[1] == rel and e[3] == q_edge:
                    for what in ("delay", "transition", "energy"):
                        if got[k][what] is not None:
                            out[(q_edge, what)][history] = got[k][what]
    return out


# ---- constraints and pulse width -----------------------------------------------------------

TRIAL_TMAX = 0.5e-9   # s: constraint and pulse trials end in a long quiet wait


def _verdict(got, corner, want, storage):
    """At the end, Q within 10 % of want's rail and the storage node past VDD/2 on the side that
    holds want (the datasheet's settled state), the side told by where the node and Q start."""
    vdd = corner.vdd
    if any(k not in got for k in ("q_end", "s_end", "q_start", "s_start")):
        return None
    same = (got["q_start"] > vdd / 2) == (got["s_start"] > vdd / 2)
    return abs(got["q_end"] - want * vdd) < 0.1 * vdd and (got["s_end"] > vdd / 2) == (bool(want) == same)


def _end_meas(q, storage, t_end, extra=""):
    s = f"v(x1.{storage.lower()})"
    return (f"tran {TRIAL_TMAX} {t_end + 0.1}n 0 {TRIAL_TMAX}\nmeas tran q_end FIND v({q}) AT={t_end}n\n"
            f"meas tran s_end FIND {s} AT={t_end}n\nmeas tran q_start FIND v({q}) AT=0.01n\n"
            f"meas tran s_start FIND {s} AT=0.01n{extra}")


def constraint_ends_right(dut, corner, roles, timing, edge, value, d_slew, g_slew, wait=None):
    """A trial of a setup/hold group: the data pin goes to the constraint's edge (`edge`:
    'rise' new 1, 'fall' new 0) `value` ns before (setup) or after (hold) the enable's edge
    of the timing_type; True if the latch ends as the constraint wants (setup: the new value,
    hold: the old one) `wait` ns after the last edge (by default the cell's wait the datasheet
    states), None if the run gave no verdict."""
    vdd = corner.vdd
    d, g, q = roles["data"], roles["enable"], roles["output"]
    kind, rel = timing.get("timing_type").split("_")
    new = 1 if edge == "rise" else 0
    rd, rg = ramp(d_slew), ramp(g_slew)
    u = -value if kind == "setup" else value
    if rel == "falling":
        tg = 0.5 + max(rg / 2, rd / 2 - u)
        g_edges = [(tg, rg, 0)]
    else:   # the enable opens at tg, after closing first
        tg = 0.5 + rg + 0.5 + max(rg / 2, rd / 2 - u)
        g_edges = [(0.5 + rg / 2, rg, 0), (tg, rg, 1)]
    sources = source("g", g, 1, g_edges, vdd) + "\n" + source("d", d, 1 - new, [(tg + u, rd, new)], vdd)
    t_end = tg + max(u, 0) + rd / 2 + rg / 2 + (bench.constraint_wait(roles) if wait is None else wait)
    got = run(deck(dut, corner, sources, _end_meas(q, roles["storage_node"], t_end)))
    return _verdict(got, corner, new if kind == "setup" else 1 - new, roles["storage_node"])


def pulse_writes(dut, corner, roles, width, g_slew, new, point_slew):
    """The latch holds !new, the data pin goes to new, the enable opens for `width` ns (50 %
    to 50 %) and closes: True if the pulse reaches the rail (its peak within 0.1 % of VDD, the
    datasheet's full swing) and the latch ends holding new, the datasheet's wait later."""
    vdd = corner.vdd
    d, g, q = roles["data"], roles["enable"], roles["output"]
    rg, rd = ramp(g_slew), ramp(point_slew)
    t_close = 0.5 + rg / 2
    t_data = t_close + rg / 2 + 0.5 + rd / 2
    t_open = t_data + rd / 2 + 0.5 + rg / 2
    sources = (source("g", g, 1, [(t_close, rg, 0), (t_open, rg, 1), (t_open + width, rg, 0)], vdd) + "\n"
               + source("d", d, 1 - new, [(t_data, rd, new)], vdd))
    t_end = t_open + width + rg / 2 + bench.constraint_wait(roles)
    peak = f"\nmeas tran g_peak MAX v({g}) FROM={t_open - rg}n TO={t_open + width + rg}n"
    got = run(deck(dut, corner, sources, _end_meas(q, roles["storage_node"], t_end, peak)))
    if "g_peak" not in got:
        return None
    return got["g_peak"] >= 0.999 * vdd and _verdict(got, corner, new, roles["storage_node"])


def input_events(dut, corner, roles, slew, load):
    """Runs through bench.INPUT_SEQUENCE from D = Q = 0 and, D inverted, from 1: {(pin, edge,
    (D, G, Q) before): [(charge pC, energy pJ, Q edge or ''), ...]} for the first event of each
    kind in each run."""
    out = {}
    for start in (0, 1):
        seq = [(pin, 1 - v if pin == "D" and start else v) for pin, v in bench.INPUT_SEQUENCE]
        events, got = sequence_run(dut, corner, roles, seq, slew, load, start)
        seen = set()
        for k, (pin, edge, state, q_edge) in enumerate(events):
            if (pin, edge, state) not in seen:
                seen.add((pin, edge, state))
                ev = got[k]
                out.setdefault((pin, edge, state), []).append(
                    None if ev["charge"] is None else (ev["charge"], ev["energy"], q_edge))
    return out


# ---- leakage ---------------------------------------------------------------------------------

HOLD_TMAX = 20e-9     # s


def leakage(dut, corner, roles, state):
    """pW of a transparent state (D, 1, Q = D) at its DC point."""
    vdd = corner.vdd
    d, g, q = roles["data"], roles["enable"], roles["output"]
    dv, gv, qv = state
    sources = f"vd {d} 0 {dv * vdd}\nvg {g} 0 {gv * vdd}"
    got = run(deck(dut, corner, sources, "op\nlet ivdd = i(vvdd)\nprint ivdd\nlet vq = v(" + q + ")\nprint vq"))
    assert abs(got["vq"] - qv * vdd) < 0.1 * vdd, f"{dut.cell.name}: state {state} does not hold"
    return -vdd * got["ivdd"] * 1e12


def hold_leakage(dut, corner, roles, state, times_us) -> list:
    """pW that VDD delivers in a hold state (D, 0, Q) at each time (us) after the enable closed:
    written Q while open (from the DC point), the enable closes at 1 ns, D takes the state's
    level at 1.5 ns, each edge at the datasheet slew (the floating node's start, and so its
    drift, depends on the closing edge)."""
    vdd = corner.vdd
    d, g = roles["data"], roles["enable"]
    dv, _, qv = state
    r = ramp(bench.POINT_SLEW)
    sources = source("g", g, 1, [(1.0, r, 0)], vdd) + "\n" + source("d", d, qv, [(1.5, r, dv)], vdd)
    t_end = max(times_us) * 1e3 + 1.0
    control = f"tran {HOLD_TMAX:g} {t_end + 10}n 0 {HOLD_TMAX:g}\n" + "\n".join(
        f"meas tran i{k} FIND i(vvdd) AT={1.0 + t * 1e3}n" for k, t in enumerate(times_us))
    got = run(deck(dut, corner, sources, control))
    return [-vdd * got[f"i{k}"] * 1e12 if f"i{k}" in got else None for k in range(len(times_us))]


# ---- retention -------------------------------------------------------------------------------

def retention_levels(dut, corner, roles, held, times_us) -> list:
    """Q (V) at each time (us) after the hold edge: written `held` while open, the enable
    closes at 1 ns, the data pin goes to the other value at 1.5 ns, nothing else happens."""
    vdd = corner.vdd
    d, g, q = roles["data"], roles["enable"], roles["output"]
    sources = source("g", g, 1, [(1.0, 0.05, 0)], vdd) + "\n" + source("d", d, held, [(1.5, 0.05, 1 - held)], vdd)
    t_end = max(times_us) * 1e3 + 1.0
    tmax = min(200.0, 0.01 * min(times_us) * 1e3)          # ns: 1 % of the earliest time asked
    control = f"tran {tmax:g}n {t_end + 10}n 0 {tmax:g}n\n" + "\n".join(
        f"meas tran q{k} FIND v({q}) AT={1.0 + t * 1e3}n" for k, t in enumerate(times_us))
    got = run(deck(dut, corner, sources, control))
    return [got.get(f"q{k}") for k in range(len(times_us))]


# ---- settling after a write ------------------------------------------------------------------

def settling_offsets(dut, corner, roles, written, net, times_ns) -> list:
    """How far (V) an internal net lies from its DC level in the transparent state that holds
    `written`, at each time (ns) after D writes it there from the other transparent state's DC
    point (D's edge at the datasheet slew at 1 ns)."""
    vdd = corner.vdd
    d, g = roles["data"], roles["enable"]
    node = f"v(x1.{net.lower()})"
    dc = run(deck(dut, corner, f"vd {d} 0 {written * vdd}\nvg {g} 0 {vdd}", f"op\nlet lv = {node}\nprint lv"))["lv"]
    sources = source("d", d, 1 - written, [(1.0, ramp(bench.POINT_SLEW), written)], vdd) + "\n" + \
        source("g", g, 1, [], vdd)
    tmax = 0.02 * min(times_ns)
    control = f"tran {tmax:g}n {1.0 + max(times_ns) + 1}n 0 {tmax:g}n\n" + "\n".join(
        f"meas tran v{k} FIND {node} AT={1.0 + x}n" for k, x in enumerate(times_ns))
    got = run(deck(dut, corner, sources, control))
    return [abs(got[f"v{k}"] - dc) if f"v{k}" in got else None for k in range(len(times_ns))]


# ---- the comparison ------------------------------------------------------------------------

def most_different(a, b):
    """The index of the point where two tables of the same axes differ most, relatively."""
    a, b = np.asarray(a), np.asarray(b)
    rel = np.abs(a - b) / np.maximum(np.maximum(np.abs(a), np.abs(b)), 1e-6)
    return np.unravel_index(int(np.argmax(rel)), rel.shape)


def _margin(value):
    return max(0.05 * abs(value), 0.002)


@dataclass
class Comparison:
    """One Liberty figure beside this bench's (None: the bench could not measure it). gate
    'resim': within the re-simulation gate of the bench's worst history; 'history': not below
    the figure of one history by more than the write-history gate."""
    what: str
    table: float
    measured: float
    kind: str       # 'time', 'power', 'cap' or 'leakage': liberty.within's kinds
    gate: str = "resim"

    def problem(self):
        if self.measured is None:
            return f"{self.what}: table {self.table:.6g}, bench {self.measured}"
        if self.gate == "history":
            if not liberty.not_optimistic(self.table, self.measured, self.kind):
                return f"{self.what}: table {self.table:.6g} below the bench's {self.measured}"
        elif not liberty.resimulated(self.table, self.measured, self.kind):
            return f"{self.what}: table {self.table:.6g}, bench {self.measured}"
        return None


def problems(comparisons: list) -> list:
    return [p for p in (c.problem() for c in comparisons) if p]


def check_cell(lib_cell, dut, corner, roles, point_slew, point_load, hold_us) -> list:
    """Every entry type of one cell's Liberty group against this bench: the problems found,
    one line each (empty: all agree)."""
    comparisons, bad = measure_cell(lib_cell, dut, corner, roles, point_slew, point_load, hold_us)
    return bad + problems(comparisons)


HOLD_TIMES_US = (1.0, 10.0, 100.0)


def _condition(when):
    return dict((c.lstrip("!"), 0 if c.startswith("!") else 1) for c in when.split("&"))


def _holds(when, levels) -> bool:
    """A `when` expression (names, !, &, |, parentheses) at the pins' levels; no `when` holds
    everywhere."""
    if when is None:
        return True
    expr = re.sub(r"\w+", lambda m: str(bool(levels[m.group(0)])), when)
    return eval(expr.replace("!", " not ").replace("&", " and ").replace("|", " or "))


def measure_cell(lib_cell, dut, corner, roles, point_slew, point_load, hold_us) -> tuple:
    """The bench's figures beside the Liberty's ([Comparison]), and the problems of the
    constraint and pulse-width checks, which are verdicts of runs just past each table value.
    hold_us: the hold the Liberty's hold-state leakage holds for."""
    bad, comparisons = [], []
    q, d, g = roles["output"], roles["data"], roles["enable"]
    names = {"D": d, "G": g}

    def compare(what, table, measured, kind, gate="resim"):
        comparisons.append(Comparison(what, float(table), measured, kind, gate))

    def compare_histories(what, table, by_history, kind):
        """The table against the worst history (resim) and against each (history gate)."""
        compare(what, table, max(by_history.values()) if by_history else None, kind)
        for h, v in sorted(by_history.items()):
            compare(f"{what} ({h})", table, v, kind, "history")

    # input charges and energies at the datasheet point: every input edge in every state
    ev = input_events(dut, corner, roles, point_slew, point_load)

    def own_energy(p, edge):
        """The pin's own energy of an edge: the largest over the states that leave Q alone."""
        got = [e for k, runs in ev.items() if k[0] == p and k[1] == edge for r in runs if r and not r[2]
               for e in [r[1]]]
        return max(got) if got else None
    # arcs
    for t in lib_cell.one("pin", q).all("timing"):
        name = f"{q} from {t.get('related_pin')} {t.get('timing_type')} {t.get('timing_sense')}"
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            i1, i2, va = t.one(a).table()
            _, _, vb = t.one(b).table()
            i, j = most_different(va, vb)
            got = arc(dut, corner, roles, t, i1[i], i2[j])
            for kind, vals in ((a, va), (b, vb)):
                edge = "rise" if "rise" in kind else "fall"
                what = "delay" if kind.startswith("cell") else "transition"
                compare_histories(f"{name} {kind} at ({i1[i]:g}, {i2[j]:g})", vals[i, j], got[(edge, what)], "time")
    # setup and hold
    for t in lib_cell.one("pin", d).all("timing"):
        name = f"{d} {t.get('timing_type')} from {t.get('related_pin')}"
        i1, i2, vr = t.one("rise_constraint").table()
        _, _, vf = t.one("fall_constraint").table()
        i, j = most_different(vr, vf)
        for edge, vals in (("rise", vr), ("fall", vf)):
            v = float(vals[i, j])
            runs = {s: constraint_ends_right(dut, corner, roles, t, edge, v + s * _margin(v), i1[i], i2[j])
                    for s in (1, -1)}
            if runs != {1: True, -1: False}:
                bad.append(f"{name} {edge}_constraint at ({i1[i]:g}, {i2[j]:g}): table {v:.6g}, the latch ends "
                           f"{'right' if runs[1] else 'wrong'} {_margin(v) * 1e3:.3g} ps beyond it and "
                           f"{'right' if runs[-1] else 'wrong'} as much within it")
    # minimum pulse width of the enable
    for t in lib_cell.one("pin", g).all("timing"):
        i1, _, vals = t.one("rise_constraint").table()
        i = int(np.argmax(np.abs(np.diff(np.concatenate([[0], vals])))))   # any point would do
        w = float(vals[i])
        wide = [pulse_writes(dut, corner, roles, w + _margin(w), i1[i], new, point_slew) for new in (1, 0)]
        narrow = [pulse_writes(dut, corner, roles, w - _margin(w), i1[i], new, point_slew) for new in (1, 0)]
        if not (all(wide) and not all(narrow)):
            bad.append(f"{g} {t.get('timing_type')} at {i1[i]:g}: table {w:.6g}, writes both {all(wide)} "
                       f"{_margin(w) * 1e3:.3g} ps wider, both {all(narrow)} as much narrower")
    for p in ("D", "G"):
        pin = lib_cell.one("pin", names[p])
        for edge in ("rise", "fall"):
            charges = [r[0] for k, runs in ev.items() if k[0] == p and k[1] == edge for r in runs if r]
            compare(f"{names[p]} {edge}_capacitance", float(pin.get(f"{edge}_capacitance")),
                    float(np.mean(charges)) / corner.vdd if charges else None, "cap")
        for grp in pin.all("internal_power"):
            when = grp.get("when")
            other = 1 if p == "D" else 0           # the other input's place in a state (D, G, Q)
            for edge in ("rise", "fall"):
                # the edges the bench made in the states the `when` names and that left Q alone;
                # where it names only states in which the edge switches Q, the pin's own share
                passive = [r[1] for k, runs in ev.items() if k[0] == p and k[1] == edge
                           and _holds(when, {names["G" if p == "D" else "D"]: k[2][other], q: k[2][2]})
                           for r in runs if r and not r[2]]
                got = max(passive) if passive else own_energy(p, edge)
                compare(f"{names[p]} internal_power when {when} {edge}_power",
                        liberty.value_at(grp.one(f"{edge}_power"), point_slew), got, "power")
    # arc energies, from the runs of the arc its timing group describes, less the input pin's own
    for grp in lib_cell.one("pin", q).all("internal_power"):
        t = liberty.timing_group(lib_cell, q, grp.get("related_pin"))
        pin = "D" if grp.get("related_pin") == d else "G"
        got = arc(dut, corner, roles, t, point_slew, point_load)
        for edge in ("rise", "fall"):
            own = own_energy(pin, edge if pin == "D" else "rise")
            split = {h: e - own for h, e in got[(edge, "energy")].items()} if own is not None else {}
            compare_histories(f"{q} internal_power from {grp.get('related_pin')} {edge}_power",
                              liberty.value_at(grp.one(f"{edge}_power"), point_slew, point_load), split, "power")
    # leakage: transparent states at their DC point, hold states the worst over the stated hold
    times = sorted({t for t in HOLD_TIMES_US if t <= hold_us} | {hold_us})
    for grp in lib_cell.all("leakage_power"):
        cond = _condition(grp.get("when"))
        state = (cond[d], cond[g], cond[q])
        if state[1]:
            got = leakage(dut, corner, roles, state)
        else:
            levels = hold_leakage(dut, corner, roles, state, times)
            got = None if None in levels else max(levels)
        compare(f"leakage when {grp.get('when')}", float(grp.get("value")), got, "leakage")
    return comparisons, bad
