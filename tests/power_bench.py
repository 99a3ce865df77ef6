"""The tests' own power bench: does OpenSTA's report_power, given a Liberty file and the
activity of a vector sequence, add up to the energy VDD delivers in ngspice for the same
sequence? Decks written here (apart from suhold.char: PWL inputs, energy by .meas integ over
the whole sequence); the netlists are suhold.spice.dut's Magic-extracted ones, the kit's
sg13g2_dlhq_1 extracted from the kit's layout as ours are from theirs.

The vectors: SEQUENCE, 34 input events on a transparent-high latch from D = 0, GATE = 1,
Q = 0, one every SPACING ns (each an edge at its 50 % point, a linear ramp of SLEW 20-80 %), Q
loaded with LOAD. Its first half (17 events) is: D edges while transparent (Q follows: rise,
fall, rise), GATE closes, three D edges while holding (Q stays), GATE opens onto a new value
(Q switches), closes, two D edges in hold, GATE opens onto the same value (Q stays), D while
transparent (Q follows), GATE closes, two D edges in hold, GATE opens onto the same value; the
second half is the first with every D level inverted, so that each kind comes with both
edges and Q, D and GATE end where they started (Q: 5 rises, 5 falls; D: 22 edges, GATE: 12).

ngspice: the energy VDD delivers from 0 to the end of the sequence, (n + 1) x SPACING: VDD's
charge times VDD, and its dynamic part: less each event window's length times VDD's power at
the window's end (the static power the Liberty's energies leave out, as its leakage holds it).
The input sources are separate sources: their charge is not VDD's. The run also checks that Q
ends each event where the sequence says.

What is compared: OpenSTA's internal + switching energy against ngspice's dynamic energy. The
leakage is not: a hold state's Liberty leakage is the worst over a long hold (100 us), which
5 ns events never reach (on su_dynlat_1 at typ it is microwatts, a floating node's crowbar
current before the state is lost, against picowatts here); the Liberty bench checks it.

OpenSTA: a one-instance Verilog netlist, read_liberty, link, set_load LOAD on Q,
set_input_transition SLEW on D and GATE, read_vcd of a VCD written from the same vectors
(every input edge and Q's logical edge at the input edge's 50 % point, over the same span),
report_power of the instance: internal + switching + leakage, times the span, against
ngspice's energy. The instance is the whole design here: OpenSTA computes power per leaf
instance only, so the input ports' net switching (delivered by the input sources, not VDD)
is in neither figure, and Q's load (0.5 C V^2 per Q transition, OpenSTA's switching power)
is what VDD delivers to charge it on Q's rises.

How OpenSTA weighs internal_power groups (its power code, class Power):
- findInputInternalPower: every group of an input pin is ADDED: its energy (the mean of its
  rise and fall tables at the pin's slews) x the pin's transition density x a weight: 1
  without `when`; with `when`, the duty of the when expression (evalActivity -> evalBddDuty:
  the fraction of time it holds, from each pin's duty as if the pins were independent;
  evalDiffDuty only when the when names an output whose function contains the pin, never
  for a latch, whose Q is the internal IQ). So a pin's edges are charged to each state in
  proportion to the time spent in it, not to the edges made in it; an unconditional group
  is no default taken when no `when` holds: it counts for every edge, on top of the
  conditional groups; and a pin whose groups all carry `when` counts nothing for the time
  no `when` covers.
- findOutputInternalPower: Q's transition density is shared among Q's groups in proportion
  to the related pin's density x findInputDuty (the boolean difference of Q's function,
  never for IQ; else the `when` duty; else 0.5 for a pin that is no clock), each group at
  the mean of its rise and fall tables (at the related pin's slew, by the arc's unateness,
  and Q's load): a Q edge is charged to D's or GATE's arc in proportion to their densities,
  whichever made it.
- findSwitchingPower: 0.5 C V^2 x density on each output pin of the instance.
- findLeakagePower: leakage_power groups with `when` weighted by their duties (the same
  independent-pin product), cell_leakage_power by 1 less their sum.
- read_vcd (ReadVcdActivities): density = transitions / (last time - first time), duty =
  time high / that span; it refuses a design without clocks ("No clocks have been
  defined."): a virtual clock marks no pin. A VCD that names only the port Q leaves the
  instance's Q pin with the activity OpenSTA propagates from the latch's data (D's), so the
  VCD also carries the instance's pins.

So a Liberty adds up in OpenSTA when each Q arc holds the event's energy less the input
pin's share and each input pin one unconditional group with that share (counted once per
edge); per-state energies of an input pin need `when` groups that cover every state once
(their duties then sum to 1) and no unconditional group beside them, as ours have. The kit's
structure (a group per hold state plus an unconditional one, the max of them) counts an input
edge's share 1 + (sum of the when duties) times.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from strike_deck import deck_head, run_deck
from suhold import bench, liberty
from suhold.cells import references
from suhold.kit import SuholdError, fresh_dir, run

LIMIT = 0.05            # OpenSTA's total within this fraction of ngspice's energy
SPACING = 5.0           # ns between events: the slowest Q edge (slow corner) settles well within
SLEW, LOAD = bench.POINT_SLEW, bench.POINT_LOAD     # ns 20-80 %, pF: the datasheet point
TMAX = 20e-12
OPTIONS = "reltol=1e-6 chgtol=1e-16"    # an event draws 1-30 fC from VDD, the default chgtol is 10 fC;
                                        # reltol=1e-7, chgtol=1e-17, 5 ps move the energies < 0.03 %
HALF = (("D", 1), ("D", 0), ("D", 1), ("G", 0), ("D", 0), ("D", 1), ("D", 0), ("G", 1), ("G", 0),
        ("D", 1), ("D", 0), ("G", 1), ("D", 1), ("G", 0), ("D", 0), ("D", 1), ("G", 1))
SEQUENCE = HALF + tuple((p, 1 - v) if p == "D" else (p, v) for p, v in HALF)
DURATION = (len(SEQUENCE) + 1) * SPACING        # ns
INSTANCE = "u1"
VCD_SCOPE = "tb/dut"


def levels(sequence=SEQUENCE) -> list:
    """(D, GATE, Q) after each event, from D = 0, GATE = 1, Q = 0 (transparent while GATE = 1)."""
    d, g, q, out = 0, 1, 0, []
    for pin, new in sequence:
        d, g = (new, g) if pin == "D" else (d, new)
        q = d if g else q
        out.append((d, g, q))
    return out


def event_time(k) -> float:
    """ns: the 50 % point of event k."""
    return (k + 1) * SPACING


# ---- ngspice --------------------------------------------------------------------------------

def _pwl(first, edges, vdd):
    """A PWL from a first level and [(50 % time ns, new level)], ramps of SLEW 20-80 %."""
    r = SLEW / bench.SLEW_FRACTION
    points, level = [(0.0, first)], first
    for t, new in edges:
        points += [(t - r / 2, level), (t + r / 2, new)]
        level = new
    return "PWL(" + " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in points) + ")"


def deck(dut, corner) -> str:
    meta = dut.cell.meta
    d, g, q = meta["data"], meta["enable"], meta["output"]
    edges = {"D": [], "G": []}
    for k, (pin, new) in enumerate(SEQUENCE):
        edges[pin].append((event_time(k), new))
    checks = "\n".join([f"meas tran q{k} FIND v({q.lower()}) AT={event_time(k) + SPACING - 0.1:.6g}n"
                        for k in range(len(SEQUENCE))]
                       + [f"meas tran s{k + 1} FIND i(vvdd) AT={window_end(k):.6g}n" for k in range(-1, len(SEQUENCE))])
    return f"""{deck_head(f"tests/power_bench.py: {dut.cell.name} at {corner.name}", dut, corner, OPTIONS)}
