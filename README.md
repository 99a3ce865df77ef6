# Suhold

Standard cells for IHP SG13G2 (the open kit under `$PDK_ROOT/ihp-sg13g2`): upset-tolerant
enhanced-scan latches and flip-flops and dynamic cells that drop into `sg13g2_stdcell` rows.
Cells so far, each from its rule table to the routed block with every sign-off step in CI:

- `su_dynlat_1`: the plain dynamic latch (the latch the enhanced-scan slave becomes in shift).
- `su_sehlat_1`: the soft-error-hardened (SEH) latch of the seed paper: PDH touches only PMOS
  diffusion and NDH only NMOS diffusion, so that a strike pushes PDH only up and NDH only down.
  Its CDL lists each reading of the paper's garbled text; its layout recipe the routing plan.

## On a fresh machine

    make check     # main job: draws every cell (make cells) and signs each off
    make test      # installs the test requirements, then runs every test (what .ci/run calls)

Both need the machine's tools as this kind of machine ships them: KLayout, Magic, ngspice 45,
Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`), OpenSTA and the kit under `$PDK_ROOT`.
A test that finds no ihp-sg13g2 kit fails with the word `nokit`.

## What the user types

    make cells                                   # every Ruby layout macro -> build/suhold.gds, and the LEF views
    klayout -b -r macros/su_cell.rb -rd cell=su_sehlat_1 -rd out=build/su_sehlat_1.gds
    python -m suhold check su_sehlat_1           # kit DRC (cell and abutment array), template deck, LVS,
                                                 # Magic extraction, ngspice vs the Verilog model, XOR, LEF
    python -m suhold strike su_sehlat_1 --node PDH --state hold --q 20f   # [--direction up|down]
    python -m suhold qcrit su_sehlat_1 --corner slow      # also: qcrit sg13g2_dlhq_1 (the kit reference)
    python -m suhold char --corner typ           # Liberty, Verilog specify, datasheet, unmet list
    make block                                   # ORFS block, merged-GDS DRC and LVS, OpenSTA, gate-level sim

## Where things are

- `cells/<cell>/`: everything of one cell: hand CDL (`<cell>.cdl`), layout recipe (`layout.rb`),
  Verilog model (`<cell>.v`) and `cell.toml` (what the drivers need beyond those).
- `macros/`: `su_cell.rb` (the drawing macro), `suhold_draw.rb` (shared drawing code and the
  template), `sg13g2_rules.tsv` (the rule table; each value names the kit rule it comes from),
  `su_template.drc` (the project's own Ruby DRC deck).
- `suhold/`: every tool driver (`python -m suhold ...`).
- `views/`: generated, committed: LEF, Liberty (typ, slow), Verilog with specify delays.
- `reports/`: datasheet, strike reports per cell and corner (`qcrit_`: critical charge per node,
  direction, held value and pulse shape, upset and glitch; `pairs_`: node pairs, their layout
  spacing and critical charge struck together; `floating_`: nets left floating in hold;
  `disturb_`: how long a storage node may be held at a rail), retention, block report, and `unmet.md`, the one
  list of unmet figures that CI prints. `char` writes it from the `[targets]` of each
  `cell.toml` (the figures an issue set) measured on the fresh Liberty; the datasheet shows every
  target, met or not.
- `block/`: the block for OpenROAD-flow-scripts.
- `tests/`: pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere.

Corners: typ = `mos_tt`, 1.2 V, 25 C; slow = `mos_ss`, 1.08 V, 125 C.
