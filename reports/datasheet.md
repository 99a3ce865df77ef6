# Suhold datasheet

Written by `python -m suhold char`; do not edit. Corners: typ = mos_tt, 1.2 V, 25 C; slow = mos_ss, 1.08 V, 125 C; fast = mos_ff, 1.32 V, -40 C. Figures at input slew 96.6 ps (20-80 %, linear ramp), load 10 fF, delays 50 % to 50 %, transitions 20-80 %. Setup, hold and the minimum GATE high pulse are interpolated at 96.6 ps in their tables (index 0.0186, 0.51636, 1.263, 2.5074 ns), as in the kit's; each table value is the passing side of a search whose last bracket is narrower than max(0.2 ps, 0.2 %), passing meaning Q within 10 % of its rail and the storage node (cell.toml storage_node) within 10 % of a rail, 3 ns after the last edge.
Project cells: ngspice on the Magic-extracted netlist (views/lib). Kit reference, same bench: ngspice on the kit's CDL netlist, NOT extracted (wiring adds 10-28 % to the kit's CK-Q: "Facts about the kit's tools", section "Magic extraction and netgen"). Kit Liberty: its tables interpolated at the same point.
Internal energy: what VDD delivers from the input edge until the next event, less the static power over that time and, when Q rises, less load x VDD^2 (the load's switching energy, which a power tool adds itself), as the kit's tables count it.
Leakage: mean over the states (D, GATE, Q) of the kit's dlhq_1 Liberty, from .op; in hold the nodes a cell leaves floating (cell.toml hold_nodes) are clamped at the level they were written to and the clamps' power counted. Pin capacitance: the charge an input edge draws over its whole swing, divided by VDD, averaged over rise, fall and the other input's level (Miller charge included; it reads about 20 % above the kit Liberty on dlhq_1).

## su_dynlat_1

Plain dynamic latch: Q follows D while GATE = 1, holds on node S while GATE = 0

| figure | su_dynlat_1 typ | su_dynlat_1 slow | su_dynlat_1 fast | sg13g2_dlhq_1 typ, same bench | sg13g2_dlhq_1 slow, same bench | sg13g2_dlhq_1 fast, same bench | sg13g2_dlhq_1 typ, kit Liberty | sg13g2_dlhq_1 slow, kit Liberty | sg13g2_dlhq_1 fast, kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| area (um2) | 12.70 | 12.70 | 12.70 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 |
| GATE->Q (CK-Q) rise (ps) | 135.2 | 199.4 | 96.2 | 203.7 | 304.1 | 140.4 | 211.0 | 315.2 | 144.5 |
| GATE->Q (CK-Q) fall (ps) | 175.9 | 263.2 | 119.3 | 206.8 | 311.4 | 144.8 | 217.7 | 329.3 | 151.3 |
| D->Q rise, transparent (ps) | 128.0 | 185.0 | 93.9 | 225.9 | 337.7 | 154.0 | 236.9 | 355.3 | 160.8 |
| D->Q fall, transparent (ps) | 141.8 | 207.2 | 100.5 | 199.6 | 299.7 | 138.9 | 212.2 | 317.8 | 146.9 |
| setup, D rising (ps) | 141.1 | 200.8 | 105.1 | 108.4 | 157.6 | 76.4 | 117.6 | 178.9 | 80.4 |
| setup, D falling (ps) | 104.9 | 153.9 | 72.4 | 37.3 | 62.3 | 24.0 | 44.7 | 74.3 | 29.9 |
| hold, D rising (ps) | -30.6 | -45.6 | -16.4 | -108.2 | -157.4 | -76.2 | -108.0 | -164.0 | -73.3 |
| hold, D falling (ps) | 16.1 | 18.2 | 15.7 | -37.1 | -62.1 | -23.8 | -35.6 | -60.2 | -25.0 |
| minimum GATE high pulse (ps) | 174.0 | 240.1 | 135.0 | 118.2 | 146.9 | 101.0 | 200.8 | 235.9 | 179.2 |
| internal energy, GATE->Q rise (fJ) | 7.50 | 6.18 | 9.34 | 17.37 | 13.96 | 21.73 | 12.38 | 9.35 | 15.92 |
| internal energy, GATE->Q fall (fJ) | 11.32 | 9.02 | 14.31 | 18.21 | 14.55 | 22.81 | 13.69 | 10.36 | 17.60 |
| leakage, mean of states (pW) | 145 | 822 | 233 | 330 | 1680 | 638 | 369 | 1701 | 748 |
| pin capacitance D (fF) | 3.07 | 2.97 | 3.19 | 2.80 | 2.65 | 2.95 | 2.28 | 2.13 | 2.47 |
| pin capacitance GATE (fF) | 5.77 | 5.51 | 6.07 | 3.22 | 3.06 | 3.40 | 2.28 | 2.13 | 2.48 |

Sanity check of the bench on the kit netlist (CK-Q rise/fall ps; the kit reference figures of "Facts about the kit's tools", section "Kit reference figures"):
- typ: this bench 204/207, kit reference figures 204/207
- slow: this bench 304/311, kit reference figures 304/312
- fast: this bench 140/145, kit reference figures none

Hold-state leakage: su_dynlat_1 leaves S floating in hold; the hold states' leakage (Liberty `when` with GATE low) is valid only up to the retention time, after which the node has drifted and the cell draws more (or has lost its state). Retention, by corner (written by `python -m suhold char`):

- typ: su_dynlat_1 retention at typ (mos_tt, 1.2 V, 25 C, pex netlist): 154 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.
- slow: su_dynlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): 10.4 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.
- fast: su_dynlat_1 retention at fast (mos_ff, 1.32 V, -40 C, pex netlist): 269 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.

