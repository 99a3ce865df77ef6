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
RAIL_MARGIN = 0.1       # a settled node is within this fraction of VDD of a rail

# Timing runs: a transient walks the latch through a sequence of input events, each starting
# at (k + 0.5) periods, (pin, new level) in order from D = 0, enable = 1 (transparent, Q = 0).
# A period covers both input ramps, the slowest output and the settling of the internal
# nodes: 2 ramps + SETTLE + LOAD_TIME x load.
SETTLE = 3.0            # ns
LOAD_TIME = 20.0        # ns per pF
# ARC_SEQUENCE, at every (slew, load): the four arcs (D rise and fall while transparent,
# enable opening onto a new 1 and a new 0), each after the same history at every point.
ARC_SEQUENCE = (("D", 1), ("D", 0), ("G", 0), ("D", 1), ("G", 1), ("G", 0), ("D", 0), ("G", 1))
# INPUT_SEQUENCE, once per slew (at the datasheet load; Q does not switch, so the load does not
# matter): every input's every edge in every hold state once, for the input energies and pin
# charges. 16 events: the fewest from a transparent start (its state graph needs four
# repeated edges).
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

# Constraint and pulse-width searches: a bracket around a value predicted from the table's
# points already found, widened by doubling until it holds, then halved until it is narrower
# than max(SEARCH_TOL_ABS, SEARCH_TOL_REL x value); the value is the bracket's passing side.
SEARCH_FIRST_WIDTH = 0.2    # ns: half-width around 0 for a table's first point
SEARCH_WIDTH_ABS, SEARCH_WIDTH_REL = 0.005, 0.05
SEARCH_TOL_ABS, SEARCH_TOL_REL = 0.0002, 0.002
SEARCH_LIMIT = 20.0         # ns: no boundary within this is an error
CON_LOAD = 0.01             # pF on Q while constraints are searched
LEAD = 0.5                  # ns before the first ramp of a search trial

# The latch's leakage states (D, enable, Q), as the kit's dlhq_1 lists them.
LEAK_STATES = ((0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1))

# Gates (spec.toml limit.liberty-regeneration: a committed Liberty figure against a fresh run;
# limit.resimulation: a Liberty figure against an independent bench), in ns and pJ, and the
# cost limit (limit.char-cost: ngspice processes per cell and corner).
def _gate(row):
    return spec.limit(row, "rel"), spec.limit(row, "time_ps") * 1e-3, spec.limit(row, "energy_fJ") * 1e-3


REGEN_REL, REGEN_TIME, REGEN_ENERGY = _gate("limit.liberty-regeneration")
RESIM_REL, RESIM_TIME, RESIM_ENERGY = _gate("limit.resimulation")
MAX_PROCESSES = spec.limit("limit.char-cost", "processes")
