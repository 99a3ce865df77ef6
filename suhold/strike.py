"""Radiation-strike benches on a latch in hold, on its extracted netlist (spice.dut 'pex').

Strike bench (strike and qcrit): the latch is written transparently with D = held value, the
enable goes to its hold level at T_HOLD and D stays, and a double-exponential current pulse
with time constants tr, tf and charge Q starts at T_STRIKE on one node:
    Iinj EXP(0 {Q/(tf-tr)} {T_STRIKE} {tr} {T_STRIKE} {tf})
in series with a 0 V source whose current is integrated and must equal Q within 1 %.
The pulse always drives the node toward the opposite rail: a node found above VDD/2 just
before the strike (in an unstruck run) has charge removed, one below has charge injected.
'held' is the value the latch stores, i.e. Q. Q is read OBSERVE after the pulse start: it
flipped if it ended on the wrong side of VDD/2. A bench where Q did not follow D while
transparent, or did not keep it until the strike, raises SuholdError: the cell failed.
(With this bench the kit's sg13g2_dlhq_1 gives 8.60 / 12.41 fC at typ, as in KIT-NOTES.)

qcrit: for every internal net and both held values, a log-scale bisection of a fixed number
of steps between QLO and QHI; the reported figure is the smallest charge seen to flip
('>QHI' if QHI does not, '<QLO' if QLO does). Runs go in parallel on at most 2 processes,
each ngspice run in its own folder under build/runs/strike/. The kit's sg13g2_dlhq_1 (its CDL,
no parasitics) is struck the same way on its storage net qint, as the reference; its rows go
into the same tsv with node 'sg13g2_dlhq_1:qint'.

Retention: qcrit_command also writes reports/retention_<cell>_<corner>.txt. The latch holds
each value, unstruck, with D moved to the opposite value at T_DFLIP (worst-case leakage
through the off stack, and the charge sharing of the data devices included), for a fixed
RETENTION_TSTOP; the retention time is from the enable's hold edge until Q crosses VDD/2
(the storage node crosses the output inverter's switching point); the worse held value is
the figure. A node that settles on its own side (leakage balance) retains past RETENTION_TSTOP.
"""
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .cells import Cell, KitCell
from .kit import ROOT, SuholdError, replace_file

T_HOLD = 1.0e-9       # enable edge into hold
T_DFLIP = 1.5e-9      # retention bench: D moves to the opposite value
T_STRIKE = 2.5e-9     # pulse start
OBSERVE = 3.0e-9      # Q is judged this long after the pulse start
EDGE = 50e-12         # input ramps
QLO, QHI = 0.1e-15, 1000e-15
QCRIT_STEPS = 12      # log bisection over 4 decades: last bracket is 0.2 % wide
WORKERS = 2
RETENTION_TSTOP = 1e-3
RETENTION_TMAX = 50e-9    # the crossing moves by 0.5 % against a 10 ns tmax
REFERENCE = "sg13g2_dlhq_1"
REFERENCE_NODE = "qint"   # the kit latch's storage net: qint -> qint_b -> Q, so Q = qint

_SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def parse_quantity(text: str, what: str) -> float:
    """'20f', '5p', '2e-14': a positive number with an optional SPICE scale suffix."""
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[-+]?\d+)?)\s*([fpnua]?)\s*", str(text).lower())
    if not m or float(m.group(1)) <= 0:
        raise SuholdError(f"malformed {what} '{text}': a positive number such as 20f expected")
    return float(m.group(1)) * _SUFFIX[m.group(2)]


@dataclass(frozen=True)
class Pulse:
    q: float     # C
    tr: float    # s
    tf: float    # s


@dataclass
class Strike:
    node: str
    held: int
    v_before: float   # node voltage just before the strike (unstruck run)
    pull_up: bool
    q_measured: float
    q_end: float      # Q at the end of the window
    flipped: bool