Targets: the specification sets none for su_dynlat_1.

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
PASS  ngspice pex fast       32 vectors match su_dynlat_1.v (mos_ff, 1.32 V, -40 C)
PASS  XOR vs kit cells       Activ, GatPoly, Metal1 differ from all 84 kit cells
PASS  LEF                    equals the regenerated LEF
```

### Strike in hold (su_dynlat_1; filled by `python -m suhold qcrit`)

Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow (p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its other rail, 10 ns after the pulse start; glitch: Q crossed VDD/2 in that window (a floating node left just past half-way can upset below the glitch charge). Figures in fC for tr/tf = 5/50 ps, 10/200 ps; '>2000': nothing flips up to 2 pC. The paper's 1 pC (1000 fC) is shown beside each, never a pass mark. The window is 50 times the longer pulse's tf; near the critical charge a run may linger about half-way for most of it (the state resolves slowly there), so a figure is the charge that leaves the state wrong at the window's end.

Smallest upset charge, 5/50 ps: typ 4.335 fC (PM up, held 1); slow 3.86 fC (PM up, held 1).
Smallest glitch charge, 5/50 ps: typ 5.98 fC (PM up, held 1); slow 5.223 fC (PM up, held 1).
The kit's sg13g2_dlhq_1 on this bench, upset: typ 10.13 fC (qint down, held 1); slow 8.149 fC (qint down, held 1).

typ (reports/qcrit_su_dynlat_1_typ.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 5/50 upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 1 | 23.05 | 24.9 | 59.61 | 61.96 | below |
| PM | p | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| PM | p | up | 1 | 4.335 | 5.98 | 4.335 | 5.994 | below |
| S | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| S | pn | up | 1 | 4.335 | 5.98 | 4.335 | 5.994 | below |
| S | pn | down | 0 | 4.431 | 6.053 | 4.42 | 6.082 | below |
| S | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| NM | n | down | 0 | 4.42 | 6.053 | 4.42 | 6.082 | below |
| NM | n | down | 1 | >2000 | >2000 | >2000 | >2000 | above |

slow (reports/qcrit_su_dynlat_1_slow.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 5/50 upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 1 | 16.35 | 17.84 | 38.48 | 40.09 | below |
| PM | p | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| PM | p | up | 1 | 3.86 | 5.223 | 3.86 | 5.235 | below |
| S | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| S | pn | up | 1 | 3.87 | 5.223 | 3.86 | 5.235 | below |
| S | pn | down | 0 | 4.003 | 5.402 | 4.003 | 5.429 | below |
| S | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| NM | n | down | 0 | 4.003 | 5.402 | 3.993 | 5.429 | below |
| NM | n | down | 1 | >2000 | >2000 | >2000 | >2000 | above |

Node pairs: the smallest distance between the two nets' source/drain diffusion (Activ of their transistors' S/D terminals, from the kit LVS's cross-reference of the layout), and the critical charge when both are struck at once with equal charge, each in an allowed direction (charge per node).

typ (reports/pairs_su_dynlat_1_typ.tsv):

| pair | spacing (um) | directions | held | upset 5/50 | upset 10/200 |
|---|---|---|---|---|---|
| S-GN | 0.950 | up/up | 0 | >2000 | >2000 |
| S-GN | 0.950 | up/up | 1 | 4.335 | 4.335 |
| S-GN | 0.950 | up/down | 0 | >2000 | >2000 |
| S-GN | 0.950 | up/down | 1 | 4.335 | 4.335 |
| S-GN | 0.950 | down/up | 0 | 4.442 | 4.431 |
| S-GN | 0.950 | down/up | 1 | >2000 | >2000 |
| S-GN | 0.950 | down/down | 0 | 4.409 | 4.409 |
| S-GN | 0.950 | down/down | 1 | >2000 | >2000 |
| S-PM | 0.130 | up/up | 0 | >2000 | >2000 |
| S-PM | 0.130 | up/up | 1 | 2.166 | 2.166 |
| S-PM | 0.130 | down/up | 0 | 9.285 | 9.285 |
| S-PM | 0.130 | down/up | 1 | >2000 | >2000 |
| S-NM | 0.130 | up/down | 0 | >2000 | >2000 |
| S-NM | 0.130 | up/down | 1 | 9.152 | 9.285 |
| S-NM | 0.130 | down/down | 0 | 2.214 | 2.208 |
| S-NM | 0.130 | down/down | 1 | >2000 | >2000 |

slow (reports/pairs_su_dynlat_1_slow.tsv):

| pair | spacing (um) | directions | held | upset 5/50 | upset 10/200 |
|---|---|---|---|---|---|
| S-GN | 0.950 | up/up | 0 | >2000 | >2000 |
| S-GN | 0.950 | up/up | 1 | 3.87 | 3.86 |
| S-GN | 0.950 | up/down | 0 | >2000 | >2000 |
| S-GN | 0.950 | up/down | 1 | 3.87 | 3.86 |
| S-GN | 0.950 | down/up | 0 | 4.013 | 4.013 |
| S-GN | 0.950 | down/up | 1 | >2000 | >2000 |
| S-GN | 0.950 | down/down | 0 | 3.993 | 3.993 |
| S-GN | 0.950 | down/down | 1 | >2000 | >2000 |
| S-PM | 0.130 | up/up | 0 | >2000 | >2000 |
| S-PM | 0.130 | up/up | 1 | 1.933 | 1.933 |
| S-PM | 0.130 | down/up | 0 | 8.288 | 8.328 |
| S-PM | 0.130 | down/up | 1 | >2000 | >2000 |
| S-NM | 0.130 | up/down | 0 | >2000 | >2000 |
| S-NM | 0.130 | up/down | 1 | 8.051 | 8.268 |
| S-NM | 0.130 | down/down | 0 | 2 | 2 |
| S-NM | 0.130 | down/down | 1 | >2000 | >2000 |

Floating nodes in hold: nets that a 10 nA probe toward the other rail moves more than half-way there within 1 us (by simulation; D opposite).

- typ, storing 0: PM, S, NM
- typ, storing 1: PM, S, NM
- slow, storing 0: PM, S, NM
- slow, storing 1: PM, S, NM

Tolerated disturbance: the longest time a storage node may be held at the rail a strike can push it to (through 10 ohm) and then released, without an upset.

- typ, S held up while storing 1 (from -0.273 V): <1 ps
- typ, S held down while storing 0 (from 1.524 V): <1 ps
- slow, S held up while storing 1 (from -0.228 V): <1 ps
- slow, S held down while storing 0 (from 1.370 V): <1 ps

## su_sehlat_1

Soft-error-hardened latch: Q follows D while GATE = 1, holds on PDH/NDH/DH while GATE = 0

| figure | su_sehlat_1 typ | su_sehlat_1 slow | su_sehlat_1 fast | sg13g2_dlhq_1 typ, same bench | sg13g2_dlhq_1 slow, same bench | sg13g2_dlhq_1 fast, same bench | sg13g2_dlhq_1 typ, kit Liberty | sg13g2_dlhq_1 slow, kit Liberty | sg13g2_dlhq_1 fast, kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| area (um2) | 39.92 | 39.92 | 39.92 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 |
| GATE->Q (CK-Q) rise (ps) | 299.1 | 508.0 | 178.5 | 203.7 | 304.1 | 140.4 | 211.0 | 315.2 | 144.5 |
| GATE->Q (CK-Q) fall (ps) | 289.9 | 517.4 | 159.1 | 206.8 | 311.4 | 144.8 | 217.7 | 329.3 | 151.3 |
| D->Q rise, transparent (ps) | 320.6 | 546.7 | 193.1 | 225.9 | 337.7 | 154.0 | 236.9 | 355.3 | 160.8 |
| D->Q fall, transparent (ps) | 309.3 | 529.2 | 182.7 | 199.6 | 299.7 | 138.9 | 212.2 | 317.8 | 146.9 |
| setup, D rising (ps) | 179.7 | 318.9 | 120.2 | 108.4 | 157.6 | 76.4 | 117.6 | 178.9 | 80.4 |
| setup, D falling (ps) | 158.8 | 269.7 | 99.7 | 37.3 | 62.3 | 24.0 | 44.7 | 74.3 | 29.9 |
| hold, D rising (ps) | -152.3 | -206.7 | -114.2 | -108.2 | -157.4 | -76.2 | -108.0 | -164.0 | -73.3 |
| hold, D falling (ps) | -136.5 | -221.2 | -84.3 | -37.1 | -62.1 | -23.8 | -35.6 | -60.2 | -25.0 |
| minimum GATE high pulse (ps) | 216.8 | 341.0 | 139.1 | 118.2 | 146.9 | 101.0 | 200.8 | 235.9 | 179.2 |
| internal energy, GATE->Q rise (fJ) | 19.97 | 15.73 | 25.73 | 17.37 | 13.96 | 21.73 | 12.38 | 9.35 | 15.92 |
| internal energy, GATE->Q fall (fJ) | 15.44 | 12.19 | 19.37 | 18.21 | 14.55 | 22.81 | 13.69 | 10.36 | 17.60 |
| leakage, mean of states (pW) | 416 | 2814 | 537 | 330 | 1680 | 638 | 369 | 1701 | 748 |
| pin capacitance D (fF) | 4.50 | 4.31 | 4.71 | 2.80 | 2.65 | 2.95 | 2.28 | 2.13 | 2.47 |
| pin capacitance GATE (fF) | 9.40 | 9.00 | 9.83 | 3.22 | 3.06 | 3.40 | 2.28 | 2.13 | 2.48 |

Sanity check of the bench on the kit netlist (CK-Q rise/fall ps; the kit reference figures of "Facts about the kit's tools", section "Kit reference figures"):
- typ: this bench 204/207, kit reference figures 204/207
- slow: this bench 304/311, kit reference figures 304/312
- fast: this bench 140/145, kit reference figures none

Hold-state leakage: su_sehlat_1 leaves PDH, NDH floating in hold; the hold states' leakage (Liberty `when` with GATE low) is valid only up to the retention time, after which the node has drifted and the cell draws more (or has lost its state). Retention, by corner (written by `python -m suhold char`):

- typ: su_sehlat_1 retention at typ (mos_tt, 1.2 V, 25 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.
- slow: su_sehlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.
- fast: su_sehlat_1 retention at fast (mos_ff, 1.32 V, -40 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.

| target (spec row) | limit | measured | |
|---|---|---|---|
| GATE->Q (CK-Q) rise at typ, datasheet point, extracted (target.su_sehlat_1.ckq-rise) | <= 1.3 x 254 ps = 330.2 ps (sg13g2_dlhq_1 extracted GATE->Q rise at typ: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | 299.1 ps | met |
| GATE->Q (CK-Q) fall at typ, datasheet point, extracted (target.su_sehlat_1.ckq-fall) | <= 1.3 x 265 ps = 344.5 ps (sg13g2_dlhq_1 extracted GATE->Q fall at typ: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | 289.9 ps | met |
| area (target.su_sehlat_1.area) | <= 1.6 x 30.8448 um2 = 49.4 um2 (sg13g2_dlhq_1 area in the kit's LEF: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | 39.9 um2 | met |
| smallest upset charge in hold, any internal node, 5/50 ps, typ (target.su_sehlat_1.qcrit-hold) | >= 2000 fC | 34.0 fC (GN struck down, held 1) | NOT MET (reports/unmet.md) |
| smallest upset charge in hold, any internal node, 5/50 ps, slow (target.su_sehlat_1.qcrit-hold) | >= 2000 fC | 24.7 fC (GN struck down, held 1) | NOT MET (reports/unmet.md) |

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
PASS  ngspice pex fast       32 vectors match su_sehlat_1.v (mos_ff, 1.32 V, -40 C)
PASS  XOR vs kit cells       Activ, GatPoly, Metal1 differ from all 84 kit cells
PASS  LEF                    equals the regenerated LEF
```

