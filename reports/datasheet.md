# Suhold datasheet

Written by `python -m suhold char`; do not edit. Figures at input slew 96.6 ps (20-80 %, linear ramp), load 10 fF, delays 50 % to 50 %; setup and hold at 96.6 ps on D and GATE (index points of 0.0186, 0.0966, 0.3294 ns), on the passing side of a 14-step bisection, with Q within 10 % of its rail and the storage node (cell.toml storage_node) within 10 % of a rail.
Project cells: ngspice on the Magic-extracted netlist (views/lib). Kit reference, same bench: ngspice on the kit's CDL netlist, NOT extracted (wiring adds 10-28 % to the kit's CK-Q, KIT-NOTES). Kit Liberty: its tables interpolated at the same point.
Leakage: mean over the states (D, GATE, Q) of the kit's dlhq_1 Liberty, from .op; in hold the nodes a cell leaves floating (cell.toml hold_nodes) are clamped at the level they were written to and the clamps' power counted. Pin capacitance: the charge an input edge draws over its whole swing, divided by VDD, averaged over rise, fall and the other input's level (Miller charge included; it reads about 20 % above the kit Liberty on dlhq_1).

## su_dynlat_1

Plain dynamic latch: Q follows D while GATE = 1, holds on node S while GATE = 0

| figure | su_dynlat_1 typ | su_dynlat_1 slow | sg13g2_dlhq_1 typ, same bench | sg13g2_dlhq_1 slow, same bench | sg13g2_dlhq_1 typ, kit Liberty | sg13g2_dlhq_1 slow, kit Liberty |
|---|---|---|---|---|---|---|
| area (um2) | 12.70 | 12.70 | 30.84 | 30.84 | 30.84 | 30.84 |
| GATE->Q (CK-Q) rise (ps) | 136.0 | 200.6 | 203.9 | 304.4 | 211.0 | 315.2 |
| GATE->Q (CK-Q) fall (ps) | 176.0 | 263.3 | 207.0 | 311.6 | 217.7 | 329.3 |
| D->Q rise, transparent (ps) | 128.0 | 185.1 | 226.0 | 337.8 | 236.9 | 355.3 |
| D->Q fall, transparent (ps) | 141.8 | 207.2 | 199.5 | 299.4 | 212.2 | 317.8 |
| setup, D rising (ps) | 144.3 | 198.5 | 108.8 | 157.7 | 117.6 | 178.9 |
| setup, D falling (ps) | 94.8 | 134.9 | 37.9 | 62.6 | 44.7 | 74.3 |
| hold, D rising (ps) | -39.2 | -59.3 | -108.6 | -157.5 | -108.0 | -164.0 |
| hold, D falling (ps) | 18.1 | 17.8 | -37.7 | -62.4 | -35.6 | -60.2 |
| leakage, mean of states (pW) | 145 | 822 | 330 | 1680 | 369 | 1701 |
| pin capacitance D (fF) | 3.46 | 3.33 | 2.80 | 2.65 | 2.28 | 2.13 |
| pin capacitance GATE (fF) | 5.77 | 5.50 | 3.22 | 3.06 | 2.28 | 2.13 |

Sanity check of the bench on the kit netlist (KIT-NOTES reference table, CK-Q rise/fall ps):
- typ: this bench 204/207, KIT-NOTES 204/207
- slow: this bench 304/312, KIT-NOTES 304/312

Targets: none set for su_dynlat_1.

### Sign-off (su_dynlat_1; filled by `python -m suhold check`)

```
PASS  draw                   build/cells/su_dynlat_1.gds
PASS  template DRC           boundary, site grid, rails, pins, labels, ties: clean
PASS  kit DRC (cell)         run_drc.py --no_density: 0 errors
PASS  kit DRC (abutment)     self, flipped in x, mirrored row, beside sg13g2_inv_1: 0 errors
PASS  kit LVS                matches su_dynlat_1.cdl
PASS  Magic extraction       8 devices matched to the CDL, C parasitics kept
PASS  ngspice pex typ        32 vectors match su_dynlat_1.v (mos_tt, 1.2 V, 25 C)
PASS  ngspice pex slow       32 vectors match su_dynlat_1.v (mos_ss, 1.08 V, 125 C)
PASS  XOR vs kit cells       Activ, GatPoly, Metal1 differ from all 84 kit cells
PASS  LEF                    equals the regenerated LEF
```

### Critical charge per node (su_dynlat_1; filled by `python -m suhold qcrit`)

In hold, every internal node struck toward the rail opposite its level, whatever its diffusions touch: a node on p+ only (or n+ only) is also struck the way no particle can move it, so its lower figure may be unphysical. The paper's 1 pC is 1000 fC, the top of the search.

typ (from reports/qcrit_su_dynlat_1_typ.tsv):