vvdd VDD 0 {corner.vdd}
vvss VSS 0 0
vd {d} 0 {_pwl(0, edges["D"], corner.vdd)}
vg {g} 0 {_pwl(1, edges["G"], corner.vdd)}
cload {q} 0 {LOAD:.6g}p
{dut.instance("x1")}
.control
set num_threads=1
tran {TMAX:.3g} {DURATION:.6g}n 0 {TMAX:.3g}
meas tran vdd_charge INTEG i(vvdd) FROM=0 TO={DURATION:.6g}n
{checks}
.endc
.end
"""


def window_end(k) -> float:
    """ns: the end of event k's window, where the next input ramp starts (k = -1: the quiet
    stretch before the first event)."""
    return event_time(k + 1) - SLEW / bench.SLEW_FRACTION / 2


@dataclass
class SpiceEnergy:
    """pJ over the sequence: what VDD delivers, and its static part (each window's length
    times VDD's power at the window's end, as the Liberty's energies leave it out)."""
    total: float
    static: float

    @property
    def dynamic(self):
        return self.total - self.static


def spice_energy(dut, corner, run_dir) -> SpiceEnergy:
    """VDD's energy over the sequence; raises if the run failed or Q did not follow the sequence."""
    got = run_deck(deck(dut, corner), run_dir)
    if "vdd_charge" not in got or any(f"s{k + 1}" not in got for k in range(-1, len(SEQUENCE))):
        raise SuholdError(f"ngspice gave no VDD charge ({run_dir}/ngspice.out)")
    for k, (_, _, q) in enumerate(levels()):
        v = got.get(f"q{k}")
        if v is None or abs(v - q * corner.vdd) > bench.RAIL_MARGIN * corner.vdd:
            raise SuholdError(f"{dut.cell.name} at {corner.name}: Q = {v} V after event {k}, "
                              f"the sequence wants {q} ({run_dir})")
    ends = [0.0] + [window_end(k) for k in range(-1, len(SEQUENCE))]
    static = sum(-corner.vdd * got[f"s{k + 1}"] * (ends[k + 2] - ends[k + 1]) * 1e-9
                 for k in range(-1, len(SEQUENCE)))
    return SpiceEnergy(-corner.vdd * got["vdd_charge"] * 1e12, static * 1e12)


# ---- OpenSTA --------------------------------------------------------------------------------

@dataclass
class StaEnergy:
    """pJ over the sequence: report_power's figures (W) times its span."""
    internal: float
    switching: float
    leakage: float

    @property
    def total(self):
        return self.internal + self.switching + self.leakage

    @property
    def dynamic(self):
        return self.internal + self.switching


def vcd(meta) -> str:
    """The sequence's activity, in ps: the design's ports (scope tb/dut) and the instance's
    pins (tb/dut/u1), one code per signal, from time 0 to DURATION."""
    names = {"D": meta["data"], "G": meta["enable"], "Q": meta["output"]}
    codes = {(s, p): "abcdef"[3 * i + j] for i, s in enumerate(("port", "pin")) for j, p in enumerate("DGQ")}
    head = ["$timescale 1ps $end", "$scope module tb $end", "$scope module dut $end"]
    head += [f"$var wire 1 {codes['port', p]} {names[p]} $end" for p in "DGQ"]
    head += [f"$scope module {INSTANCE} $end"] + [f"$var wire 1 {codes['pin', p]} {names[p]} $end" for p in "DGQ"]
    head += ["$upscope $end", "$upscope $end", "$upscope $end", "$enddefinitions $end"]
    body, before = [], (0, 1, 0)
    for k, now in enumerate([before] + levels()):
        changed = [(p, v) for p, v, old in zip("DGQ", now, before) if k == 0 or v != old]
        body.append(f"#{0 if k == 0 else round(event_time(k - 1) * 1000)}")
        body += [f"{v}{codes[s, p]}" for p, v in changed for s in ("port", "pin")]
        before = now
    body.append(f"#{round(DURATION * 1000)}")
    return "\n".join(head + body) + "\n"


def verilog(name, meta) -> str:
    pins = [meta["data"], meta["enable"], meta["output"]]
    return (f"module power_{name} ({', '.join(pins)});\n  input {pins[0]}, {pins[1]};\n  output {pins[2]};\n"
            f"  {name} {INSTANCE} ({', '.join(f'.{p}({p})' for p in pins)});\nendmodule\n")


def sta_energy(lib_path: Path, name, meta, run_dir) -> StaEnergy:
    run_dir = fresh_dir(Path(run_dir))
    (run_dir / "design.v").write_text(verilog(name, meta))
    (run_dir / "activity.vcd").write_text(vcd(meta))
    d, g, q = meta["data"], meta["enable"], meta["output"]
    (run_dir / "power.tcl").write_text(f"""read_liberty {lib_path}
read_verilog design.v
link_design power_{name}
# read_vcd wants a clock; a virtual one marks no pin as a clock
create_clock -name vclk -period {SPACING}
set_load {LOAD} [get_ports {q}]
set_input_transition {SLEW} [get_ports {{{d} {g}}}]
read_vcd -scope {VCD_SCOPE} activity.vcd
report_power -instances [get_cells {INSTANCE}] -digits 6
""")
    out = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], run_dir, "sta.log", check=False).stdout
    m = re.search(rf"^\s*(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+{INSTANCE}\s*$", out, re.M)
    if "Annotated 6 pin activities." not in out or not m or re.search(r"^(Error|Warning)", out, re.M):
        raise SuholdError(f"sta: no power of {INSTANCE} from 6 annotated pins ({run_dir}/sta.log)")
    watts = [float(x) for x in m.groups()]
    return StaEnergy(*(w * DURATION * 1e-9 * 1e12 for w in watts))


