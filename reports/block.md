# The test block

`make block` (`python -m suhold block`): block/suhold_block.v through OpenROAD-flow-scripts (ihp-sg13g2), then the kit's DRC and LVS, OpenSTA and a gate-level simulation. Written by the run; figures of the last run.

| figure | value |
|---|---|
| cells (without fill) | 126 (2218 fill cells besides) |
| su_dynlat_1 instances | 6 |
| cell area | 2742 um2 |
| core / die | 104.6 x 102.1 um / 145 x 145 um |
| utilisation (cell area / core area) | 25.7 % |
| worst slack typ: setup / hold | 0.32 / 0.21 ns |
| worst slack slow: setup / hold | 0.37 / 0.33 ns |
| flow time | 67 s on 4 cores |

| check | result |
|---|---|
| flow | PASS: routed GDS in 67 s on 4 cores |
| drc | PASS: 0 violations in 6_final_suhold_block_full.lyrdb (68 s) |
| lvs | PASS: netlists match (204 nets, 76 devices, 55 pins, 126 subcircuits; 8 s) |
| sta | PASS: worst slack typ setup 0.32 / hold 0.21 ns, slow setup 0.37 / hold 0.33 ns; 6 latches timed |
| glsim | PASS: 2000 cycles, 5988 compares, 0 mismatches, seed 20261216 |

Cells: sg13g2_buf_1 22, sg13g2_buf_4 12, sg13g2_dfrbpq_1 35, sg13g2_inv_1 10, sg13g2_nor2b_1 6, sg13g2_xnor2_1 16, sg13g2_xor2_1 19, su_dynlat_1 6.

Clocks (block/constraint.sdc): clk, 5 ns, clocks the flops; phi, of the same period and high from 1.25 to 2.5 ns, opens latch i through phi & en[i]. A latch D path is timed against the opening edge of phi (OpenSTA: slack before any time borrowing).
Setup slack by path group, typ: asynchronous 3.16, gated clock 1.01, clk 1.88, phi 0.32 ns.
Setup slack by path group, slow: asynchronous 2.72, gated clock 0.87, clk 1.37, phi 0.37 ns.
