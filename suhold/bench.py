"""Characterisation bench settings, in one place: the index axes of the Liberty tables, the
datasheet point, the thresholds, the event sequence, the numerics and the search limits.
char runs its benches with them; liberty writes its templates from them; the datasheet, the
Verilog view, the targets and the tests read them. The gates' limits are rows of the
specification (spec.toml); this module imports nothing else of suhold.

Conventions, as the kit's Liberty states them: input slews are 20-80 % of a linear ramp,
delays 50 % to 50 %, output transitions 20-80 %; energies in pJ (pF x V^2), leakage in pW."""
from . import spec


# Table axes: the kit's own index range (input slew up to 2.5074 ns, load up to 0.3 pF).
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)   # ns: the kit's index_1
LOADS = (0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3)          # pF: the kit's index_2, with the
                                                                 # datasheet's 10 fF for its 0.039
CON_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)    # ns: constraint and pulse-width index, the kit's
POINT_SLEW, POINT_LOAD = 0.0966, 0.01   # the datasheet point: an index point of the delay,
                                        # transition and power tables, interpolated in the
                                        # constraint tables as in the kit's
MAX_TRANSITION, MAX_CAPACITANCE = SLEWS[-1], LOADS[-1]   # the tables cover them
SLEW_FRACTION = 0.6     # a 20-80 % slew is 0.6 of the linear ramp
OUT_LO, OUT_HI = 0.2, 0.8
RAIL_MARGIN = 0.1       # a settled output is within this fraction of VDD of its rail

# Timing runs: a transient walks the latch through a sequence of input events, each starting
# at (k + 0.5) periods, (pin, new level) in order from enable = 1 (transparent) and D = Q = the
# sequence's start level, the DC operating point of that state. A period covers both input
# ramps, the slowest output and the settling of the internal nodes: 2 ramps + SETTLE +
# LOAD_TIME x load.
SETTLE = 3.0            # ns
LOAD_TIME = 20.0        # ns per pF
# Write histories. A node written through a single pass device settles for microseconds after
# a write, so an arc's delay, transition and energy depend on how long ago the stored value was
# written. Every arc is taken after two histories and the Liberty keeps the worst: `settled`,
# the value written longer ago than any node needs (the run starts from the DC operating point;
# the datasheet states each cell's slowest internal node and how long it takes), and `just
# written`, the value written one period before (the shortest spacing of a sequence).
# ARC_SEQUENCES, at every (slew, load): (start level, events, {event index: history}) for the
# arcs the events make: D rise and fall while transparent, the enable opening onto a new 1 and
# a new 0, each arc once settled (the first edge from the DC state) and once just written.
ARC_SEQUENCES = (
    (0, (("D", 1), ("G", 0), ("D", 0), ("G", 1)), {0: "settled", 3: "just written"}),
    (1, (("D", 0), ("G", 0), ("D", 1), ("G", 1)), {0: "settled", 3: "just written"}),
    (0, (("G", 0), ("D", 1), ("G", 1), ("D", 0)), {2: "settled", 3: "just written"}),
    (1, (("G", 0), ("D", 0), ("G", 1), ("D", 1)), {2: "settled", 3: "just written"}),
)
HISTORIES = ("settled", "just written")
# INPUT_SEQUENCE, once per slew from each start level (at the datasheet load; Q does not switch,
# so the load does not matter): every input's every edge in every hold state once, for the input
# energies (the worst of the two starts: each event's history differs between them) and pin
# charges (their mean). From start level 1 the D levels are inverted. 16 events: the fewest from
# a transparent start (its state graph needs four repeated edges).
INPUT_SEQUENCE = (("D", 1), ("G", 0), ("D", 0), ("D", 1), ("G", 1), ("D", 0), ("G", 0), ("D", 1),
                  ("D", 0), ("G", 1), ("G", 0), ("D", 1), ("G", 1), ("G", 0), ("D", 0), ("G", 1))

# Numerics of the characterisation transients: the step is left to ngspice's truncation-error
# control, tightened, under a ceiling for the quiet stretches. The timing runs also tighten
# the charge tolerance (the default 10 fC leaves the femtofarad nodes of a cell outside the
# error control): on su_sehlat_1 at typ and 1 fF, against the fine reference, GATE->Q
# transitions then lie within 0.04 ps and delays within 0.2 ps (0.9 ps and 1.3 ps without),
# for 65 % more time. The searches' verdicts need less: their tables lie within a third of
# the gate of the fine reference without it.
SEARCH_OPTIONS = "reltol=1e-5 trtol=1"
TIMING_OPTIONS = "reltol=1e-5 trtol=1 chgtol=1e-16"
TMAX = 50e-12           # s
# The constraint and pulse-width trials end with a long quiet wait (CON_SETTLE) and no edge
# after it, so their ceiling is wide: the error control alone resolves their edges. On four
# su_sehlat_1 points (slow and fast, setup and hold, 18.6 ps to 2.5 ns slews) a 1 ns ceiling
# finds the same values as 50 ps to 0.01 ps, at a ninth of the time.
SEARCH_TMAX = 1e-9      # s