def library_path(name, corner) -> Path:
    """The Liberty file a cell is read from: the kit's for a kit reference cell, else ours."""
    return liberty.kit_lib_path(corner) if name in references() else liberty.lib_path(corner.name)


# ---- the gate ---------------------------------------------------------------------------------

def agrees(sta, spice_) -> bool:
    """OpenSTA's energy within LIMIT of ngspice's."""
    return abs(sta - spice_) <= LIMIT * abs(spice_)


def disagreeing(figures: dict) -> list:
    """The keys (cell, corner) of {key: (OpenSTA energy, ngspice energy)} that fail the gate."""
    return [key for key, (sta, spice_) in figures.items() if not agrees(sta, spice_)]


# ---- teeth: a Liberty in which the arcs also carry the input pin's energy ----------------------

def _span(text, head, lo, hi):
    """(start, end) of the first group in text[lo:hi] whose head matches the regex head, or None."""
    m = re.compile(head).search(text, lo, hi)
    if not m:
        return None
    depth, i = 0, text.index("{", m.end())
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return m.start(), i + 1
        i += 1


def _groups(text, head, lo, hi):
    """Every (start, end) of the groups matching head in text[lo:hi], one after another."""
    out = []
    while (span := _span(text, head, lo, hi)) is not None:
        out.append(span)
        lo = span[1]
    return out