def _bench(dut_: spice.Dut, c: spice.Corner, held: int, d_flip: bool, node: str = None,
           pulse: Pulse = None, up: bool = True) -> str:
    meta = dut_.cell.meta
    en, d = meta["enable"], meta["data"]
    hold_level = meta["hold"][en]
    v = lambda bit: c.vdd if bit else 0.0
    lines = [
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Ven {en} 0 PWL(0 {v(1 - hold_level)} {T_HOLD:g} {v(1 - hold_level)} "
        f"{T_HOLD + EDGE:g} {v(hold_level)})",
        f"Vd {d} 0 PWL(0 {v(held)} {T_DFLIP:g} {v(held)} {T_DFLIP + EDGE:g} {v(1 - held if d_flip else held)})",
        dut_.instance(),
    ]
    if pulse:
        amp = pulse.q / (pulse.tf - pulse.tr)
        exp = f"EXP(0 {amp:.6g} {T_STRIKE:g} {pulse.tr:g} {T_STRIKE:g} {pulse.tf:g})"
        # Vmeas carries the pulse current in its + to - direction either way
        if up:
            lines += ["Vmeas 0 ninj 0", f"Iinj ninj xdut.{node} {exp}"]
        else:
            lines += [f"Iinj xdut.{node} ninj {exp}", "Vmeas ninj 0 0"]
    return "\n".join(lines)


def _at(w: dict, probe: str, t: float) -> float:
    return float(np.interp(t, w["time"], w[probe]))


def _check_written(w: dict, c: spice.Corner, held: int, q: str, run_dir: Path):
    """The cell failed unless Q held the written value before the enable edge and up to the strike."""
    for t, when in ((T_HOLD, "while transparent"), (T_STRIKE, "in hold before the strike")):
        vq = _at(w, q, t)
        if (vq > c.vdd / 2) != bool(held):
            raise SuholdError(f"Q = {vq:.3f} V {when} after writing {held}: the latch does not "
                              f"store D (see {run_dir})")


def _tmax(tr: float) -> float:
    return min(tr / 5, 1e-12)


def strike_once(dut_: spice.Dut, c: spice.Corner, node: str, held: int, pulse: Pulse,
                run_base: Path, v_before: float = None) -> Strike:
    """One strike of `pulse` on `node` with `held` stored. v_before, if known, saves the
    unstruck run that finds the node's level and checks the cell."""
    q = "v(" + dut_.cell.meta["output"].lower() + ")"
    vn = f"v(xdut.{node.lower()})"
    tstop = T_STRIKE + OBSERVE
    if v_before is None:
        run_dir = run_base / "ref"
        w = spice.transient(c, dut_, _bench(dut_, c, held, False), tstop, _tmax(pulse.tr), [q, vn], run_dir)
        _check_written(w, c, held, q, run_dir)
        v_before = _at(w, vn, T_STRIKE)
    up = v_before < c.vdd / 2
    run_dir = run_base / f"q{pulse.q * 1e15:.6g}f"
    w = spice.transient(c, dut_, _bench(dut_, c, held, False, node, pulse, up), tstop, _tmax(pulse.tr),
                        [q, "i(vmeas)"], run_dir)
    _check_written(w, c, held, q, run_dir)
    q_meas = float(np.trapezoid(w["i(vmeas)"], w["time"]))
    if abs(q_meas - pulse.q) > 0.01 * pulse.q:
        raise SuholdError(f"injected charge {q_meas * 1e15:.4g} fC differs from {pulse.q * 1e15:.4g} fC "
                          f"by more than 1 % (see {run_dir})")
    q_end = float(w[q][-1])
    return Strike(node, held, v_before, up, q_meas, q_end, (q_end > c.vdd / 2) != bool(held))


def _check_node(cell: Cell, node: str):
    nodes = cell.subckt.internal_nets
    if node not in nodes:
        raise SuholdError(f"unknown node '{node}' of {cell.name} (nodes: {', '.join(nodes)})")


def _run_base(cell: Cell, c: spice.Corner, node: str, held: int, pulse: Pulse, tag: str) -> Path:
    shape = f"tr{pulse.tr * 1e12:g}p_tf{pulse.tf * 1e12:g}p"
    return spice.runs_dir("strike", cell.name, c.name, shape, node, f"held{held}", tag)


def qcrit_node(dut_: spice.Dut, c: spice.Corner, node: str, held: int, tr: float, tf: float) -> str:
    """Critical charge in fC as text: fixed log bisection between QLO and QHI."""
    base = _run_base(dut_.cell, c, node, held, Pulse(QHI, tr, tf), "qcrit")
    first = strike_once(dut_, c, node, held, Pulse(QHI, tr, tf), base)
    if not first.flipped:
        return f">{QHI * 1e15:g}"
    flips = lambda qq: strike_once(dut_, c, node, held, Pulse(qq, tr, tf), base, first.v_before).flipped
    if flips(QLO):
        return f"<{QLO * 1e15:g}"
    lo, hi = math.log(QLO), math.log(QHI)
    for _ in range(QCRIT_STEPS):
        mid = (lo + hi) / 2
        if flips(math.exp(mid)):
            hi = mid
        else:
            lo = mid
    return f"{math.exp(hi) * 1e15:.4g}"


def retention(dut_: spice.Dut, c: spice.Corner, held: int) -> float:
    """Seconds from the hold edge until Q crosses VDD/2 with D opposite; inf if not within
    RETENTION_TSTOP."""
    q = "v(" + dut_.cell.meta["output"].lower() + ")"
    run_dir = spice.runs_dir("retention", dut_.cell.name, c.name, f"held{held}")
    w = spice.transient(c, dut_, _bench(dut_, c, held, True), RETENTION_TSTOP, RETENTION_TMAX,
                        [q], run_dir)
    _check_written(w, c, held, q, run_dir)
    t, vq = w["time"], w[q]
    wrong = np.nonzero(((vq > c.vdd / 2) != bool(held)) & (t > T_DFLIP))[0]
    if not len(wrong):
        return math.inf
    i = wrong[0]
    # linear interpolation of the VDD/2 crossing between the last right and first wrong point
    t_cross = np.interp(c.vdd / 2, sorted([vq[i - 1], vq[i]]),
                        [t[i - 1], t[i]] if vq[i - 1] < vq[i] else [t[i], t[i - 1]])
    return float(t_cross) - (T_HOLD + EDGE / 2)


def _pulse_args(args) -> tuple:
    tr, tf = parse_quantity(args.tr, "tr"), parse_quantity(args.tf, "tf")
    if tf <= tr:
        raise SuholdError(f"tf ({args.tf}) must exceed tr ({args.tr})")
    return tr, tf


def strike_command(args) -> int:
    """python -m suhold strike CELL --node N [--q 20f --tr 5p --tf 50p --corner C --data 0|1]"""
    from .cells import get_cell
    cell = get_cell(args.cell)
    c = spice.corner(args.corner)
    _check_node(cell, args.node)
    pulse = Pulse(parse_quantity(args.q, "charge"), *_pulse_args(args))
    dut_ = spice.dut(cell, "pex")
    print(f"{cell.name} at {c.name} ({dut_.view}): strike on {args.node}, state {args.state}, "
          f"Q = {pulse.q * 1e15:.4g} fC, tr = {pulse.tr * 1e12:g} ps, tf = {pulse.tf * 1e12:g} ps, "
          f"pulse at {T_STRIKE * 1e9:g} ns, Q judged at {(T_STRIKE + OBSERVE) * 1e9:g} ns")
    for held in ([args.data] if args.data is not None else [0, 1]):
        r = strike_once(dut_, c, args.node, held, pulse,
                        _run_base(cell, c, args.node, held, pulse, "cli"))
        way = ("charge injected, pulling up toward VDD" if r.pull_up
               else "charge removed, pulling down toward VSS")
        print(f"  held {held}: {args.node} at {r.v_before:.3f} V before the strike, {way}; "
              f"injected {r.q_measured * 1e15:.4g} fC; Q ends at {r.q_end:.3f} V: "
              f"{'FLIPPED' if r.flipped else 'held'}")
    return 0


def reference_dut() -> spice.Dut:
    return spice.dut(KitCell(REFERENCE), "cdl")


def qcrit_job(job):
    return qcrit_node(*job)


def _row_name(dut_: spice.Dut, node: str) -> str:
    return node if dut_.view == "pex" else f"{dut_.cell.name}:{node}"


def qcrit_command(args) -> int:
    """python -m suhold qcrit CELL [--corner C --tr 5p --tf 50p]: writes
    reports/qcrit_<cell>_<corner>.tsv and reports/retention_<cell>_<corner>.txt."""
    from .cells import get_cell
    cell = get_cell(args.cell)
    c = spice.corner(args.corner)
    tr, tf = _pulse_args(args)
    dut_, ref = spice.dut(cell, "pex"), reference_dut()
    jobs = [(dut_, c, n, h, tr, tf) for n in cell.subckt.internal_nets for h in (0, 1)]
    jobs += [(ref, c, REFERENCE_NODE, h, tr, tf) for h in (0, 1)]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        kept = [pool.submit(retention, dut_, c, h) for h in (0, 1)]
        figures = list(pool.map(qcrit_job, jobs))
        kept = [k.result() for k in kept]
    print(f"{cell.name} at {c.name}: critical charge in hold, tr = {tr * 1e12:g} ps, tf = {tf * 1e12:g} ps "
          f"({dut_.view} netlist; {REFERENCE} from the kit CDL)")
    rows = ["node\theld\tqcrit_fC\ttr_ps\ttf_ps"]
    for (d, _, n, h, *_), fc in zip(jobs, figures):
        print(f"  {_row_name(d, n):<20} held {h}: {fc} fC")
        rows.append(f"{_row_name(d, n)}\t{h}\t{fc}\t{tr * 1e12:g}\t{tf * 1e12:g}")
    out = ROOT / "reports" / f"qcrit_{cell.name}_{c.name}.tsv"
    replace_file(out, "\n".join(rows) + "\n")
    print(f"wrote {out.relative_to(ROOT)}")

    def text(t):
        return f">{RETENTION_TSTOP * 1e6:g} us" if math.isinf(t) else f"{t * 1e6:.3g} us"
    worst = min(range(2), key=lambda h: kept[h])
    node = " or ".join(cell.meta["hold_nodes"])
    line = (f"{cell.name} retention at {c.name} ({c.lib}, {c.vdd:g} V, {c.temp:g} C, {dut_.view} netlist): "
            f"{text(kept[worst])} (held {worst}, the worse; held {1 - worst}: {text(kept[1 - worst])}).\n"
            f"Conditions: {node} left floating in hold ({cell.meta['enable']} at its hold level) with "
            f"{cell.meta['data']} at the opposite value; time from the hold edge until "
            f"{cell.meta['output']} crosses VDD/2; simulated {RETENTION_TSTOP * 1e3:g} ms, "
            f"tmax {RETENTION_TMAX * 1e9:g} ns.\n")
    rep = ROOT / "reports" / f"retention_{cell.name}_{c.name}.txt"
    replace_file(rep, line)
    print(line, end="")
    print(f"wrote {rep.relative_to(ROOT)}")
    return 0
