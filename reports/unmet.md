# Unmet list

Every row of the specification (spec.toml, rendered in SPEC.md) that is not yet built or not met, with what is missing or what was measured. CI prints it on every run; no release is cut while it holds a row. Written by `python -m suhold unmet` (and by `char` and `qcrit`) from the evidence in the project: each cell's folder, check report, Liberty files and the routed block; the tests each row names; the figures measured.

| spec row | requirement | release | status | missing or measured |
|---|---|---|---|---|
| cell.su_sehmst_1 | su_sehmst_1 (latch, row): improved master latch: the SEH latch with six added devices that tie PD, ND, PDH and NDH to a rail in hold | first | not built | no folder cells/su_sehmst_1; no check report (check_su_sehmst_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_slv2_1 | su_slv2_1 (latch, row): proposed-II slave latch: feedback pair driven from Q, N10/P11 drains on the P1/N1 side, CNF splits it for scan shift | first | not built | no folder cells/su_slv2_1; no check report (check_su_slv2_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_esdff_1 | su_esdff_1 (flip-flop, row): enhanced-scan flip-flop: selector (D or SI), su_sehmst_1 as master, su_slv2_1 as slave | first | not built | no folder cells/su_esdff_1; no check report (check_su_esdff_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_slva_1 | su_slva_1 (latch, test-only): type-A slave latch, drawn only to reproduce the paper's argument against it | first | not built | no folder cells/su_slva_1; no check report (check_su_slva_1.txt) |
| cell.su_slv1_1 | su_slv1_1 (latch, row): proposed-I slave latch: N10/P11 drains on DH | next | not built | no folder cells/su_slv1_1; no check report (check_su_slv1_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_esdff_2 | su_esdff_2 (flip-flop, row): su_esdff_1 at drive strength 2 (the _2 suffix as in the kit's names) | next | not built | no folder cells/su_esdff_2; no check report (check_su_esdff_2.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_esdffr_1 | su_esdffr_1 (flip-flop, row): enhanced-scan flip-flop with an active-low reset (RESET_B, as the kit names it) | next | not built | no folder cells/su_esdffr_1; no check report (check_su_esdffr_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_dynlat_2 | su_dynlat_2 (latch, row): su_dynlat_1 at drive strength 2 | next | not built | no folder cells/su_dynlat_2; no check report (check_su_dynlat_2.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_dynlatn_1 | su_dynlatn_1 (latch, row): dynamic latch transparent while GATE_N = 0 (GATE_N as the kit names a low enable) | next | not built | no folder cells/su_dynlatn_1; no check report (check_su_dynlatn_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_domand2_1 | su_domand2_1 (domino, row): domino AND2 with a keeper: precharge while CLK = 0, evaluate while CLK = 1 | next | not built | no folder cells/su_domand2_1; no check report (check_su_domand2_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_domor2_1 | su_domor2_1 (domino, row): domino OR2 with a keeper: precharge while CLK = 0, evaluate while CLK = 1 | next | not built | no folder cells/su_domor2_1; no check report (check_su_domor2_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| cell.su_tlssd_1 | su_tlssd_1 (tri-state, row): tri-state level-sensitive scan latch: system clock C, shift clocks A and B, scan input I, outputs L1 and L2 (the paper's names) | next | not built | no folder cells/su_tlssd_1; no check report (check_su_tlssd_1.txt); not in the typ Liberty file; not in the slow Liberty file; not in the fast Liberty file; not in the routed block |
| proof.droop | after a strike on PDH in hold, the type-A slave su_slva_1 shows DH drooping and su_slv2_1 does not | first | not built | needs su_slva_1 (not built); needs su_slv2_1 (not built); no test tests/test_droop.py::test_type_a_droops_after_a_pdh_strike_and_slv2_holds |
| proof.strike | double-exponential current pulses on every node, each way its diffusions allow; critical charge per node, pairs by diffusion with their wells and spacing, charge shared by distance, and one hardness figure per cell in the datasheet beside the kit reference's; the paper's 1 pC compared, never a pass mark | first | not built | needs su_sehmst_1 (not built); needs su_slv2_1 (not built); needs su_esdff_1 (not built) |
| proof.matched-delays | CK-Q for D rising and D falling at both corners after extraction; the rise/fall mismatch and the delay shift per 10 mV of VDD ripple stated, with their limits fixed in the datasheet | first | not built | needs su_sehmst_1 (not built); needs su_slv2_1 (not built); needs su_esdff_1 (not built); no test tests/test_matched_delays.py::test_ckq_mismatch_and_ripple_shift_within_their_limits |
| proof.monte-carlo | slow-corner Monte Carlo of CK-Q mismatch through a make target | next | not built | needs su_esdff_1 (not built); no test tests/test_monte_carlo.py::test_make_target_reports_the_slow_ckq_mismatch |
| fault.slv2-drains-on-dh | in su_slv2_1, the N10/P11 drains moved onto DH (the proposed-I variant): LVS must fail | first | not built | needs su_slv2_1 (not built); no test tests/test_slv2.py::test_lvs_catches_n10_p11_drains_moved_onto_dh |
| fault.esdff-d-si-swapped | D and SI swapped on su_esdff_1: the gate-level test must fail | first | not built | needs su_esdff_1 (not built); no test tests/test_esdff.py::test_gate_level_test_catches_d_and_si_swapped |
| fault.pdh-tie-removed | the device tying PDH to VDD in hold removed: the hold-strike bench must fail | first | not built | needs su_sehmst_1 (not built); no test tests/test_sehmst.py::test_hold_strike_bench_catches_the_pdh_tie_removed |
| limit.settled-constraints-dynamic | the constraint tables of a cell whose storage node floats in hold (su_dynlat_1) judged on a settled state: a write that leaves the node near its output inverter's threshold keeps Q between the rails while the node leaks, so the verdict moves with the wait (re-judged with ten times its 3 ns wait, points of su_dynlat_1's tables at every corner move by more than 1 % or 1 ps); a verdict that stands for such a node is still to be found | first | not built | no test named |
| limit.kit-power-split | internal power in the kit's split (an arc's energy less the input pin's own, which the pin lists in every state): char's bench on sg13g2_dlhq_1's netlist reproduces the kit's internal_power tables within 5 % at three points per corner | first | not built | no test named |
| limit.ci-two-cores | CI on a machine with two cores ends within this many minutes | first | not built | no test named |
| limit.block | OpenROAD places and routes a block that uses every row cell; its merged GDS passes the kit's DRC and LVS, OpenSTA reads the Liberty files and finds no negative setup or hold slack at the corners named, and a gate-level simulation of the routed netlist matches the RTL | first | not built | needs su_sehmst_1 (not built); needs su_slv2_1 (not built); needs su_esdff_1 (not built) |
| limit.ci | CI runs the central cells and, for row cells, the routed block first, sequential cells with their Liberty arcs next, more cells only after these pass, and ends within this many minutes | first | not built | no test tests/test_ci.py::test_ci_runs_in_the_statement_order_within_its_time |