def pin_energy(pin: liberty.Group, edge):
    """(index, values) of an input pin's energy per edge: its unconditional internal_power
    group, or where it has none the max over its conditional ones (as the kit writes its
    unconditional group)."""
    groups = [g for g in pin.all("internal_power") if g.get("when") is None] or pin.all("internal_power")
    tables = [g.one(f"{edge}_power").table() for g in groups]
    return tables[0][0], np.max([t[2] for t in tables], axis=0)


def with_pin_energy_in_arcs(text: str, name, meta) -> str:
    """The Liberty text with each of Q's internal_power tables from D and from GATE raised by
    that pin's energy (pin_energy) at the table's slews, for the edge of the pin that makes
    the Q edge (D: the same edge; GATE: its rise)."""
    cell = liberty.parse(text).one("cell", name)
    q = meta["output"]
    lo, hi = _span(text, rf"\bcell\s*\(\s*\"?{name}\"?\s*\)", 0, len(text))
    lo, hi = _span(text, rf"\bpin\s*\(\s*\"?{q}\"?\s*\)", lo, hi)
    edits = []
    for s, e in _groups(text, r"\binternal_power\s*\(\s*\)", lo, hi):
        related = re.search(r'related_pin\s*:\s*"?(\w+)"?', text[s:e]).group(1)
        pin = cell.one("pin", related)
        for q_edge in ("rise", "fall"):
            pin_edge = q_edge if related == meta["data"] else "rise"
            i1, i2, vals = liberty.power_group(cell, q, related).one(f"{q_edge}_power").table()
            extra = [liberty.interpolate_1d(pin_energy(pin, pin_edge), x) for x in i1]
            new = vals + np.asarray(extra)[:, None]
            ts, te = _span(text, rf"\b{q_edge}_power\s*\(", s, e)
            vs = text.index("values", ts, te)
            ve = text.index(";", vs, te) + 1
            rows = ", \\\n".join('"' + ", ".join(f"{x:.6g}" for x in row) + '"' for row in new)
            edits.append((vs, ve, f"values ( \\\n{rows} \\\n);"))
    for vs, ve, new_text in sorted(edits, reverse=True):
        text = text[:vs] + new_text + text[ve:]
    return text