# Constraint and pulse-width searches: a bracket around a value predicted from the table's
# points already found, widened by doubling until it holds, then halved until it is narrower
# than max(SEARCH_TOL_ABS, SEARCH_TOL_REL x value); the value is the bracket's passing side.
SEARCH_FIRST_WIDTH = 0.2    # ns: half-width around 0 for a table's first point
SEARCH_WIDTH_ABS, SEARCH_WIDTH_REL = 0.005, 0.05
SEARCH_TOL_ABS, SEARCH_TOL_REL = 0.0002, 0.002
SEARCH_LIMIT = 20.0         # ns: no boundary within this is an error
CON_LOAD = 0.01             # pF on Q while constraints are searched
LEAD = 0.5                  # ns before the first ramp of a search trial
# A trial is judged CON_SETTLE after its last edge, on a settled state: Q within RAIL_MARGIN of
# its rail and the storage node on the side of VDD/2 that holds Q's value. A partly written latch
# resolves slowly: on su_sehlat_1 at typ (hold, D falling, 18.6 ps slews) Q is decided within
# 3 ns, but DH, written only just across, takes microseconds to reach its rail (0.54 V at 3 ns,
# 0.13 V at 300 ns, 0.02 V at 3 us), so a verdict that asks the storage node to be at its rail
# moves with the wait (on su_sehlat_1 at slow, a hold point read -226, -242, -266 and -301 ps
# for waits of 3, 10, 30 and 100 ns). The tests re-judge with ten times the wait.
CON_SETTLE = 300.0          # ns
# A cell whose storage node floats in hold, with no restore, and leaks away within microseconds
# (cell.toml constraint_wait_ns) is judged sooner: the node is where the write left it within a
# nanosecond, and over ten times 300 ns it drifts by leakage, so a marginal write would be
# judged by its leakage, not by its setup or hold.


def constraint_wait(meta) -> float:
    """ns from a constraint or pulse-width trial's last edge to its verdict, for a cell."""
    return float(meta.get("constraint_wait_ns", CON_SETTLE))


# A GATE pulse counts only if it reaches the rail: its 50 %-50 % width at least the 0-100 %
# ramp of its slew (slew / SLEW_FRACTION). A narrower pulse peaks below VDD and is no pulse of
# the table's slew.

# The latch's leakage states (D, enable, Q), as the kit's dlhq_1 lists them. A transparent state
# is read at its DC operating point. A hold state's leakage grows as the nodes it leaves
# floating drift: it is the worst VDD power of a transient through LEAK_HOLD of hold (or the
# cell's retention time at the corner, where shorter), read at every point from LEAK_FROM of
# hold, from the written state (the DC point of the transparent state with the same Q), the
# enable closing at LEAK_EDGE and D taking the state's level LEAK_EDGE later. Before LEAK_FROM
# the closing edge's tail dominates (on su_sehlat_1 at typ, 1.0 nW at 0.1 us of hold, 0.62 nW
# at 1 us, 0.44 nW at 10 us): it belongs to the edge, and is counted in no table.
LEAK_STATES = ((0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1))
LEAK_HOLD = spec.limit("limit.hold-leakage", "hold_us") / 1e6     # s
LEAK_FROM = 1e-6        # s
LEAK_EDGE = 1e-9        # s
LEAK_TMAX = 50e-9       # s: the step ceiling of the hold and settling transients
# The slowest internal node, which sets how long `settled` must be: after D writes a value
# while transparent, the last time any internal net lies more than SETTLE_TOL x VDD from its
# DC level in the written state, followed for SETTLE_TSTOP.
SETTLE_TOL = 0.01
SETTLE_TSTOP = 1e-3     # s

# Gates (spec.toml limit.liberty-regeneration: a committed Liberty figure against a fresh run;
# limit.resimulation: a Liberty figure against an independent bench; limit.write-history: a
# Liberty figure against each history of that bench, one-sided), in ns and pJ, and the
# cost limit (limit.char-cost: ngspice processes per cell and corner).
def _gate(row):
    return spec.limit(row, "rel"), spec.limit(row, "time_ps") * 1e-3, spec.limit(row, "energy_fJ") * 1e-3


REGEN_REL, REGEN_TIME, REGEN_ENERGY = _gate("limit.liberty-regeneration")
RESIM_REL, RESIM_TIME, RESIM_ENERGY = _gate("limit.resimulation")
HISTORY_REL, HISTORY_TIME, HISTORY_ENERGY = _gate("limit.write-history")
# limit.settled-constraints: a constraint table re-judged with a wait this many times longer
# lies within the relative limit or the floor (ns) of it
REJUDGE_REL = spec.limit("limit.settled-constraints", "rel")
REJUDGE_TIME = spec.limit("limit.settled-constraints", "time_ps") * 1e-3
REJUDGE_FACTOR = spec.limit("limit.settled-constraints", "wait_factor")
MAX_PROCESSES = spec.limit("limit.char-cost", "processes")
