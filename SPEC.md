# Suhold specification

Rendered from spec.toml by `python -m suhold unmet`; edit spec.toml, not this file. Every row has its value and its source; reports/unmet.md lists each row not yet built or met. A source is a document by its title and section, or the library standard (what we set ourselves).

## Documents

- sow: Statement of work
- seh: Design of Single-Event Tolerant Latches in CMOS Technology for Enhanced Scan Delay Testing
- lssd: An Optimized Two Inverter Tri State - Level Sensitive Scan Design
- kit: Facts about the kit's tools, as measured on kit cells
- dice90: The 90 nm Double-DICE Storage Element To Reduce Single-Event Upsets
- library: library standard

## Corners

| corner | models | VDD | temperature | source |
|---|---|---|---|---|
| typ | mos_tt | 1.2 V | 25 C | Statement of work, section "CI must run this check (a typical and a slow corner)" |
| slow | mos_ss | 1.08 V | 125 C | Statement of work, section "CI must run this check (a typical and a slow corner)" |
| fast | mos_ff | 1.32 V | -40 C | library standard (the kit's third 1.2 V Liberty corner) |

## Cells

Every cell also has VDD and VSS.

| row | cell | kind | pins | release | reference | use | what | source |
|---|---|---|---|---|---|---|---|---|
| cell.su_sehlat_1 | su_sehlat_1 | latch | D GATE Q | first | sg13g2_dlhq_1 | row | soft-error-hardened (SEH) latch: nodes PDH, NDH and DH | Design of Single-Event Tolerant Latches in CMOS Technology for Enhanced Scan Delay Testing, section "Existing system (Fig. 2, SEH latch)" |
| cell.su_sehmst_1 | su_sehmst_1 | latch | D GATE Q | first | sg13g2_dlhq_1 | row | improved master latch: the SEH latch with six added devices that tie PD, ND, PDH and NDH to a rail in hold | Design of Single-Event Tolerant Latches in CMOS Technology for Enhanced Scan Delay Testing, section "Proposed master latch" |
| cell.su_slv2_1 | su_slv2_1 | latch | D GATE CNF Q SO | first | sg13g2_dlhq_1 | row | proposed-II slave latch: feedback pair driven from Q, N10/P11 drains on the P1/N1 side, CNF splits it for scan shift | Design of Single-Event Tolerant Latches in CMOS Technology for Enhanced Scan Delay Testing, section "Proposed slave latches (Fig. 7)" |
| cell.su_esdff_1 | su_esdff_1 | flip-flop | D SI SE CLK CNF Q SO | first | sg13g2_dfrbp_1 | row | enhanced-scan flip-flop: selector (D or SI), su_sehmst_1 as master, su_slv2_1 as slave | Design of Single-Event Tolerant Latches in CMOS Technology for Enhanced Scan Delay Testing, section "Existing system (Fig. 1)" |
| cell.su_dynlat_1 | su_dynlat_1 | latch | D GATE Q | first | sg13g2_dlhq_1 | row | plain dynamic latch: the latch the enhanced-scan slave becomes during shift | Statement of work, section "First delivery" |
| cell.su_slva_1 | su_slva_1 | latch | D GATE CNF Q SO | first | sg13g2_dlhq_1 | test-only | type-A slave latch, drawn only to reproduce the paper's argument against it | Statement of work, section "Proof" |
| cell.su_slv1_1 | su_slv1_1 | latch | D GATE CNF Q SO | next | sg13g2_dlhq_1 | row | proposed-I slave latch: N10/P11 drains on DH | Design of Single-Event Tolerant Latches in CMOS Technology for Enhanced Scan Delay Testing, section "Proposed slave latches (Fig. 6)" |
| cell.su_esdff_2 | su_esdff_2 | flip-flop | D SI SE CLK CNF Q SO | next | sg13g2_dfrbp_1 | row | su_esdff_1 at drive strength 2 (the _2 suffix as in the kit's names) | Statement of work, section "Next release" |
| cell.su_esdffr_1 | su_esdffr_1 | flip-flop | D SI SE CLK CNF RESET_B Q SO | next | sg13g2_dfrbp_1 | row | enhanced-scan flip-flop with an active-low reset (RESET_B, as the kit names it) | Statement of work, section "Next release" |
| cell.su_dynlat_2 | su_dynlat_2 | latch | D GATE Q | next | sg13g2_dlhq_1 | row | su_dynlat_1 at drive strength 2 | Statement of work, section "Next release" |
| cell.su_dynlatn_1 | su_dynlatn_1 | latch | D GATE_N Q | next | sg13g2_dlhq_1 | row | dynamic latch transparent while GATE_N = 0 (GATE_N as the kit names a low enable) | Statement of work, section "Next release" |
| cell.su_domand2_1 | su_domand2_1 | domino | A B CLK X | next | sg13g2_and2_1 | row | domino AND2 with a keeper: precharge while CLK = 0, evaluate while CLK = 1 | Statement of work, section "Next release" |
| cell.su_domor2_1 | su_domor2_1 | domino | A B CLK X | next | sg13g2_or2_1 | row | domino OR2 with a keeper: precharge while CLK = 0, evaluate while CLK = 1 | Statement of work, section "Next release" |
| cell.su_tlssd_1 | su_tlssd_1 | tri-state | D C I A B L1 L2 | next | sg13g2_dlhq_1 | row | tri-state level-sensitive scan latch: system clock C, shift clocks A and B, scan input I, outputs L1 and L2 (the paper's names) | An Optimized Two Inverter Tri State - Level Sensitive Scan Design, section "III. Proposed system - two inverter LSSD using CMOS logic" |

## Proofs

| row | requirement | values | cells | tests | source |
|---|---|---|---|---|---|
| proof.droop | after a strike on PDH in hold, the type-A slave su_slva_1 shows DH drooping and su_slv2_1 does not |  | su_slva_1, su_slv2_1 | tests/test_droop.py::test_type_a_droops_after_a_pdh_strike_and_slv2_holds | Statement of work, section "Proof" |
| proof.strike | double-exponential current pulses on every node, each way its diffusions allow; critical charge per node, pairs by diffusion with their wells and spacing, charge shared by distance, and one hardness figure per cell in the datasheet beside the kit reference's; the paper's 1 pC compared, never a pass mark | corners = ['typ', 'slow']; pulses_ps = [[5, 50], [10, 200]]; paper_charge_fC = 1000; sharing_length_um = 1.0; sharing_length_scales = [0.5, 1.0, 2.0]; cross_well_factor = 0.1; sharing_basis = no 130 nm figure of either could be read, so both are ours: the length puts s at 0.7 % by 5 um, the separation beyond which sharing no longer matters (sharing_source), and each figure is also given at half and twice it; the well junction, reverse-biased to VDD, collects most carriers crossing under a well edge, which the cross-well factor counts as nine in ten; sharing_source = The 90 nm Double-DICE Storage Element To Reduce Single-Event Upsets, section "Abstract" | su_sehlat_1, su_sehmst_1, su_slv2_1, su_esdff_1, su_dynlat_1 | tests/test_strike_figures.py::test_qcrit_table<br>tests/test_strike_figures.py::test_pair_qcrit<br>tests/test_strike_figures.py::test_pairs_by_diffusion<br>tests/test_strike_figures.py::test_every_finger_is_read<br>tests/test_strike_figures.py::test_tolerated_disturbance<br>tests/test_hardness.py::test_one_corner_just_past_the_limit<br>tests/test_strike_figures.py::test_datasheet_carries_the_reports | Statement of work, section "Proof" |
| proof.matched-delays | CK-Q for D rising and D falling at both corners after extraction; the rise/fall mismatch and the delay shift per 10 mV of VDD ripple stated, with their limits fixed in the datasheet |  | su_dynlat_1, su_sehlat_1, su_sehmst_1, su_slv2_1, su_esdff_1 | tests/test_matched_delays.py::test_ckq_mismatch_and_ripple_shift_within_their_limits | Statement of work, section "Proof" |
| proof.monte-carlo | slow-corner Monte Carlo of CK-Q mismatch through a make target | release = next | su_esdff_1 | tests/test_monte_carlo.py::test_make_target_reports_the_slow_ckq_mismatch | Statement of work, section "Next release" |

## Faults that must be caught

| row | requirement | values | cells | tests | source |
|---|---|---|---|---|---|
| fault.slv2-drains-on-dh | in su_slv2_1, the N10/P11 drains moved onto DH (the proposed-I variant): LVS must fail |  | su_slv2_1 | tests/test_slv2.py::test_lvs_catches_n10_p11_drains_moved_onto_dh | Statement of work, section "Faults that must be caught" |
| fault.esdff-d-si-swapped | D and SI swapped on su_esdff_1: the gate-level test must fail |  | su_esdff_1 | tests/test_esdff.py::test_gate_level_test_catches_d_and_si_swapped | Statement of work, section "Faults that must be caught" |
| fault.pdh-tie-removed | the device tying PDH to VDD in hold removed: the hold-strike bench must fail |  | su_sehmst_1 | tests/test_sehmst.py::test_hold_strike_bench_catches_the_pdh_tie_removed | Statement of work, section "Faults that must be caught" |
| damage.spacing-cut | a spacing cut below the rule: the kit's DRC must fail, on a cell and in the routed block |  | su_dynlat_1 | tests/test_check.py::test_kit_drc_catches_a_metal1_space_below_its_rule<br>tests/test_block.py::test_drc_catches_a_metal1_space_in_the_routed_gds | Statement of work, section "CI must run this check (CI also damages copies)" |
| damage.lone-contact-removed | the only contact of a node removed: LVS must fail |  | su_dynlat_1, su_sehlat_1 | tests/test_check.py::test_lvs_catches_the_only_contact_of_a_node_removed<br>tests/test_sehlat.py::test_lvs_catches_a_contact_of_dh_removed | Statement of work, section "CI must run this check (CI also damages copies)" |
| damage.inputs-swapped | two inputs of an asymmetric cell swapped: LVS, the simulation against the model and the block's gate-level simulation must fail |  | su_dynlat_1 | tests/test_check.py::test_lvs_catches_d_and_gate_swapped<br>tests/test_check.py::test_simulation_catches_d_and_gate_swapped<br>tests/test_block.py::test_glsim_catches_swapped_d_gate | Statement of work, section "CI must run this check (CI also damages copies)" |
| damage.inner-node-cut | an inner node cut: LVS, the extraction and the strike bench must fail |  | su_dynlat_1 | tests/test_check.py::test_lvs_catches_the_storage_node_cut<br>tests/test_check.py::test_extraction_catches_the_storage_node_cut<br>tests/test_strike.py::test_storage_node_cut_from_output_is_caught | Statement of work, section "CI must run this check (CI also damages copies)" |
| damage.lef-pin-moved | a LEF pin moved off its shape: the LEF check must fail |  | su_dynlat_1 | tests/test_check.py::test_lef_check_catches_a_pin_moved_off_its_shape | Statement of work, section "CI must run this check (CI also damages copies)" |
| damage.liberty-delay-halved | a Liberty delay halved (or doubled): the re-simulation check must fail |  | su_dynlat_1 | tests/test_liberty_bench.py::test_an_entry_doubled_or_halved_is_caught | Statement of work, section "CI must run this check (CI also damages copies)" |

## Sign-off limits

| row | requirement | values | cells | tests | source |
|---|---|---|---|---|---|
| limit.kit-drc | the kit's run_drc.py with --no_density reports zero errors on each cell and on its abutment array (the kit has no tap cells: each cell ties its own wells, as the kit's do) | errors = 0 |  | tests/test_check.py::test_check_command_passes_every_step | Statement of work, section "CI must run this check" |
| limit.lvs | the kit's KLayout LVS matches the hand-written CDL (its PASS line and every pin name) |  |  | tests/test_check.py::test_check_command_passes_every_step | Statement of work, section "CI must run this check" |
| limit.model-simulation | ngspice on the Magic-extracted netlist matches the Verilog model at every corner: each output sampled at the end of its period on the model's side of VDD/2 | corners = ['typ', 'slow', 'fast'] |  | tests/test_check.py::test_check_command_passes_every_step<br>tests/test_check.py::test_model_simulation_one_corner_just_past_half_vdd | Statement of work, section "CI must run this check" |
| limit.stated-swing | current-mode and HBT cells reach the stated swing; cells with no logic get a stated DC test | kinds = ['current-mode', 'hbt', 'no-logic'] |  | none | Statement of work, section "CI must run this check" |
| limit.xor | a KLayout XOR of the layers finds no cell of ours equal to a kit cell in any row orientation | layers = ['Activ', 'GatPoly', 'Metal1'] |  | tests/test_check.py::test_check_command_passes_every_step<br>tests/test_check.py::test_xor_finds_a_copied_kit_cell<br>tests/test_check.py::test_xor_one_layer_off_by_one_shape | Statement of work, section "CI must run this check" |
| limit.lef | the committed LEF equals the regenerated one and every pin lies on its Metal1.pin shapes |  |  | tests/test_check.py::test_check_command_passes_every_step<br>tests/test_check.py::test_lef_one_pin_off_by_one_nanometre | Statement of work, section "CI must run this check" |
| limit.liberty-regeneration | each committed Liberty figure lies within 1 % of a fresh characterisation, or 0.5 ps (an energy 0.05 fJ), whichever is larger | rel = 0.01; time_ps = 0.5; energy_fJ = 0.05 |  | tests/test_liberty.py::test_committed_liberty_matches_a_fresh_run<br>tests/test_liberty.py::test_regeneration_one_corner_just_past_its_limit | Statement of work, section "CI must run this check" |
| limit.resimulation | every Liberty entry type of a cell re-simulated by the tests' own bench lies within 5 % of its table, or 2 ps (an energy 0.5 fJ), whichever is larger | rel = 0.05; time_ps = 2.0; energy_fJ = 0.5 |  | tests/test_liberty_bench.py::test_every_entry_type_agrees_with_the_bench<br>tests/test_liberty.py::test_resimulation_gate_just_past_its_limits<br>tests/test_liberty_bench.py::test_resimulation_one_corner_just_past_its_limit<br>tests/test_liberty_bench.py::test_pin_capacitance_one_pin_just_past_its_limit | Statement of work, section "CI must run this check" |
| limit.verilog-delays | the Verilog view's delays and checks come from the Liberty files |  |  | tests/test_verilog_views.py::test_specify_values_are_the_liberty_values | Statement of work, section "CI must run this check" |
| limit.char-cost | characterisation runs at most this many ngspice processes per cell and corner | processes = 150 |  | tests/test_liberty.py::test_cost_is_within_budget_and_as_reported | library standard (characterisation cost) |
| limit.write-history | every delay, transition and energy of the Liberty is the worst over write histories: against each history the tests' bench takes on its own (the stored value settled since the DC point, and just written by a D edge one period of its own before), no table value lies below the bench's by more than 2 %, or 1 ps (an energy 0.1 fJ), whichever is larger | rel = 0.02; time_ps = 1.0; energy_fJ = 0.1 |  | tests/test_liberty_bench.py::test_every_entry_type_agrees_with_the_bench<br>tests/test_liberty_bench.py::test_history_one_corner_just_past_its_limit<br>tests/test_liberty_bench.py::test_a_table_from_the_favourable_history_is_caught<br>tests/test_liberty_bench.py::test_write_history_report_agrees_with_the_bench<br>tests/test_liberty_bench.py::test_settling_report_agrees_with_the_bench | library standard (write histories) |
| limit.settled-constraints | setup, hold and minimum pulse width are judged on a settled state: for each cell that restores its storage node, three points of each constraint table, re-judged with ten times the wait, lie within 1 % of the table or 1 ps, whichever is larger | rel = 0.01; time_ps = 1.0; wait_factor = 10 |  | tests/test_liberty_bench.py::test_constraints_stand_with_ten_times_the_wait<br>tests/test_liberty_bench.py::test_rejudging_one_table_just_past_its_limit | library standard (settled constraints) |
| limit.settled-constraints-dynamic | the constraint tables of a cell whose storage node floats in hold (su_dynlat_1) judged on a settled state: a write that leaves the node near its output inverter's threshold keeps Q between the rails while the node leaks, so the verdict moves with the wait (re-judged with ten times its 3 ns wait, points of su_dynlat_1's tables at every corner move by more than 1 % or 1 ps); a verdict that stands for such a node is still to be found |  | su_dynlat_1 | none | library standard (settled constraints) |
| limit.hold-leakage | a hold state's leakage is the worst VDD power over a hold of up to this long, or the retention time where shorter, by transient from the written state; the tests' bench reads every hold state at 1, 10 and 100 us within it | hold_us = 100 |  | tests/test_liberty_bench.py::test_every_entry_type_agrees_with_the_bench<br>tests/test_liberty.py::test_bench_settings_are_the_specification_values | library standard (hold leakage) |
| limit.pulse-swing | a minimum pulse width counts only a GATE pulse that reaches the rail (its 50 %-50 % width at least the 0-100 % ramp of its slew), at every slew of the table |  |  | tests/test_liberty_bench.py::test_every_entry_type_agrees_with_the_bench<br>tests/test_liberty.py::test_pulse_widths_reach_the_rail | library standard (minimum pulse width) |
| limit.kit-power-split | internal power in the kit's split (an arc's energy less the input pin's own, which the pin lists in every state): char's bench on sg13g2_dlhq_1's netlist reproduces the kit's internal_power tables within 5 % at three points per corner | rel = 0.05 |  | none | Facts about the kit's tools, as measured on kit cells, section "More measured facts" |
| limit.power-sum | OpenSTA's report_power, from the Liberty (the kit's for sg13g2_dlhq_1) and the activity of a fixed vector sequence, lies within 5 % of the energy ngspice draws from VDD for the same sequence | rel = 0.05 |  | tests/test_power.py::test_sta_power_adds_up_to_the_simulated_energy | library standard (power that adds up) |
| limit.dont-use | a cell whose state is dynamic, or a test-only cell, carries dont_use in the Liberty, with the reason; Yosys dfflibmap over the kit's Liberty and ours maps no latch of an RTL onto one |  |  | tests/test_liberty.py::test_synthesis_picks_no_dont_use_cell | library standard (dont_use) |
| limit.ci-two-cores | CI on a machine with two cores ends within this many minutes | minutes = 25 |  | none | library standard (characterisation cost) |
| limit.block | OpenROAD places and routes a block that uses every row cell; its merged GDS passes the kit's DRC and LVS, OpenSTA reads the Liberty files and finds no negative setup or hold slack at the corners named, and a gate-level simulation of the routed netlist matches the RTL | sta_corners = ['typ', 'slow']; slack_ns = 0.0; clock_period_ns = 5.0; derates = 0; spef_per_corner = 6_final.spef | su_sehlat_1, su_sehmst_1, su_slv2_1, su_esdff_1, su_dynlat_1 | tests/test_block.py::test_step_passes<br>tests/test_block.py::test_block_figures<br>tests/test_block.py::test_sta_one_corner_just_past_zero_slack | Statement of work, section "CI must run this check (for row cells, OpenSTA ... OpenROAD)" |
| limit.nokit | a run or a test that finds no ihp-sg13g2 kit fails with the word nokit |  |  | tests/test_kit.py::test_check_without_kit_says_nokit<br>tests/test_kit.py::test_tests_without_kit_fail_with_nokit | Statement of work, section "CI must run this check (A test of an unknown kit calls it nokit)" |
| limit.ci | CI runs the central cells and, for row cells, the routed block first, sequential cells with their Liberty arcs next, more cells only after these pass, and ends within this many minutes | minutes = 60 |  | tests/test_ci.py::test_ci_runs_in_the_statement_order_within_its_time | Statement of work, section "CI must run this check" |