| node | held | qcrit_fC | tr_ps | tf_ps |
|---|---|---|---|---|
| GN | 0 | >1000 | 5 | 50 |
| GN | 1 | >1000 | 5 | 50 |
| PM | 0 | 5.843 | 5 | 50 |
| PM | 1 | >1000 | 5 | 50 |
| S | 0 | 5.843 | 5 | 50 |
| S | 1 | 5.28 | 5 | 50 |
| NM | 0 | >1000 | 5 | 50 |
| NM | 1 | 5.28 | 5 | 50 |
| sg13g2_dlhq_1:qint | 0 | 12.41 | 5 | 50 |
| sg13g2_dlhq_1:qint | 1 | 8.601 | 5 | 50 |

slow (from reports/qcrit_su_dynlat_1_slow.tsv):

| node | held | qcrit_fC | tr_ps | tf_ps |
|---|---|---|---|---|
| GN | 0 | >1000 | 5 | 50 |
| GN | 1 | >1000 | 5 | 50 |
| PM | 0 | 5.14 | 5 | 50 |
| PM | 1 | >1000 | 5 | 50 |
| S | 0 | 5.14 | 5 | 50 |
| S | 1 | 4.687 | 5 | 50 |
| NM | 0 | >1000 | 5 | 50 |
| NM | 1 | 4.687 | 5 | 50 |
| sg13g2_dlhq_1:qint | 0 | 9.078 | 5 | 50 |
| sg13g2_dlhq_1:qint | 1 | 6.793 | 5 | 50 |


### Retention (su_dynlat_1, slow; filled by `python -m suhold qcrit`)

su_dynlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): 10.4 us (held 1, the worse; held 0: >1000 us).
Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.

## su_sehlat_1

Soft-error-hardened latch: Q follows D while GATE = 1, holds on PDH/NDH/DH while GATE = 0

| figure | su_sehlat_1 typ | su_sehlat_1 slow | sg13g2_dlhq_1 typ, same bench | sg13g2_dlhq_1 slow, same bench | sg13g2_dlhq_1 typ, kit Liberty | sg13g2_dlhq_1 slow, kit Liberty |
|---|---|---|---|---|---|---|
| area (um2) | 39.92 | 39.92 | 30.84 | 30.84 | 30.84 | 30.84 |
| GATE->Q (CK-Q) rise (ps) | 300.0 | 510.9 | 203.9 | 304.4 | 211.0 | 315.2 |
| GATE->Q (CK-Q) fall (ps) | 290.4 | 518.5 | 207.0 | 311.6 | 217.7 | 329.3 |
| D->Q rise, transparent (ps) | 320.6 | 546.7 | 226.0 | 337.8 | 236.9 | 355.3 |
| D->Q fall, transparent (ps) | 309.7 | 531.0 | 199.5 | 299.4 | 212.2 | 317.8 |
| setup, D rising (ps) | 202.1 | 369.1 | 108.8 | 157.7 | 117.6 | 178.9 |
| setup, D falling (ps) | 190.6 | 297.2 | 37.9 | 62.6 | 44.7 | 74.3 |
| hold, D rising (ps) | -156.9 | -210.2 | -108.6 | -157.5 | -108.0 | -164.0 |
| hold, D falling (ps) | -169.6 | -250.7 | -37.7 | -62.4 | -35.6 | -60.2 |
| leakage, mean of states (pW) | 416 | 2814 | 330 | 1680 | 369 | 1701 |
| pin capacitance D (fF) | 4.50 | 4.31 | 2.80 | 2.65 | 2.28 | 2.13 |
| pin capacitance GATE (fF) | 9.43 | 9.03 | 3.22 | 3.06 | 2.28 | 2.13 |

Sanity check of the bench on the kit netlist (KIT-NOTES reference table, CK-Q rise/fall ps):
- typ: this bench 204/207, KIT-NOTES 204/207
- slow: this bench 304/312, KIT-NOTES 304/312

| target | limit | measured (typ, extracted) | |
|---|---|---|---|
| CK-Q rise, extracted, typ | <= 330.2 ps (1.3 x sg13g2_dlhq_1 extracted 254 ps) | 300.0 ps | met |
| CK-Q fall, extracted, typ | <= 344.5 ps (1.3 x sg13g2_dlhq_1 extracted 265 ps) | 290.4 ps | met |
| area | <= 49.4 um2 (1.6 x sg13g2_dlhq_1 30.84 um2) | 39.9 um2 | met |

### Sign-off (su_sehlat_1; filled by `python -m suhold check`)

```
PASS  draw                   build/cells/su_sehlat_1.gds
PASS  template DRC           boundary, site grid, rails, pins, labels, ties: clean
PASS  kit DRC (cell)         run_drc.py --no_density: 0 errors
PASS  kit DRC (abutment)     self, flipped in x, mirrored row, beside sg13g2_inv_1: 0 errors
PASS  kit LVS                matches su_sehlat_1.cdl
PASS  Magic extraction       23 devices matched to the CDL, C parasitics kept
PASS  ngspice pex typ        32 vectors match su_sehlat_1.v (mos_tt, 1.2 V, 25 C)
PASS  ngspice pex slow       32 vectors match su_sehlat_1.v (mos_ss, 1.08 V, 125 C)
PASS  XOR vs kit cells       Activ, GatPoly, Metal1 differ from all 84 kit cells
PASS  LEF                    equals the regenerated LEF
```