### Strike in hold (su_sehlat_1; filled by `python -m suhold qcrit`)

Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow (p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its other rail, 10 ns after the pulse start; glitch: Q crossed VDD/2 in that window (a floating node left just past half-way can upset below the glitch charge). Figures in fC for tr/tf = 5/50 ps, 10/200 ps; '>2000': nothing flips up to 2 pC. The paper's 1 pC (1000 fC) is shown beside each, never a pass mark. The window is 50 times the longer pulse's tf; near the critical charge a run may linger about half-way for most of it (the state resolves slowly there), so a figure is the charge that leaves the state wrong at the window's end.

Smallest upset charge, 5/50 ps: typ 34.02 fC (GN down, held 1); slow 24.66 fC (GN down, held 1).
Smallest glitch charge, 5/50 ps: typ 26.58 fC (DH down, held 0); slow 17.08 fC (DH down, held 0).
The kit's sg13g2_dlhq_1 on this bench, upset: typ 10.13 fC (qint down, held 1); slow 8.149 fC (qint down, held 1).

typ (reports/qcrit_su_sehlat_1_typ.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 5/50 upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|
| DB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DB | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 1 | 34.02 | 37.29 | 82.81 | 86.5 | below |
| PDH | p | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| PDH | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| NDH | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| NDH | n | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DH | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DH | pn | up | 1 | >2000 | 30.58 | >2000 | 79.1 | above |
| DH | pn | down | 0 | >2000 | 26.58 | >2000 | 68.91 | above |
| DH | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| PS | p | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| PS | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| NS | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| NS | n | down | 1 | >2000 | >2000 | >2000 | >2000 | above |

slow (reports/qcrit_su_sehlat_1_slow.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 5/50 upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|
| DB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DB | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DD | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GN | pn | down | 1 | 24.66 | 31.18 | 54.24 | 58.47 | below |
| PDH | p | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| PDH | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| NDH | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| NDH | n | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| DH | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| DH | pn | up | 1 | >2000 | 23.44 | >2000 | 57.21 | above |
| DH | pn | down | 0 | >2000 | 17.08 | >2000 | 39.52 | above |
| DH | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| PS | p | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| PS | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| NS | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| NS | n | down | 1 | >2000 | >2000 | >2000 | >2000 | above |

Node pairs: the smallest distance between the two nets' source/drain diffusion (Activ of their transistors' S/D terminals, from the kit LVS's cross-reference of the layout), and the critical charge when both are struck at once with equal charge, each in an allowed direction (charge per node).

typ (reports/pairs_su_sehlat_1_typ.tsv):

| pair | spacing (um) | directions | held | upset 5/50 | upset 10/200 |
|---|---|---|---|---|---|
| PDH-NDH | 0.920 | up/down | 0 | >2000 | >2000 |
| PDH-NDH | 0.920 | up/down | 1 | >2000 | >2000 |
| PDH-DH | 1.780 | up/up | 0 | >2000 | >2000 |
| PDH-DH | 1.780 | up/up | 1 | >2000 | >2000 |
| PDH-DH | 1.780 | up/down | 0 | 6.571 | 7.671 |
| PDH-DH | 1.780 | up/down | 1 | >2000 | >2000 |
| NDH-DH | 1.300 | down/up | 0 | >2000 | >2000 |
| NDH-DH | 1.300 | down/up | 1 | 6.477 | 7.634 |
| NDH-DH | 1.300 | down/down | 0 | >2000 | >2000 |
| NDH-DH | 1.300 | down/down | 1 | >2000 | >2000 |

slow (reports/pairs_su_sehlat_1_slow.tsv):

| pair | spacing (um) | directions | held | upset 5/50 | upset 10/200 |
|---|---|---|---|---|---|
| PDH-NDH | 0.920 | up/down | 0 | >2000 | >2000 |
| PDH-NDH | 0.920 | up/down | 1 | >2000 | >2000 |
| PDH-DH | 1.780 | up/up | 0 | >2000 | >2000 |
| PDH-DH | 1.780 | up/up | 1 | >2000 | >2000 |
| PDH-DH | 1.780 | up/down | 0 | 5.376 | 6.156 |
| PDH-DH | 1.780 | up/down | 1 | >2000 | >2000 |
| NDH-DH | 1.300 | down/up | 0 | >2000 | >2000 |
| NDH-DH | 1.300 | down/up | 1 | 5.656 | 6.477 |
| NDH-DH | 1.300 | down/down | 0 | >2000 | >2000 |
| NDH-DH | 1.300 | down/down | 1 | >2000 | >2000 |

Floating nodes in hold: nets that a 10 nA probe toward the other rail moves more than half-way there within 1 us (by simulation; D opposite).

- typ, storing 0: NDH, NS
- typ, storing 1: PDH, PS
- slow, storing 0: NDH, NS
- slow, storing 1: PDH, PS

Tolerated disturbance: the longest time a storage node may be held at the rail a strike can push it to (through 10 ohm) and then released, without an upset.

- typ, PDH held up while storing 0 (from 0.365 V): 17.82 us
- typ, NDH held down while storing 1 (from 0.894 V): 18.91 us
- typ, DH held up while storing 1 (from -0.000 V): 28.17 us
- typ, DH held down while storing 0 (from 1.200 V): 26.08 us
- slow, PDH held up while storing 0 (from 0.344 V): 8.344 us
- slow, NDH held down while storing 1 (from 0.870 V): 2.431 us
- slow, DH held up while storing 1 (from -0.000 V): 9.105 us
- slow, DH held down while storing 0 (from 1.080 V): 2.271 us

## sg13g2_dlhq_1 (kit reference cell)

### Strike in hold (sg13g2_dlhq_1; filled by `python -m suhold qcrit`)

Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow (p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its other rail, 10 ns after the pulse start; glitch: Q crossed VDD/2 in that window (a floating node left just past half-way can upset below the glitch charge). Figures in fC for tr/tf = 5/50 ps, 10/200 ps; '>2000': nothing flips up to 2 pC. The paper's 1 pC (1000 fC) is shown beside each, never a pass mark. The window is 50 times the longer pulse's tf; near the critical charge a run may linger about half-way for most of it (the state resolves slowly there), so a figure is the charge that leaves the state wrong at the window's end.

Smallest upset charge, 5/50 ps: typ 10.13 fC (qint down, held 1); slow 8.149 fC (qint down, held 1).
Smallest glitch charge, 5/50 ps: typ 10.13 fC (qint down, held 1); slow 8.149 fC (qint down, held 1).

typ (reports/qcrit_sg13g2_dlhq_1_typ.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 5/50 upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|
| qint_b | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| qint_b | pn | up | 1 | 40.58 | 34.93 | 92.11 | 89.04 | below |
| qint_b | pn | down | 0 | 41.58 | 28.1 | 78.15 | 68.25 | below |
| qint_b | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| qint | pn | up | 0 | 14.21 | 14.21 | 28.44 | 28.44 | below |
| qint | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| qint | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| qint | pn | down | 1 | 10.13 | 10.13 | 17.45 | 17.45 | below |
| GATE_BB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_BB | pn | up | 1 | 33.93 | 33.93 | 82.61 | 82.61 | below |
| GATE_BB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_BB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| net8 | p | up | 0 | 14.66 | 14.66 | 28.86 | 28.86 | below |
| net8 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_B | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_B | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_B | pn | down | 0 | 30.96 | 30.88 | 62.26 | 62.26 | below |
| GATE_B | pn | down | 1 | 26.26 | 26.26 | 55.84 | 55.84 | below |
| net4 | p | up | 0 | 106.5 | 106.5 | 175.2 | 175.2 | below |
| net4 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| net9 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| net9 | n | down | 1 | 10.15 | 10.15 | 17.5 | 17.5 | below |
| net7 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| net7 | n | down | 1 | 87.13 | 87.13 | 208.6 | 208.6 | below |

slow (reports/qcrit_sg13g2_dlhq_1_slow.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 5/50 upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|
| qint_b | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| qint_b | pn | up | 1 | 29.42 | 23.73 | 60.04 | 55.98 | below |
| qint_b | pn | down | 0 | 34.18 | 20.72 | 56.66 | 46.47 | below |
| qint_b | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| qint | pn | up | 0 | 10.58 | 10.58 | 18.59 | 18.59 | below |
| qint | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| qint | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| qint | pn | down | 1 | 8.149 | 8.149 | 12.44 | 12.44 | below |
| GATE_BB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_BB | pn | up | 1 | 23.44 | 23.44 | 51.19 | 51.19 | below |
| GATE_BB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_BB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| net8 | p | up | 0 | 11.02 | 11.02 | 18.99 | 18.99 | below |
| net8 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| Db | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_B | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_B | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| GATE_B | pn | down | 0 | 23.78 | 23.78 | 42.9 | 42.9 | below |
| GATE_B | pn | down | 1 | 19.98 | 19.98 | 38.2 | 38.2 | below |
| net4 | p | up | 0 | 155.3 | 155.3 | 145.5 | 145.5 | below |
| net4 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | above |
| net9 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| net9 | n | down | 1 | 8.169 | 8.169 | 12.53 | 12.53 | below |
| net7 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | above |
| net7 | n | down | 1 | 106 | 106 | 152.3 | 152.3 | below |

Node pairs: the smallest distance between the two nets' source/drain diffusion (Activ of their transistors' S/D terminals, from the kit LVS's cross-reference of the layout), and the critical charge when both are struck at once with equal charge, each in an allowed direction (charge per node).

typ (reports/pairs_sg13g2_dlhq_1_typ.tsv):

| pair | spacing (um) | directions | held | upset 5/50 | upset 10/200 |
|---|---|---|---|---|---|
| qint-qint_b | 0.795 | up/up | 0 | 18.81 | 38.2 |
| qint-qint_b | 0.795 | up/up | 1 | >2000 | >2000 |
| qint-qint_b | 0.795 | up/down | 0 | 9.308 | 18.9 |
| qint-qint_b | 0.795 | up/down | 1 | >2000 | >2000 |
| qint-qint_b | 0.795 | down/up | 0 | >2000 | >2000 |
| qint-qint_b | 0.795 | down/up | 1 | 7.935 | 14.18 |
| qint-qint_b | 0.795 | down/down | 0 | >2000 | >2000 |
| qint-qint_b | 0.795 | down/down | 1 | 12.11 | 21.13 |

slow (reports/pairs_sg13g2_dlhq_1_slow.tsv):

| pair | spacing (um) | directions | held | upset 5/50 | upset 10/200 |
|---|---|---|---|---|---|
| qint-qint_b | 0.795 | up/up | 0 | 14.11 | 25.45 |
| qint-qint_b | 0.795 | up/up | 1 | >2000 | >2000 |
| qint-qint_b | 0.795 | up/down | 0 | 6.864 | 12.06 |
| qint-qint_b | 0.795 | up/down | 1 | >2000 | >2000 |
| qint-qint_b | 0.795 | down/up | 0 | >2000 | >2000 |
| qint-qint_b | 0.795 | down/up | 1 | 6.156 | 9.699 |
| qint-qint_b | 0.795 | down/down | 0 | >2000 | >2000 |
| qint-qint_b | 0.795 | down/down | 1 | 9.769 | 15.35 |

Floating nodes in hold: nets that a 10 nA probe toward the other rail moves more than half-way there within 1 us (by simulation; D opposite).

- typ, storing 0: net7
- typ, storing 1: net4
- slow, storing 0: net7
- slow, storing 1: net4

Tolerated disturbance: the longest time a storage node may be held at the rail a strike can push it to (through 10 ohm) and then released, without an upset.

- typ, qint held up while storing 0 (from 0.000 V): 6.212 ps
- typ, qint held down while storing 1 (from 1.200 V): 3.032 ps
- typ, qint_b held up while storing 1 (from 0.000 V): 39.72 ps
- typ, qint_b held down while storing 0 (from 1.200 V): 92.82 ps
- slow, qint held up while storing 0 (from 0.000 V): 8.964 ps
- slow, qint held down while storing 1 (from 1.080 V): 4.494 ps
- slow, qint_b held up while storing 1 (from 0.000 V): 65.72 ps
- slow, qint_b held down while storing 0 (from 1.080 V): 143.2 ps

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
