# Suhold

Standard cells for IHP SG13G2 (the open kit under `$PDK_ROOT/ihp-sg13g2`): upset-tolerant
enhanced-scan latches and flip-flops and dynamic cells that drop into `sg13g2_stdcell` rows.
Cells so far, each from its rule table to the routed block with every sign-off step in CI:

- `su_dynlat_1`: the plain dynamic latch (the latch the enhanced-scan slave becomes in shift).
- `su_sehlat_1`: the soft-error-hardened (SEH) latch of "Design of Single-Event Tolerant
  Latches in CMOS Technology for Enhanced Scan Delay Testing" (section "Existing system"): PDH
  touches only PMOS diffusion and NDH only NMOS diffusion, so that a strike pushes PDH only up
  and NDH only down. Its CDL lists each reading of the paper's garbled text; its layout recipe
  the routing plan.

The specification (`spec.toml`, rendered in `SPEC.md`) holds every cell still to come, and
`reports/unmet.md` everything of it not yet built or met.

## On a fresh machine

    make check     # main job: draws every cell (make cells) and signs each off
    make test      # installs the test requirements (pytest, pytest-xdist), then runs every test,
                   # one file per worker on the cores it may use (what .ci/run calls)

Both need the machine's tools as this kind of machine ships them: KLayout, Magic, ngspice 45,
Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`), OpenSTA and the kit under `$PDK_ROOT`.
A test that finds no ihp-sg13g2 kit fails with the word `nokit`.

## What the user types

    make cells                                   # every Ruby layout macro -> build/suhold.gds, and the LEF views
    klayout -b -r macros/su_cell.rb -rd cell=su_sehlat_1 -rd out=build/su_sehlat_1.gds
    python -m suhold check su_sehlat_1           # kit DRC (cell and abutment array), template deck, LVS,
                                                 # Magic extraction, ngspice vs the Verilog model, XOR, LEF
    python -m suhold strike su_sehlat_1 --node PDH --state hold --q 20f   # [--direction up|down]
                                                 # a charge takes its unit (aC, fC, pC), 1 aC to 100 pC
    python -m suhold qcrit su_sehlat_1 --corner slow      # also: qcrit sg13g2_dlhq_1 (the kit reference);
                                                 # prints each search as it ends, then the hardness
                                                 # figure and its target's verdict
    python -m suhold char --corner typ           # Liberty, retention, Verilog specify, datasheet, unmet list, cost
                                                 # (also --corner slow, --corner fast; make char runs all three)
    make block                                   # ORFS block, merged-GDS DRC and LVS, OpenSTA, gate-level sim
    python -m suhold unmet                       # reports/unmet.md: every row of the specification not yet
                                                 # built or met; and SPEC.md

## Where things are

- `spec.toml`: the specification, rendered in `SPEC.md`. Every cell of both releases (kind, pins,
  release, reference kit cell, row or test-only), every proof, every fault that must be caught
  (with the tests that catch it), every sign-off limit, every design target and the planted
  single-item cases, each with its value and its source (a document by title and section, or
  the library standard). The drivers and the tests read their limits there and nowhere else.
- `cells/<cell>/`: everything of one cell: hand CDL (`<cell>.cdl`), layout recipe (`layout.rb`),
  Verilog model (`<cell>.v`) and `cell.toml` (what the drivers need beyond those and its row of
  the specification).
- `macros/`: `su_cell.rb` (the drawing macro), `suhold_draw.rb` (shared drawing code and the
  template), `sg13g2_rules.tsv` (the rule table; each value names the kit rule it comes from),
  `su_template.drc` (the project's own Ruby DRC deck).
- `suhold/`: every tool driver (`python -m suhold ...`); `suhold/bench.py` holds every
  characterisation setting (table axes, datasheet point, thresholds, event sequences, numerics,
  search limits, the gates' tolerances) that char, the Liberty writer, the datasheet, the
  Verilog view and the tests read.
- `views/`: generated, committed: LEF, Liberty (`views/lib/suhold_{typ,slow,fast}.lib`), and
  `views/verilog/suhold.v`, whose specify blocks give (min:typ:max) = (fast:typ:slow) path
  delays and `$setuphold`/`$width` checks on a notifier that sets the output to x.
- `reports/`: datasheet, strike reports per cell and corner (`qcrit_`: critical charge per node,
  direction, held value and pulse shape, upset and glitch, and for a strike that nothing
  upsets how long the largest one holds the node past half-way to its rail; `pairs_`: every
  pair of internal nets by diffusion (p+ pushed up, n+ down), their wells and edge-to-edge
  spacing over every finger, the critical charge struck together with equal charge and, where
  the pair upsets below either node alone, with the charge shared by distance (`s`, at half,
  once and twice the specification's sharing length, each way round); `floating_`: nets left
  floating in hold; `disturb_`: how long a node that no strike upsets may be held at the rail
  it is pushed to). The datasheet heads each cell's strike section with its hardness figure
  (the weakest single node or shared strike, and what sets it) beside the kit reference's.
  Retention per cell and corner
  (`char`), the kit reference cell on our bench (`reference/`), `char_cost.md`, the block
  report, and `unmet.md`, the one list that CI prints: every row of the specification not yet
  built (a cell without its folder, a passing check report, its Liberty at every corner or its
  place in the routed block; a proof, fault or limit whose tests are missing or did not pass, or
  whose cells are not built) or not met (a design target, with its limit and measured figure).
  It is computed from that evidence, never typed; `unmet`, `char` and `qcrit` write it, and CI
  prints it with the outcomes of its own test run. No release is cut while it holds a row.
- `block/`: the block for OpenROAD-flow-scripts.
- `tests/`: pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere.

Corners (spec.toml): typ = `mos_tt`, 1.2 V, 25 C; slow = `mos_ss`, 1.08 V, 125 C; fast =
`mos_ff`, 1.32 V, -40 C (the kit's three 1.2 V-family Liberty files). The strike benches
(`strike`, `qcrit`) run at typ and slow.

## What the Liberty files carry

Per latch, as the kit's `sg13g2_dlhq_1` has it, on the Magic-extracted netlist: delay and
transition tables (7 x 7: input slew 18.6 ps to 2.5074 ns, load 1 fF to 0.3 pF, 10 fF among
them); setup and hold of D against GATE falling, rise and fall (4 x 4, both slews 18.6 ps to
2.5074 ns); `min_pulse_width` of GATE high (4 slews); internal energy per output arc (7 x 7)
and per input edge, with its `when` state where Q stays and unconditionally for the states
where Q switches (7 slews); leakage per `when` state and `cell_leakage_power`; pin
capacitance, rise and fall; `max_transition` and `max_capacitance` at the tables' edges.
What each holds for:
- Any write history: every delay, transition and energy is the worse of a stored value settled
  (from the DC point; reports/settling.tsv gives each cell's slowest internal node after a
  write) and one just written; reports/write_history.tsv and the datasheet give both per arc.
- A settled state: setup, hold and pulse-width trials are judged 300 ns after their last edge;
  a GATE pulse counts only if it reaches the rail.
- The hold it states: a hold state's leakage is the worst over a hold of up to 100 us by
  transient, or the retention time where shorter (reports/retention_<cell>_<corner>.txt and a
  comment in the cell's Liberty group).
- A power tool's sum: energies in the kit's split (an arc's energy less the input pin's own,
  which the pin lists), so that OpenSTA's report_power adds up to what ngspice draws.
- Synthesis: a cell whose state is dynamic (su_dynlat_1) or test-only carries `dont_use`, with
  the reason in a comment: Yosys and OpenROAD leave it alone unless a designer instantiates it
  by name (or takes it back with OpenROAD's `unset_dont_use`).

How char stays cheap: each table or search is one ngspice process in pipe mode
(`spice.Session`) whose inputs (B sources of time) take their edge times, ramps and levels
from control sources that `alter` re-sets between analyses; transients leave the step to
ngspice's error control; four transients per (slew, load) give all four arcs after both
histories; a setup, hold or
pulse-width search starts from a bracket predicted by the table's points already found. reports/char_cost.md
states the processes (at most 150 per cell and corner), analyses and wall time per cell and
corner. The tests keep a fine reference for two tables (`tests/fine_reference.py`,
tests/cases/fine_reference.tsv): every value of the Liberty lies within 1 % or 0.5 ps of it.