### Critical charge per node (su_sehlat_1; filled by `python -m suhold qcrit`)

In hold, every internal node struck toward the rail opposite its level, whatever its diffusions touch: a node on p+ only (or n+ only) is also struck the way no particle can move it, so its lower figure may be unphysical. The paper's 1 pC is 1000 fC, the top of the search.

typ (from reports/qcrit_su_sehlat_1_typ.tsv):

| node | held | qcrit_fC | tr_ps | tf_ps |
|---|---|---|---|---|
| DB | 0 | >1000 | 5 | 50 |
| DB | 1 | >1000 | 5 | 50 |
| DD | 0 | >1000 | 5 | 50 |
| DD | 1 | >1000 | 5 | 50 |
| GN | 0 | >1000 | 5 | 50 |
| GN | 1 | >1000 | 5 | 50 |
| PDH | 0 | >1000 | 5 | 50 |
| PDH | 1 | 9.099 | 5 | 50 |
| NDH | 0 | 6.916 | 5 | 50 |
| NDH | 1 | >1000 | 5 | 50 |
| DH | 0 | >1000 | 5 | 50 |
| DH | 1 | >1000 | 5 | 50 |
| PS | 0 | >1000 | 5 | 50 |
| PS | 1 | 54.98 | 5 | 50 |
| NS | 0 | >1000 | 5 | 50 |
| NS | 1 | >1000 | 5 | 50 |
| sg13g2_dlhq_1:qint | 0 | 12.41 | 5 | 50 |
| sg13g2_dlhq_1:qint | 1 | 8.601 | 5 | 50 |

slow (from reports/qcrit_su_sehlat_1_slow.tsv):

| node | held | qcrit_fC | tr_ps | tf_ps |
|---|---|---|---|---|
| DB | 0 | >1000 | 5 | 50 |
| DB | 1 | >1000 | 5 | 50 |
| DD | 0 | >1000 | 5 | 50 |
| DD | 1 | >1000 | 5 | 50 |
| GN | 0 | >1000 | 5 | 50 |
| GN | 1 | >1000 | 5 | 50 |
| PDH | 0 | >1000 | 5 | 50 |
| PDH | 1 | 8.486 | 5 | 50 |
| NDH | 0 | 6.208 | 5 | 50 |
| NDH | 1 | >1000 | 5 | 50 |
| DH | 0 | >1000 | 5 | 50 |
| DH | 1 | >1000 | 5 | 50 |
| PS | 0 | >1000 | 5 | 50 |
| PS | 1 | 148.2 | 5 | 50 |
| NS | 0 | >1000 | 5 | 50 |
| NS | 1 | >1000 | 5 | 50 |
| sg13g2_dlhq_1:qint | 0 | 9.078 | 5 | 50 |
| sg13g2_dlhq_1:qint | 1 | 6.793 | 5 | 50 |


### Retention (su_sehlat_1, slow; filled by `python -m suhold qcrit`)

su_sehlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us).
Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.

## Block (filled by `python -m suhold block`)

### The test block

`make block` (`python -m suhold block`): block/suhold_block.v through OpenROAD-flow-scripts (ihp-sg13g2), then the kit's DRC and LVS, OpenSTA and a gate-level simulation. Written by the run; figures of the last run.

| figure | value |
|---|---|
| cells (without fill) | 145 (2068 fill cells besides) |
| our instances | 9: su_dynlat_1 6, su_sehlat_1 3 |
| cell area | 3280 um2 |
| core / die | 104.6 x 102.1 um / 145 x 145 um |
| utilisation (cell area / core area) | 30.7 % |
| worst slack typ: setup / hold | 0.29 / 0.20 ns |
| worst slack slow: setup / hold | 0.33 / 0.32 ns |
| flow time | 85 s on 4 cores |

| check | result |
|---|---|
| flow | PASS: routed GDS in 85 s on 4 cores |
| drc | PASS: 0 violations in 6_final_suhold_block_full.lyrdb (57 s) |
| lvs | PASS: netlists match (236 nets, 92 devices, 60 pins, 145 subcircuits; 8 s) |
| sta | PASS: worst slack typ setup 0.29 / hold 0.20 ns, slow setup 0.33 / hold 0.32 ns; 9 latches timed |
| glsim | PASS: 2000 cycles, 5988 compares, 0 mismatches, seed 20261216 |

Cells: sg13g2_buf_1 24, sg13g2_buf_4 12, sg13g2_dfrbpq_1 40, sg13g2_inv_1 5, sg13g2_nor2b_1 9, sg13g2_xnor2_1 26, sg13g2_xor2_1 20, su_dynlat_1 6, su_sehlat_1 3.

Clocks (block/constraint.sdc): clk, 5 ns, clocks the flops; phi, of the same period and high from 1.25 to 2.5 ns, opens latch i through phi & en[i]. A latch D path is timed against the opening edge of phi (OpenSTA: slack before any time borrowing).
Setup slack by path group, typ: asynchronous 3.34, gated clock 0.98, clk 1.59, phi 0.29 ns.
Setup slack by path group, slow: asynchronous 2.99, gated clock 0.83, clk 0.83, phi 0.33 ns.