## Design targets

| row | cell | figure | limit | corners | source |
|---|---|---|---|---|---|
| target.su_sehlat_1.ckq-rise | su_sehlat_1 | GATE->Q (CK-Q) rise at typ, datasheet point, extracted | <= 1.3 x 254 ps = 330.2 ps (sg13g2_dlhq_1 extracted GATE->Q rise at typ: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | typ | library standard (hardened latch delay) |
| target.su_sehlat_1.ckq-fall | su_sehlat_1 | GATE->Q (CK-Q) fall at typ, datasheet point, extracted | <= 1.3 x 265 ps = 344.5 ps (sg13g2_dlhq_1 extracted GATE->Q fall at typ: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | typ | library standard (hardened latch delay) |
| target.su_sehlat_1.area | su_sehlat_1 | area | <= 1.6 x 30.8448 um2 = 49.4 um2 (sg13g2_dlhq_1 area in the kit's LEF: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | typ | library standard (hardened latch area) |
| target.su_sehlat_1.hardness | su_sehlat_1 | hardness in hold (weakest of every single node each way its diffusions allow, clock nodes included, and every shared strike at the stated sharing length), at the first pulse shape of proof.strike | >= 10 x the smallest single-node upset charge of sg13g2_dlhq_1's storage nodes on the same bench, corner and pulse | typ, slow | library standard (hardness in hold) |

## Planted single-item cases

For each check over several corners, pins or layers: one item just past the limit while the rest pass, on each side of the limit and for each term of the verdict.

| row | check | items | cases | tests |
|---|---|---|---|---|
| planted.liberty-regeneration | limit.liberty-regeneration | the three corners | one figure of one corner 1.1 % above and below a fresh one (relative term) and 0.6 ps above and below (absolute term) fails, naming that corner and figure, while the other corners pass; 0.9 % and 0.4 ps pass | tests/test_liberty.py::test_regeneration_one_corner_just_past_its_limit |
| planted.resimulation | limit.resimulation | the three corners | one table value of one corner 5.5 % above and below the bench (relative term) and 2.4 ps above and below (absolute term) fails, naming that corner and entry, while the other corners pass; 4.5 % and 1.6 ps pass | tests/test_liberty_bench.py::test_resimulation_one_corner_just_past_its_limit |
| planted.model-simulation | limit.model-simulation | the three corners | one output sample of one corner 1 mV past VDD/2 against the model, once for a 0 and once for a 1 expected, fails naming that corner and period while the other corners pass; 1 mV on the model's side passes; a model defined in fewer than half the samples fails (the second term) | tests/test_check.py::test_model_simulation_one_corner_just_past_half_vdd |
| planted.lef-pins | limit.lef | the pins of a cell | one pin's rectangle 1 nm wider and 1 nm narrower than its Metal1.pin shape fails naming that pin while the other pins pass | tests/test_check.py::test_lef_one_pin_off_by_one_nanometre |
| planted.xor-layers | limit.xor | the layers Activ, GatPoly and Metal1 | a copy of a kit cell with a 1 nm shape added to, or cut from, one layer alone is not equal to it, while the unchanged copy is | tests/test_check.py::test_xor_one_layer_off_by_one_shape |
| planted.pin-capacitance | limit.resimulation | the input pins, rise and fall, at the three corners | one pin's capacitance at one corner 5.5 % above and below the bench fails naming that pin and corner while the others pass; 4.5 % passes | tests/test_liberty_bench.py::test_pin_capacitance_one_pin_just_past_its_limit |
| planted.block-sta | limit.block | the STA corners, setup and hold | one corner's worst setup or hold slack 1 ps below zero fails naming that corner and check while the rest pass; 1 ps above zero passes | tests/test_block.py::test_sta_one_corner_just_past_zero_slack |
| planted.write-history | limit.write-history | the three corners | one table value of one corner 2.2 % below one history of the bench (relative term) or 1.2 ps below (absolute term) fails, naming that corner, entry and history, while the other corners pass; 1.8 % and 0.8 ps below, or above, pass | tests/test_liberty_bench.py::test_history_one_corner_just_past_its_limit |
| planted.settled-constraints | limit.settled-constraints | the three re-judged points of a constraint table | one point set 1.1 % (relative term) or 1.1 ps (absolute term) above or below the boundary found with ten times the wait fails that point alone while the other two stand; 0.9 times stands | tests/test_liberty_bench.py::test_rejudging_one_table_just_past_its_limit |
| planted.power-sum | limit.power-sum | the three cells at the three corners | one cell's OpenSTA energy at one corner 5.5 % above or below its ngspice energy fails naming that cell and corner while the others pass; 4.5 % passes | tests/test_power.py::test_planted_totals_past_the_gate_fail_naming_their_cell |
