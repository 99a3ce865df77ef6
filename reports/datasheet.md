# Suhold datasheet

Written by `python -m suhold char`; do not edit. Corners: typ = mos_tt, 1.2 V, 25 C; slow = mos_ss, 1.08 V, 125 C; fast = mos_ff, 1.32 V, -40 C. Figures at input slew 96.6 ps (20-80 %, linear ramp), load 10 fF, delays 50 % to 50 %, transitions 20-80 %. Setup, hold and the minimum GATE high pulse are interpolated at 96.6 ps in their tables (index 0.0186, 0.51636, 1.263, 2.5074 ns), as in the kit's; each table value is the passing side of a search whose last bracket is narrower than max(0.2 ps, 0.2 %), passing meaning Q within 10 % of its rail and the storage node (cell.toml storage_node) on the side of VDD/2 that holds Q's value, 300 ns after the last edge, or sooner where a cell's storage node leaks away within microseconds (su_dynlat_1: 3 ns; its cell.toml says why): a settled state, which the tests re-judge with ten times the wait. A GATE pulse counts only if it reaches the rail (its 50 %-50 % width at least the 0-100 % ramp of its slew).
Write histories: every delay, transition and energy is the worse of two histories, the stored value settled (the run starts from the DC operating point: longer ago than the cell's slowest internal node needs, stated per cell) and just written (one period before: both input ramps, 3 ns and 20 ns per pF of load); each cell states both per arc.
Project cells: ngspice on the Magic-extracted netlist (views/lib). Kit reference, same bench: ngspice on the kit's CDL netlist, NOT extracted (wiring adds 10-28 % to the kit's CK-Q: "Facts about the kit's tools", section "Magic extraction and netgen"). Kit Liberty: its tables interpolated at the same point.
Internal energy, in the kit's split: an arc's energy is what VDD delivers from the input edge until the next event, less the static power over that time, less load x VDD^2 when Q rises (the load's switching energy, which a power tool adds itself), less the input pin's own energy for that edge (the largest it draws in the states where Q does not switch), which the pin's internal_power lists; a power tool adds the two.
Leakage: mean over the states (D, GATE, Q) of the kit's dlhq_1 Liberty; transparent states at their DC operating point, hold states the worst VDD power of a transient from 1 us to 100 us of hold (or the retention time, where shorter) from the written state. Pin capacitance: the charge an input edge draws over its whole swing, divided by VDD, averaged over rise, fall and the other input's level (Miller charge included; it reads about 20 % above the kit Liberty on dlhq_1).

## su_dynlat_1

Plain dynamic latch: Q follows D while GATE = 1, holds on node S while GATE = 0

| figure | su_dynlat_1 typ | su_dynlat_1 slow | su_dynlat_1 fast | sg13g2_dlhq_1 typ, same bench | sg13g2_dlhq_1 slow, same bench | sg13g2_dlhq_1 fast, same bench | sg13g2_dlhq_1 typ, kit Liberty | sg13g2_dlhq_1 slow, kit Liberty | sg13g2_dlhq_1 fast, kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| area (um2) | 12.70 | 12.70 | 12.70 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 |
| GATE->Q (CK-Q) rise (ps) | 135.2 | 199.4 | 96.2 | 203.7 | 304.1 | 140.4 | 211.0 | 315.2 | 144.5 |
| GATE->Q (CK-Q) fall (ps) | 175.9 | 263.2 | 119.3 | 206.8 | 311.4 | 144.8 | 217.7 | 329.3 | 151.3 |
| D->Q rise, transparent (ps) | 128.0 | 185.0 | 93.9 | 225.9 | 337.7 | 154.0 | 236.9 | 355.3 | 160.8 |
| D->Q fall, transparent (ps) | 141.8 | 207.2 | 100.5 | 201.5 | 302.6 | 140.1 | 212.2 | 317.8 | 146.9 |
| setup, D rising (ps) | 86.0 | 121.5 | 62.4 | 108.4 | 157.6 | 76.4 | 117.6 | 178.9 | 80.4 |
| setup, D falling (ps) | 43.8 | 65.0 | 30.5 | 37.3 | 62.3 | 24.0 | 44.7 | 74.3 | 29.9 |
| hold, D rising (ps) | -68.4 | -96.9 | -47.6 | -108.2 | -157.4 | -76.2 | -108.0 | -164.0 | -73.3 |
| hold, D falling (ps) | -23.4 | -36.0 | -15.4 | -37.1 | -62.1 | -23.8 | -35.6 | -60.2 | -25.0 |
| minimum GATE high pulse (ps) | 189.0 | 219.7 | 172.2 | 161.1 | 161.1 | 161.1 | 200.8 | 235.9 | 179.2 |
| internal energy, GATE->Q rise (fJ) | 5.72 | 4.72 | 6.49 | 11.20 | 8.94 | 13.94 | 12.38 | 9.35 | 15.92 |
| internal energy, GATE->Q fall (fJ) | 9.55 | 7.56 | 11.47 | 12.08 | 9.58 | 15.07 | 13.69 | 10.36 | 17.60 |
| leakage, mean of states (pW) | 1355630 | 1116010 | 6193230 | 335 | 1681 | 645 | 369 | 1701 | 748 |
| pin capacitance D (fF) | 3.07 | 2.97 | 3.19 | 2.80 | 2.65 | 2.95 | 2.28 | 2.13 | 2.47 |
| pin capacitance GATE (fF) | 5.77 | 5.51 | 6.07 | 3.22 | 3.06 | 3.40 | 2.28 | 2.13 | 2.48 |

Sanity check of the bench on the kit netlist (CK-Q rise/fall ps; the kit reference figures of "Facts about the kit's tools", section "Kit reference figures"):
- typ: this bench 204/207, kit reference figures 204/207
- slow: this bench 304/311, kit reference figures 304/312
- fast: this bench 140/145, kit reference figures none

Write histories at the datasheet point (delay ps; energy fJ as simulated, the input pin's share included); the Liberty keeps the worse:

| corner | arc | settled | just written | spread |
|---|---|---|---|---|
| typ | D->Q fall | 141.8 ps, 10.44 fJ | 141.8 ps, 10.44 fJ | +0.0 % delay, -0.0 % energy |
| typ | D->Q rise | 128.0 ps, 4.19 fJ | 128.0 ps, 4.19 fJ | +0.0 % delay, +0.0 % energy |
| typ | GATE->Q fall | 175.9 ps, 11.32 fJ | 175.9 ps, 11.32 fJ | +0.0 % delay, -0.0 % energy |
| typ | GATE->Q rise | 135.2 ps, 7.50 fJ | 135.2 ps, 7.50 fJ | +0.0 % delay, +0.0 % energy |
| slow | D->Q fall | 207.2 ps, 8.39 fJ | 207.2 ps, 8.39 fJ | +0.0 % delay, +0.0 % energy |
| slow | D->Q rise | 185.1 ps, 3.58 fJ | 185.1 ps, 3.58 fJ | +0.0 % delay, +0.0 % energy |
| slow | GATE->Q fall | 263.2 ps, 9.02 fJ | 263.2 ps, 9.02 fJ | +0.0 % delay, +0.0 % energy |
| slow | GATE->Q rise | 199.4 ps, 6.18 fJ | 199.4 ps, 6.18 fJ | +0.0 % delay, +0.0 % energy |
| fast | D->Q fall | 100.5 ps, 13.12 fJ | 100.5 ps, 13.12 fJ | +0.0 % delay, +0.0 % energy |
| fast | D->Q rise | 93.9 ps, 5.10 fJ | 93.9 ps, 5.10 fJ | +0.0 % delay, +0.0 % energy |
| fast | GATE->Q fall | 119.3 ps, 14.31 fJ | 119.3 ps, 14.31 fJ | -0.0 % delay, +0.0 % energy |
| fast | GATE->Q rise | 96.2 ps, 9.34 fJ | 96.2 ps, 9.34 fJ | +0.0 % delay, +0.0 % energy |

Slowest internal node after a write (the last within 1 % of VDD of its DC level; `settled` is longer ago than this):

- typ, writing 0: S after 228 ps
- typ, writing 1: S after 193 ps
- slow, writing 0: S after 333 ps
- slow, writing 1: S after 286 ps
- fast, writing 0: S after 160 ps
- fast, writing 1: S after 143 ps

Hold-state leakage: su_dynlat_1 leaves S floating in hold; as they drift the cell draws more, so the hold states' leakage (Liberty `when` with GATE low) is the worst over a hold of up to 100 us, or up to the retention time where that is shorter (after it the cell has lost its state). Retention, by corner (written by `python -m suhold char`):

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

Hardness at 5/50 ps (the weakest of every single node, each way its diffusions allow, clock nodes included, and every shared strike at the stated sharing length):

- typ: su_dynlat_1: 2.307 fC, set by PM p+ struck, S p+ sharing 0.878 of it (NWell, 0.130 um), held 1 (its storage nodes alone: 4.335 fC, S struck up, held 1)
- typ: sg13g2_dlhq_1 on this bench: 5.402 fC, set by qint n+ struck, net9 n+ sharing 0.878 of it (substrate, 0.130 um), held 1 (its storage nodes alone: 10.11 fC, qint struck down, held 1)
- slow: su_dynlat_1: 2.054 fC, set by PM p+ struck, S p+ sharing 0.878 of it (NWell, 0.130 um), held 1 (its storage nodes alone: 3.86 fC, S struck up, held 1)
- slow: sg13g2_dlhq_1 on this bench: 4.346 fC, set by qint n+ struck, net9 n+ sharing 0.878 of it (substrate, 0.130 um), held 1 (its storage nodes alone: 8.149 fC, qint struck down, held 1)

Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow (p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its other rail, 10 ns after the pulse start; glitch: Q crossed VDD/2 in that window (a floating node left just past half-way can upset below the glitch charge). Figures in fC for tr/tf = 5/50 ps, 10/200 ps, searched up to 2 pC. The paper's 1 pC (1000 fC) is shown beside each, never a pass mark. The window is 50 times the longer pulse's tf; near the critical charge a run may linger about half-way for most of it (the state resolves slowly there), so a figure is the charge that leaves the state wrong at the window's end.

A node that no charge up to 2 pC upsets is clamped by its own junctions or left harmless: for it the table gives how long the 2 pC strike holds it past half-way to the rail it is pushed to, and how long it may be held at that rail (through 10 ohm) and released without an upset (tolerated disturbance).

typ (reports/qcrit_su_dynlat_1_typ.tsv, reports/disturb_su_dynlat_1_typ.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 2 pC holds it (5/50 ps) | tolerated at the rail | 5/50 ps upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|---|---|
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | 0.313 ns | >10 us | above |
| GN | pn | down | 1 | 23.1 | 24.96 | 59.61 | 61.96 |  |  | below |
| PM | p | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| PM | p | up | 1 | 4.335 | 5.98 | 4.335 | 6.009 |  |  | below |
| S | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| S | pn | up | 1 | 4.335 | 5.98 | 4.335 | 6.009 |  |  | below |
| S | pn | down | 0 | 4.42 | 6.053 | 4.42 | 6.082 |  |  | below |
| S | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NM | n | down | 0 | 4.42 | 6.053 | 4.409 | 6.082 |  |  | below |
| NM | n | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |

slow (reports/qcrit_su_dynlat_1_slow.tsv, reports/disturb_su_dynlat_1_slow.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 2 pC holds it (5/50 ps) | tolerated at the rail | 5/50 ps upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|---|---|
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | 6.596 us | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | 0.358 ns | >10 us | above |
| GN | pn | down | 1 | 16.39 | 17.88 | 38.48 | 40.09 |  |  | below |
| PM | p | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| PM | p | up | 1 | 3.86 | 5.21 | 3.86 | 5.235 |  |  | below |
| S | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| S | pn | up | 1 | 3.86 | 5.21 | 3.86 | 5.235 |  |  | below |
| S | pn | down | 0 | 4.003 | 5.402 | 3.993 | 5.429 |  |  | below |
| S | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NM | n | down | 0 | 4.003 | 5.402 | 3.993 | 5.429 |  |  | below |
| NM | n | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | 6.551 us | above |

Pairs by diffusion (5/50 ps): every pair of internal nets, each diffusion of one beside each of the other (every finger), each pushed the way its kind allows, with their wells and edge-to-edge spacing (the kit LVS's nets of the layout). Equal: both struck with the same charge. Shared: a strike collected at one diffusion (near) puts s times its charge on the other, s = exp(-d / L) in one well and 0.1 x that across the NWell junction, L = 1 um (stated) and at 0.5 um, 1 um, 2 um (The 90 nm Double-DICE Storage Element To Reduce Single-Event Upsets, section "Abstract" and the reasoning in SPEC.md, proof.strike); the figure is the charge at the near diffusion. Shared strikes are run for the combinations that upset as a pair (below 0.98 x either node struck alone); '-': the pair upsets only where one of its nodes alone does. Listed: the combinations that upset at equal charge.

typ (reports/pairs_su_dynlat_1_typ.tsv): 26 combinations and values held, 14 upset at equal charge, 2 as a pair:

| pair | wells | spacing (um) | held | equal | s at L | near a, 0.5 um | near b, 0.5 um | near a, 1 um | near b, 1 um | near a, 2 um | near b, 2 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a GN n+, b PM p+ | across the NWell junction | 1.121 | 1 | 4.335 | 0.03261 | - | - | - | - | - | - |
| a GN p+, b PM p+ | NWell | 0.640 | 1 | 4.335 | 0.5273 | - | - | - | - | - | - |
| a GN n+, b S n+ | substrate | 0.950 | 0 | 4.409 | 0.3867 | - | - | - | - | - | - |
| a GN n+, b S p+ | across the NWell junction | 1.323 | 1 | 4.335 | 0.02665 | - | - | - | - | - | - |
| a GN p+, b S n+ | across the NWell junction | 1.323 | 0 | 4.431 | 0.02665 | - | - | - | - | - | - |
| a GN p+, b S p+ | NWell | 0.950 | 1 | 4.335 | 0.3867 | - | - | - | - | - | - |
| a GN n+, b NM n+ | substrate | 0.640 | 0 | 4.399 | 0.5273 | - | - | - | - | - | - |
| a GN p+, b NM n+ | across the NWell junction | 1.121 | 0 | 4.431 | 0.03261 | - | - | - | - | - | - |
| a PM p+, b S n+ | across the NWell junction | 0.929 | 0 | 9.263 | 0.03949 | - | - | - | - | - | - |
| a PM p+, b S p+ | NWell | 0.130 | 1 | 2.166 | 0.8781 | 2.444 | 2.444 | 2.307 | 2.307 | 2.235 | 2.235 |
| a PM p+, b NM n+ | across the NWell junction | 0.920 | 0 | 9.086 | 0.03985 | - | - | - | - | - | - |
| a PM p+, b NM n+ | across the NWell junction | 0.920 | 1 | 8.912 | 0.03985 | - | - | - | - | - | - |
| a S n+, b NM n+ | substrate | 0.130 | 0 | 2.208 | 0.8781 | 2.498 | 2.492 | 2.352 | 2.352 | 2.279 | 2.279 |
| a S p+, b NM n+ | across the NWell junction | 0.929 | 1 | 9.13 | 0.03949 | - | - | - | - | - | - |

slow (reports/pairs_su_dynlat_1_slow.tsv): 26 combinations and values held, 14 upset at equal charge, 2 as a pair:

| pair | wells | spacing (um) | held | equal | s at L | near a, 0.5 um | near b, 0.5 um | near a, 1 um | near b, 1 um | near a, 2 um | near b, 2 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a GN n+, b PM p+ | across the NWell junction | 1.121 | 1 | 3.86 | 0.03261 | - | - | - | - | - | - |
| a GN p+, b PM p+ | NWell | 0.640 | 1 | 3.86 | 0.5273 | - | - | - | - | - | - |
| a GN n+, b S n+ | substrate | 0.950 | 0 | 3.984 | 0.3867 | - | - | - | - | - | - |
| a GN n+, b S p+ | across the NWell junction | 1.323 | 1 | 3.86 | 0.02665 | - | - | - | - | - | - |
| a GN p+, b S n+ | across the NWell junction | 1.323 | 0 | 4.013 | 0.02665 | - | - | - | - | - | - |
| a GN p+, b S p+ | NWell | 0.950 | 1 | 3.86 | 0.3867 | - | - | - | - | - | - |
| a GN n+, b NM n+ | substrate | 0.640 | 0 | 3.984 | 0.5273 | - | - | - | - | - | - |
| a GN p+, b NM n+ | across the NWell junction | 1.121 | 0 | 4.013 | 0.03261 | - | - | - | - | - | - |
| a PM p+, b S n+ | across the NWell junction | 0.929 | 0 | 8.268 | 0.03949 | - | - | - | - | - | - |
| a PM p+, b S p+ | NWell | 0.130 | 1 | 1.929 | 0.8781 | 2.182 | 2.182 | 2.054 | 2.054 | 1.995 | 1.995 |
| a PM p+, b NM n+ | across the NWell junction | 0.920 | 0 | 8.11 | 0.03985 | - | - | - | - | - | - |
| a PM p+, b NM n+ | across the NWell junction | 0.920 | 1 | 7.84 | 0.03985 | - | - | - | - | - | - |
| a S n+, b NM n+ | substrate | 0.130 | 0 | 2 | 0.8781 | 2.257 | 2.257 | 2.13 | 2.13 | 2.064 | 2.064 |
| a S p+, b NM n+ | across the NWell junction | 0.929 | 1 | 8.032 | 0.03949 | - | - | - | - | - | - |

Floating nodes in hold: nets that a 10 nA probe toward the other rail moves more than half-way there within 1 us (by simulation; D opposite).

- typ, storing 0: PM, S, NM
- typ, storing 1: PM, S, NM
- slow, storing 0: PM, S, NM
- slow, storing 1: PM, S, NM

## su_sehlat_1

Soft-error-hardened latch: Q follows D while GATE = 1, holds on PDH/NDH/DH while GATE = 0

| figure | su_sehlat_1 typ | su_sehlat_1 slow | su_sehlat_1 fast | sg13g2_dlhq_1 typ, same bench | sg13g2_dlhq_1 slow, same bench | sg13g2_dlhq_1 fast, same bench | sg13g2_dlhq_1 typ, kit Liberty | sg13g2_dlhq_1 slow, kit Liberty | sg13g2_dlhq_1 fast, kit Liberty |
|---|---|---|---|---|---|---|---|---|---|
| area (um2) | 48.99 | 48.99 | 48.99 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 | 30.84 |
| GATE->Q (CK-Q) rise (ps) | 293.2 | 498.5 | 177.7 | 203.7 | 304.1 | 140.4 | 211.0 | 315.2 | 144.5 |
| GATE->Q (CK-Q) fall (ps) | 311.7 | 547.9 | 178.5 | 206.8 | 311.4 | 144.8 | 217.7 | 329.3 | 151.3 |
| D->Q rise, transparent (ps) | 336.9 | 584.0 | 196.4 | 225.9 | 337.7 | 154.0 | 236.9 | 355.3 | 160.8 |
| D->Q fall, transparent (ps) | 309.9 | 529.6 | 183.7 | 201.5 | 302.6 | 140.1 | 212.2 | 317.8 | 146.9 |
| setup, D rising (ps) | 172.2 | 255.2 | 122.0 | 108.4 | 157.6 | 76.4 | 117.6 | 178.9 | 80.4 |
| setup, D falling (ps) | 156.9 | 247.4 | 105.6 | 37.3 | 62.3 | 24.0 | 44.7 | 74.3 | 29.9 |
| hold, D rising (ps) | -172.0 | -254.8 | -121.7 | -108.2 | -157.4 | -76.2 | -108.0 | -164.0 | -73.3 |
| hold, D falling (ps) | -156.7 | -247.0 | -105.4 | -37.1 | -62.1 | -23.8 | -35.6 | -60.2 | -25.0 |
| minimum GATE high pulse (ps) | 255.9 | 351.8 | 362.1 | 161.1 | 161.1 | 161.1 | 200.8 | 235.9 | 179.2 |
| internal energy, GATE->Q rise (fJ) | 17.34 | 13.74 | 21.45 | 11.20 | 8.94 | 13.94 | 12.38 | 9.35 | 15.92 |
| internal energy, GATE->Q fall (fJ) | 12.78 | 9.89 | 15.73 | 12.08 | 9.58 | 15.07 | 13.69 | 10.36 | 17.60 |
| leakage, mean of states (pW) | 1474 | 6941 | 1428 | 335 | 1681 | 645 | 369 | 1701 | 748 |
| pin capacitance D (fF) | 4.50 | 4.31 | 4.71 | 2.80 | 2.65 | 2.95 | 2.28 | 2.13 | 2.47 |
| pin capacitance GATE (fF) | 21.66 | 20.68 | 22.71 | 3.22 | 3.06 | 3.40 | 2.28 | 2.13 | 2.48 |

Sanity check of the bench on the kit netlist (CK-Q rise/fall ps; the kit reference figures of "Facts about the kit's tools", section "Kit reference figures"):
- typ: this bench 204/207, kit reference figures 204/207
- slow: this bench 304/311, kit reference figures 304/312
- fast: this bench 140/145, kit reference figures none

Write histories at the datasheet point (delay ps; energy fJ as simulated, the input pin's share included); the Liberty keeps the worse:

| corner | arc | settled | just written | spread |
|---|---|---|---|---|
| typ | D->Q fall | 303.5 ps, 26.92 fJ | 309.9 ps, 26.25 fJ | +2.1 % delay, -2.6 % energy |
| typ | D->Q rise | 322.5 ps, 31.49 fJ | 336.9 ps, 30.25 fJ | +4.5 % delay, -4.1 % energy |
| typ | GATE->Q fall | 310.6 ps, 6.80 fJ | 311.7 ps, 7.02 fJ | +0.4 % delay, +3.2 % energy |
| typ | GATE->Q rise | 287.4 ps, 11.58 fJ | 293.2 ps, 11.21 fJ | +2.0 % delay, -3.3 % energy |
| slow | D->Q fall | 501.6 ps, 21.63 fJ | 529.6 ps, 20.91 fJ | +5.6 % delay, -3.4 % energy |
| slow | D->Q rise | 549.0 ps, 24.62 fJ | 584.0 ps, 23.77 fJ | +6.4 % delay, -3.6 % energy |
| slow | GATE->Q fall | 544.6 ps, 5.63 fJ | 547.9 ps, 5.77 fJ | +0.6 % delay, +2.4 % energy |
| slow | GATE->Q rise | 482.5 ps, 9.62 fJ | 498.5 ps, 9.17 fJ | +3.3 % delay, -4.9 % energy |
| fast | D->Q fall | 183.7 ps, 34.15 fJ | 183.5 ps, 33.33 fJ | -0.1 % delay, -2.4 % energy |
| fast | D->Q rise | 194.4 ps, 40.07 fJ | 196.4 ps, 38.76 fJ | +1.0 % delay, -3.4 % energy |
| fast | GATE->Q fall | 178.2 ps, 9.12 fJ | 178.5 ps, 9.24 fJ | +0.2 % delay, +1.3 % energy |
| fast | GATE->Q rise | 177.2 ps, 14.95 fJ | 177.7 ps, 14.93 fJ | +0.3 % delay, -0.2 % energy |

Slowest internal node after a write (the last within 1 % of VDD of its DC level; `settled` is longer ago than this):

- typ, writing 0: PS after 17 us
- typ, writing 1: NS after 24 us
- slow, writing 0: PDH after 1.26 us
- slow, writing 1: NS after 39.9 us
- fast, writing 0: PS after 5.06 us
- fast, writing 1: NS after 5.48 us

Hold-state leakage: su_sehlat_1 leaves PDH, NDH floating in hold; as they drift the cell draws more, so the hold states' leakage (Liberty `when` with GATE low) is the worst over a hold of up to 100 us, or up to the retention time where that is shorter (after it the cell has lost its state). Retention, by corner (written by `python -m suhold char`):

- typ: su_sehlat_1 retention at typ (mos_tt, 1.2 V, 25 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.
- slow: su_sehlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.
- fast: su_sehlat_1 retention at fast (mos_ff, 1.32 V, -40 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns.

| target (spec row) | limit | measured | |
|---|---|---|---|
| GATE->Q (CK-Q) rise at typ, datasheet point, extracted (target.su_sehlat_1.ckq-rise) | <= 1.3 x 254 ps = 330.2 ps (sg13g2_dlhq_1 extracted GATE->Q rise at typ: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | 293.2 ps | met |
| GATE->Q (CK-Q) fall at typ, datasheet point, extracted (target.su_sehlat_1.ckq-fall) | <= 1.3 x 265 ps = 344.5 ps (sg13g2_dlhq_1 extracted GATE->Q fall at typ: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | 311.7 ps | met |
| area (target.su_sehlat_1.area) | <= 1.6 x 30.8448 um2 = 49.4 um2 (sg13g2_dlhq_1 area in the kit's LEF: Facts about the kit's tools, as measured on kit cells, section "Kit reference figures") | 49.0 um2 | met |
| hardness in hold (weakest of every single node each way its diffusions allow, clock nodes included, and every shared strike at the stated sharing length), 5/50 ps, typ (target.su_sehlat_1.hardness) | >= 10 x the smallest single-node upset charge of sg13g2_dlhq_1's storage nodes on the same bench, corner and pulse (10 x 10.11 fC = 101.1 fC, qint struck down, held 1) | 130.2 fC | met |
| hardness in hold (weakest of every single node each way its diffusions allow, clock nodes included, and every shared strike at the stated sharing length), 5/50 ps, slow (target.su_sehlat_1.hardness) | >= 10 x the smallest single-node upset charge of sg13g2_dlhq_1's storage nodes on the same bench, corner and pulse (10 x 8.149 fC = 81.5 fC, qint struck down, held 1) | 85.2 fC | met |

### Sign-off (su_sehlat_1; filled by `python -m suhold check`)

```
PASS  draw                   build/cells/su_sehlat_1.gds
PASS  template DRC           boundary, site grid, rails, pins, labels, ties: clean
PASS  kit DRC (cell)         run_drc.py --no_density: 0 errors
PASS  kit DRC (abutment)     self, flipped in x, mirrored row, beside sg13g2_inv_1: 0 errors
PASS  kit LVS                matches su_sehlat_1.cdl
PASS  Magic extraction       28 devices matched to the CDL, C parasitics kept
PASS  ngspice pex typ        32 vectors match su_sehlat_1.v (mos_tt, 1.2 V, 25 C)
PASS  ngspice pex slow       32 vectors match su_sehlat_1.v (mos_ss, 1.08 V, 125 C)
PASS  ngspice pex fast       32 vectors match su_sehlat_1.v (mos_ff, 1.32 V, -40 C)
PASS  XOR vs kit cells       Activ, GatPoly, Metal1 differ from all 84 kit cells
PASS  LEF                    equals the regenerated LEF
```

### Strike in hold (su_sehlat_1; filled by `python -m suhold qcrit`)

Hardness at 5/50 ps (the weakest of every single node, each way its diffusions allow, clock nodes included, and every shared strike at the stated sharing length):

- typ: su_sehlat_1: 130.2 fC, set by DH p+ struck, NDH n+ sharing 0.0214 of it (across the NWell junction, 1.540 um), held 1 (its storage nodes alone: no upset up to the search's cap)
- typ: sg13g2_dlhq_1 on this bench: 5.402 fC, set by qint n+ struck, net9 n+ sharing 0.878 of it (substrate, 0.130 um), held 1 (its storage nodes alone: 10.11 fC, qint struck down, held 1)
- slow: su_sehlat_1: 85.25 fC, set by GN n+ struck, DD n+ sharing 0.492 of it (substrate, 0.710 um), held 1 (its storage nodes alone: no upset up to the search's cap)
- slow: sg13g2_dlhq_1 on this bench: 4.346 fC, set by qint n+ struck, net9 n+ sharing 0.878 of it (substrate, 0.130 um), held 1 (its storage nodes alone: 8.149 fC, qint struck down, held 1)

Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow (p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its other rail, 10 ns after the pulse start; glitch: Q crossed VDD/2 in that window (a floating node left just past half-way can upset below the glitch charge). Figures in fC for tr/tf = 5/50 ps, 10/200 ps, searched up to 2 pC. The paper's 1 pC (1000 fC) is shown beside each, never a pass mark. The window is 50 times the longer pulse's tf; near the critical charge a run may linger about half-way for most of it (the state resolves slowly there), so a figure is the charge that leaves the state wrong at the window's end.

A node that no charge up to 2 pC upsets is clamped by its own junctions or left harmless: for it the table gives how long the 2 pC strike holds it past half-way to the rail it is pushed to, and how long it may be held at that rail (through 10 ohm) and released without an upset (tolerated disturbance).

typ (reports/qcrit_su_sehlat_1_typ.tsv, reports/disturb_su_sehlat_1_typ.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 2 pC holds it (5/50 ps) | tolerated at the rail | 5/50 ps upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|---|---|
| DB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.315 ns | >10 us | above |
| DB | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | 0.313 ns | >10 us | above |
| DD | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DD | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | 0.356 ns | >10 us | above |
| DD | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | 0.34 ns | >10 us | above |
| DD | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | 0.201 ns | >10 us | above |
| GN | pn | down | 1 | 147.6 | 174 | 427.7 | 447.8 |  |  | below |
| PDH | p | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.799 ns | >10 us | above |
| PDH | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NDH | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NDH | n | down | 1 | >2000 | >2000 | >2000 | >2000 | 0.549 ns | >10 us | above |
| DH | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DH | pn | up | 1 | >2000 | 31.03 | >2000 | 80.25 | 0.331 ns | >10 us | above |
| DH | pn | down | 0 | >2000 | 26.58 | >2000 | 69.08 | 0.306 ns | >10 us | above |
| DH | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| PS | p | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.745 ns | >10 us | above |
| PS | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NS | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NS | n | down | 1 | >2000 | >2000 | >2000 | >2000 | 0.475 ns | >10 us | above |

slow (reports/qcrit_su_sehlat_1_slow.tsv, reports/disturb_su_sehlat_1_slow.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 2 pC holds it (5/50 ps) | tolerated at the rail | 5/50 ps upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|---|---|
| DB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.368 ns | >10 us | above |
| DB | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | 0.359 ns | >10 us | above |
| DD | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DD | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | 0.43 ns | >10 us | above |
| DD | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | 0.4 ns | >10 us | above |
| DD | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GN | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | 0.238 ns | >10 us | above |
| GN | pn | down | 1 | 98.32 | 158.3 | 263.7 | 289.8 |  |  | below |
| PDH | p | up | 0 | >2000 | >2000 | >2000 | >2000 | 1.1 ns | 8.679 us | above |
| PDH | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NDH | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NDH | n | down | 1 | >2000 | >2000 | >2000 | >2000 | 0.8 ns | 2.621 us | above |
| DH | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| DH | pn | up | 1 | >2000 | 23.67 | >2000 | 57.9 | 0.349 ns | 8.748 us | above |
| DH | pn | down | 0 | >2000 | 17.08 | >2000 | 39.61 | 0.364 ns | 2.273 us | above |
| DH | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| PS | p | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.907 ns | 8.11 us | above |
| PS | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NS | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| NS | n | down | 1 | >2000 | >2000 | >2000 | >2000 | 1.16 ns | 2.523 us | above |

Pairs by diffusion (5/50 ps): every pair of internal nets, each diffusion of one beside each of the other (every finger), each pushed the way its kind allows, with their wells and edge-to-edge spacing (the kit LVS's nets of the layout). Equal: both struck with the same charge. Shared: a strike collected at one diffusion (near) puts s times its charge on the other, s = exp(-d / L) in one well and 0.1 x that across the NWell junction, L = 1 um (stated) and at 0.5 um, 1 um, 2 um (The 90 nm Double-DICE Storage Element To Reduce Single-Event Upsets, section "Abstract" and the reasoning in SPEC.md, proof.strike); the figure is the charge at the near diffusion. Shared strikes are run for the combinations that upset as a pair (below 0.98 x either node struck alone); '-': the pair upsets only where one of its nodes alone does. Listed: the combinations that upset at equal charge.

typ (reports/pairs_su_sehlat_1_typ.tsv): 124 combinations and values held, 13 upset at equal charge, 10 as a pair:

| pair | wells | spacing (um) | held | equal | s at L | near a, 0.5 um | near b, 0.5 um | near a, 1 um | near b, 1 um | near a, 2 um | near b, 2 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a DB p+, b GN n+ | across the NWell junction | 1.986 | 1 | 146.9 | 0.01372 | - | - | - | - | - | - |
| a DD n+, b GN n+ | substrate | 0.710 | 1 | 139.6 | 0.4916 | 578.6 | 144.1 | 284.2 | 139.6 | 199.2 | 139.6 |
| a DD n+, b DH p+ | across the NWell junction | 1.934 | 1 | 46.47 | 0.01446 | >2000 | >2000 | 379 | >2000 | 147.6 | 1245 |
| a DD p+, b DH n+ | across the NWell junction | 1.934 | 0 | 43.22 | 0.01446 | >2000 | >2000 | 355.9 | >2000 | 140.3 | 1122 |
| a GN n+, b NDH n+ | substrate | 3.340 | 1 | 142.7 | 0.03544 | 147.6 | >2000 | 137.9 | >2000 | 145.8 | 754.8 |
| a GN n+, b DH n+ | substrate | 5.920 | 0 | 124.9 | 0.002685 | >2000 | >2000 | >2000 | >2000 | 166.6 | >2000 |
| a GN n+, b DH n+ | substrate | 5.920 | 1 | 216.3 | 0.002685 | - | - | - | - | - | - |
| a GN n+, b DH p+ | across the NWell junction | 5.994 | 1 | 114.2 | 0.0002493 | 147.6 | >2000 | 147.6 | >2000 | 147.6 | >2000 |
| a GN n+, b NS n+ | substrate | 8.240 | 1 | 145.5 | 0.0002639 | - | - | - | - | - | - |
| a PDH p+, b DH n+ | across the NWell junction | 1.540 | 0 | 6.587 | 0.02144 | 1046 | 853.9 | 231.4 | 188 | 109.4 | 87.97 |
| a NDH n+, b DH p+ | across the NWell junction | 1.540 | 1 | 6.54 | 0.02144 | 1204 | 592.7 | 255.5 | 130.2 | 118.2 | 61.07 |
| a DH n+, b PS p+ | across the NWell junction | 2.438 | 0 | 9.652 | 0.008729 | >2000 | >2000 | 457.6 | 591.3 | 138.6 | 176.1 |
| a DH p+, b NS n+ | across the NWell junction | 2.147 | 1 | 8.129 | 0.01168 | 1966 | >2000 | 237.6 | 457.6 | 83.62 | 157.6 |

slow (reports/pairs_su_sehlat_1_slow.tsv): 124 combinations and values held, 13 upset at equal charge, 11 as a pair:

| pair | wells | spacing (um) | held | equal | s at L | near a, 0.5 um | near b, 0.5 um | near a, 1 um | near b, 1 um | near a, 2 um | near b, 2 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a DB p+, b GN n+ | across the NWell junction | 1.986 | 1 | 97.61 | 0.01372 | - | - | - | - | - | - |
| a DD n+, b GN n+ | substrate | 0.710 | 1 | 89.26 | 0.4916 | 380.8 | 95.28 | 185.3 | 85.25 | 128.9 | 87.76 |
| a DD n+, b DH p+ | across the NWell junction | 1.934 | 1 | 34.6 | 0.01446 | >2000 | >2000 | 333.4 | >2000 | 130.2 | 924.8 |
| a DD p+, b DH n+ | across the NWell junction | 1.934 | 0 | 32.8 | 0.01446 | >2000 | >2000 | 315.3 | >2000 | 122.8 | 858 |
| a GN n+, b NDH n+ | substrate | 3.340 | 1 | 96.21 | 0.03544 | 98.32 | >2000 | 86.29 | >2000 | 94.59 | 507.7 |
| a GN n+, b DH n+ | substrate | 5.920 | 0 | 82.22 | 0.002685 | >2000 | >2000 | >2000 | >2000 | 156.4 | 1593 |
| a GN n+, b DH n+ | substrate | 5.920 | 1 | 147.6 | 0.002685 | - | - | - | - | - | - |
| a GN n+, b DH p+ | across the NWell junction | 5.994 | 1 | 77.39 | 0.0002493 | 98.32 | >2000 | 98.32 | >2000 | 98.32 | >2000 |
| a GN n+, b NS n+ | substrate | 8.240 | 1 | 94.59 | 0.0002639 | 98.32 | >2000 | 98.32 | >2000 | 98.8 | >2000 |
| a PDH p+, b DH n+ | across the NWell junction | 1.540 | 0 | 5.389 | 0.02144 | 970.7 | 721 | 210.1 | 156.8 | 97.61 | 73.03 |
| a NDH n+, b DH p+ | across the NWell junction | 1.540 | 1 | 5.698 | 0.02144 | 1051 | 632.7 | 223.7 | 137.9 | 103.4 | 64.56 |
| a DH n+, b PS p+ | across the NWell junction | 2.438 | 0 | 7.506 | 0.008729 | >2000 | >2000 | 383.6 | 517.7 | 116.2 | 154.2 |
| a DH p+, b NS n+ | across the NWell junction | 2.147 | 1 | 7.488 | 0.01168 | >2000 | >2000 | 252.5 | 401.6 | 87.97 | 138.6 |

Floating nodes in hold: nets that a 10 nA probe toward the other rail moves more than half-way there within 1 us (by simulation; D opposite).

- typ, storing 0: NDH, NS
- typ, storing 1: PDH, PS
- slow, storing 0: NDH, NS
- slow, storing 1: PDH, PS

## sg13g2_dlhq_1 (kit reference cell)

### Strike in hold (sg13g2_dlhq_1; filled by `python -m suhold qcrit`)

Hardness at 5/50 ps (the weakest of every single node, each way its diffusions allow, clock nodes included, and every shared strike at the stated sharing length):

- typ: sg13g2_dlhq_1: 5.402 fC, set by qint n+ struck, net9 n+ sharing 0.878 of it (substrate, 0.130 um), held 1 (its storage nodes alone: 10.11 fC, qint struck down, held 1)
- slow: sg13g2_dlhq_1: 4.346 fC, set by qint n+ struck, net9 n+ sharing 0.878 of it (substrate, 0.130 um), held 1 (its storage nodes alone: 8.149 fC, qint struck down, held 1)

Extracted netlist (Magic). Each internal net is struck only the way its diffusions allow (p+ only: up; n+ only: down; both: both), with D moved to the opposite value before the strike. Upset: Q on the wrong side of VDD/2, or a storage node more than half-way to its other rail, 10 ns after the pulse start; glitch: Q crossed VDD/2 in that window (a floating node left just past half-way can upset below the glitch charge). Figures in fC for tr/tf = 5/50 ps, 10/200 ps, searched up to 2 pC. The paper's 1 pC (1000 fC) is shown beside each, never a pass mark. The window is 50 times the longer pulse's tf; near the critical charge a run may linger about half-way for most of it (the state resolves slowly there), so a figure is the charge that leaves the state wrong at the window's end.

A node that no charge up to 2 pC upsets is clamped by its own junctions or left harmless: for it the table gives how long the 2 pC strike holds it past half-way to the rail it is pushed to, and how long it may be held at that rail (through 10 ohm) and released without an upset (tolerated disturbance).

typ (reports/qcrit_sg13g2_dlhq_1_typ.tsv, reports/disturb_sg13g2_dlhq_1_typ.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 2 pC holds it (5/50 ps) | tolerated at the rail | 5/50 ps upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|---|---|
| qint_b | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint_b | pn | up | 1 | 40.68 | 34.93 | 92.11 | 89.26 |  |  | below |
| qint_b | pn | down | 0 | 41.58 | 28.1 | 78.15 | 68.25 |  |  | below |
| qint_b | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint | pn | up | 0 | 14.21 | 14.21 | 28.44 | 28.44 |  |  | below |
| qint | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint | pn | down | 1 | 10.11 | 10.11 | 17.45 | 17.45 |  |  | below |
| GATE_BB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.317 ns | >10 us | above |
| GATE_BB | pn | up | 1 | 34.02 | 34.02 | 82.81 | 82.81 |  |  | below |
| GATE_BB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GATE_BB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net8 | p | up | 0 | 14.66 | 14.66 | 28.86 | 28.86 |  |  | below |
| net8 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| Db | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.329 ns | >10 us | above |
| Db | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| Db | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| Db | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | 0.344 ns | >10 us | above |
| GATE_B | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GATE_B | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GATE_B | pn | down | 0 | 30.96 | 30.88 | 62.26 | 62.26 |  |  | below |
| GATE_B | pn | down | 1 | 26.26 | 26.26 | 55.84 | 55.84 |  |  | below |
| net4 | p | up | 0 | 106.5 | 106.5 | 175.2 | 175.2 |  |  | below |
| net4 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net9 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net9 | n | down | 1 | 10.15 | 10.15 | 17.5 | 17.5 |  |  | below |
| net7 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net7 | n | down | 1 | 87.55 | 87.55 | 208.6 | 208.6 |  |  | below |

slow (reports/qcrit_sg13g2_dlhq_1_slow.tsv, reports/disturb_sg13g2_dlhq_1_slow.tsv):

| node | diffusion | direction | held | upset 5/50 | glitch 5/50 | upset 10/200 | glitch 10/200 | 2 pC holds it (5/50 ps) | tolerated at the rail | 5/50 ps upset vs paper's 1000 fC |
|---|---|---|---|---|---|---|---|---|---|---|
| qint_b | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint_b | pn | up | 1 | 29.42 | 23.78 | 60.04 | 55.98 |  |  | below |
| qint_b | pn | down | 0 | 34.1 | 20.72 | 56.66 | 46.47 |  |  | below |
| qint_b | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint | pn | up | 0 | 10.58 | 10.58 | 18.59 | 18.59 |  |  | below |
| qint | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| qint | pn | down | 1 | 8.149 | 8.149 | 12.44 | 12.44 |  |  | below |
| GATE_BB | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.371 ns | >10 us | above |
| GATE_BB | pn | up | 1 | 23.44 | 23.44 | 51.31 | 51.31 |  |  | below |
| GATE_BB | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GATE_BB | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net8 | p | up | 0 | 11.02 | 11.02 | 18.99 | 18.99 |  |  | below |
| net8 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| Db | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | 0.384 ns | >10 us | above |
| Db | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| Db | pn | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| Db | pn | down | 1 | >2000 | >2000 | >2000 | >2000 | 0.395 ns | >10 us | above |
| GATE_B | pn | up | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GATE_B | pn | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| GATE_B | pn | down | 0 | 23.78 | 23.78 | 42.9 | 42.9 |  |  | below |
| GATE_B | pn | down | 1 | 19.98 | 19.98 | 38.2 | 38.2 |  |  | below |
| net4 | p | up | 0 | 154.5 | 154.5 | 145.5 | 145.5 |  |  | below |
| net4 | p | up | 1 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net9 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net9 | n | down | 1 | 8.169 | 8.169 | 12.5 | 12.5 |  |  | below |
| net7 | n | down | 0 | >2000 | >2000 | >2000 | >2000 | at that rail or beyond | >10 us | above |
| net7 | n | down | 1 | 106 | 106 | 152.7 | 152.7 |  |  | below |

Pairs by diffusion (5/50 ps): every pair of internal nets, each diffusion of one beside each of the other (every finger), each pushed the way its kind allows, with their wells and edge-to-edge spacing (the kit LVS's nets of the layout). Equal: both struck with the same charge. Shared: a strike collected at one diffusion (near) puts s times its charge on the other, s = exp(-d / L) in one well and 0.1 x that across the NWell junction, L = 1 um (stated) and at 0.5 um, 1 um, 2 um (The 90 nm Double-DICE Storage Element To Reduce Single-Event Upsets, section "Abstract" and the reasoning in SPEC.md, proof.strike); the figure is the charge at the near diffusion. Shared strikes are run for the combinations that upset as a pair (below 0.98 x either node struck alone); '-': the pair upsets only where one of its nodes alone does. Listed: the combinations that upset at equal charge.

typ (reports/pairs_sg13g2_dlhq_1_typ.tsv): 172 combinations and values held, 84 upset at equal charge, 28 as a pair:

| pair | wells | spacing (um) | held | equal | s at L | near a, 0.5 um | near b, 0.5 um | near a, 1 um | near b, 1 um | near a, 2 um | near b, 2 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a qint_b n+, b qint n+ | substrate | 1.155 | 1 | 12.11 | 0.3151 | - | - | - | - | - | - |
| a qint_b n+, b qint p+ | across the NWell junction | 1.422 | 0 | 9.308 | 0.02412 | 40.29 | 14.18 | 37.02 | 14.04 | 33.53 | 13.9 |
| a qint_b p+, b qint n+ | across the NWell junction | 1.052 | 1 | 7.935 | 0.03491 | 39.04 | 10.08 | 36.22 | 10.03 | 33.53 | 9.984 |
| a qint_b p+, b qint p+ | NWell | 0.795 | 0 | 18.81 | 0.4516 | - | - | - | - | - | - |
| a qint_b n+, b GATE_BB n+ | substrate | 0.700 | 0 | 38.85 | 0.4966 | 40.58 | 151.9 | 39.9 | 76.09 | 39.42 | 54.24 |
| a qint_b n+, b GATE_BB p+ | across the NWell junction | 0.772 | 1 | 36.31 | 0.04621 | - | - | - | - | - | - |
| a qint_b p+, b GATE_BB n+ | across the NWell junction | 1.126 | 1 | 38.11 | 0.03243 | 40.58 | >2000 | 40.58 | 1049 | 40.48 | 602.8 |
| a qint_b p+, b GATE_BB p+ | NWell | 0.700 | 1 | 30.44 | 0.4966 | 41.38 | 33.28 | 42.59 | 32.49 | 38.85 | 31.71 |
| a qint_b n+, b net8 p+ | across the NWell junction | 1.569 | 0 | 9.816 | 0.02083 | 41.08 | 14.63 | 39.04 | 14.56 | 36.05 | 14.42 |
| a qint_b p+, b net8 p+ | NWell | 0.295 | 0 | 18.81 | 0.7445 | - | - | - | - | - | - |
| a qint_b n+, b Db n+ | substrate | 3.595 | 0 | 42.9 | 0.02746 | - | - | - | - | - | - |
| a qint_b n+, b Db p+ | across the NWell junction | 3.804 | 0 | 38.29 | 0.002228 | 41.58 | >2000 | 41.58 | >2000 | 41.58 | >2000 |
| a qint_b p+, b Db n+ | across the NWell junction | 3.426 | 1 | 39.61 | 0.003251 | 40.68 | >2000 | 40.68 | >2000 | 40.68 | >2000 |
| a qint_b p+, b Db p+ | NWell | 3.415 | 1 | 41.28 | 0.03288 | - | - | - | - | - | - |
| a qint_b n+, b GATE_B n+ | substrate | 1.260 | 0 | 27.3 | 0.2837 | 42.18 | 30.73 | 44.06 | 30.29 | 40.78 | 29.42 |
| a qint_b n+, b GATE_B n+ | substrate | 1.260 | 1 | 26.45 | 0.2837 | - | - | - | - | - | - |
| a qint_b n+, b GATE_B p+ | across the NWell junction | 1.578 | 0 | 36.93 | 0.02063 | 41.58 | >2000 | 41.48 | 1656 | 41.28 | 760.3 |
| a qint_b p+, b GATE_B n+ | across the NWell junction | 1.593 | 0 | 32.73 | 0.02034 | - | - | - | - | - | - |
| a qint_b p+, b GATE_B n+ | across the NWell junction | 1.593 | 1 | 25.95 | 0.02034 | - | - | - | - | - | - |
| a qint_b p+, b GATE_B p+ | NWell | 1.615 | 1 | 43.11 | 0.1989 | - | - | - | - | - | - |
| a qint_b n+, b net4 p+ | across the NWell junction | 1.812 | 0 | 31.79 | 0.01634 | 41.58 | 105.2 | 41.58 | 98.8 | 41.58 | 89.26 |
| a qint_b n+, b net9 n+ | substrate | 1.720 | 1 | 12 | 0.1791 | - | - | - | - | - | - |
| a qint_b p+, b net9 n+ | across the NWell junction | 1.569 | 1 | 8.208 | 0.02083 | 40.29 | 10.13 | 38.67 | 10.11 | 36.14 | 10.06 |
| a qint_b n+, b net7 n+ | substrate | 0.685 | 1 | 307.8 | 0.5041 | - | - | - | - | - | - |
| a qint_b p+, b net7 n+ | across the NWell junction | 0.684 | 1 | 37.65 | 0.05044 | 40.58 | 84.02 | 40.58 | 80.64 | 40.58 | 78.15 |
| a qint n+, b GATE_BB n+ | substrate | 2.195 | 1 | 10.53 | 0.1114 | - | - | - | - | - | - |
| a qint n+, b GATE_BB p+ | across the NWell junction | 2.023 | 1 | 9.628 | 0.01323 | 10.11 | 33.93 | 10.11 | 33.61 | 10.11 | 33.04 |
| a qint p+, b GATE_BB n+ | across the NWell junction | 2.324 | 0 | 14.28 | 0.009786 | - | - | - | - | - | - |
| a qint p+, b GATE_BB p+ | NWell | 1.835 | 0 | 14.11 | 0.1596 | - | - | - | - | - | - |
| a qint n+, b net8 p+ | across the NWell junction | 0.964 | 1 | 21.64 | 0.03814 | - | - | - | - | - | - |
| a qint p+, b net8 p+ | NWell | 0.130 | 0 | 7.309 | 0.8781 | 8.248 | 8.268 | 7.783 | 7.783 | 7.542 | 7.542 |
| a qint n+, b Db n+ | substrate | 2.005 | 1 | 10.11 | 0.1347 | - | - | - | - | - | - |
| a qint n+, b Db p+ | across the NWell junction | 2.275 | 1 | 10.13 | 0.01028 | - | - | - | - | - | - |
| a qint p+, b Db n+ | across the NWell junction | 2.359 | 0 | 14.21 | 0.009454 | - | - | - | - | - | - |
| a qint p+, b Db p+ | NWell | 2.210 | 0 | 14.18 | 0.1097 | - | - | - | - | - | - |
| a qint n+, b GATE_B n+ | substrate | 2.755 | 1 | 9.936 | 0.06361 | - | - | - | - | - | - |
| a qint n+, b GATE_B p+ | across the NWell junction | 2.948 | 1 | 10.3 | 0.005243 | - | - | - | - | - | - |
| a qint p+, b GATE_B n+ | across the NWell junction | 2.824 | 0 | 11.38 | 0.005939 | 14.21 | 30.96 | 14.18 | 30.81 | 14.14 | 30.29 |
| a qint p+, b GATE_B p+ | NWell | 2.750 | 0 | 16.31 | 0.06393 | - | - | - | - | - | - |
| a qint n+, b net4 p+ | across the NWell junction | 0.795 | 1 | 20.77 | 0.04516 | - | - | - | - | - | - |
| a qint p+, b net4 p+ | NWell | 0.130 | 0 | 14.21 | 0.8781 | - | - | - | - | - | - |
| a qint n+, b net9 n+ | substrate | 0.130 | 1 | 5.073 | 0.8781 | 5.725 | 5.725 | 5.402 | 5.402 | 5.235 | 5.235 |
| a qint p+, b net9 n+ | across the NWell junction | 0.841 | 0 | 27.83 | 0.04312 | - | - | - | - | - | - |
| a qint n+, b net7 n+ | substrate | 0.130 | 1 | 10.11 | 0.8781 | - | - | - | - | - | - |
| a qint p+, b net7 n+ | across the NWell junction | 0.799 | 0 | 28.1 | 0.04498 | - | - | - | - | - | - |
| a GATE_BB n+, b net8 p+ | across the NWell junction | 2.158 | 0 | 14.59 | 0.01156 | - | - | - | - | - | - |
| a GATE_BB p+, b net8 p+ | NWell | 1.335 | 1 | 39.81 | 0.2631 | - | - | - | - | - | - |
| a GATE_BB p+, b Db p+ | NWell | 4.455 | 1 | 33.45 | 0.01162 | - | - | - | - | - | - |
| a GATE_BB n+, b GATE_B n+ | substrate | 0.220 | 0 | 27.17 | 0.8025 | 41.68 | 27.56 | 33.61 | 27.43 | 30.22 | 27.3 |
| a GATE_BB n+, b GATE_B n+ | substrate | 0.220 | 1 | 36.49 | 0.8025 | - | - | - | - | - | - |
| a GATE_BB p+, b GATE_B n+ | across the NWell junction | 0.706 | 0 | 32.49 | 0.04938 | - | - | - | - | - | - |
| a GATE_BB p+, b GATE_B n+ | across the NWell junction | 0.706 | 1 | 15.65 | 0.04938 | 33.2 | 25.95 | 32.33 | 25.63 | 31.71 | 25.39 |
| a GATE_BB p+, b GATE_B p+ | NWell | 0.575 | 1 | 71.8 | 0.5627 | - | - | - | - | - | - |
| a GATE_BB n+, b net4 p+ | across the NWell junction | 2.764 | 0 | 92.56 | 0.006305 | >2000 | 106.5 | >2000 | 106.5 | >2000 | 106.2 |
| a GATE_BB p+, b net4 p+ | NWell | 2.375 | 0 | 176.5 | 0.09301 | - | - | - | - | - | - |
| a GATE_BB p+, b net4 p+ | NWell | 2.375 | 1 | 53.2 | 0.09301 | - | - | - | - | - | - |
| a GATE_BB n+, b net9 n+ | substrate | 2.760 | 1 | 10.55 | 0.06329 | - | - | - | - | - | - |
| a GATE_BB p+, b net9 n+ | across the NWell junction | 2.573 | 1 | 9.675 | 0.00763 | 33.93 | 10.15 | 33.69 | 10.15 | 33.12 | 10.13 |
| a GATE_BB p+, b net7 n+ | across the NWell junction | 1.573 | 1 | 28.24 | 0.02073 | 33.93 | 86.71 | 33.85 | 84.02 | 33.69 | 80.45 |
| a net8 p+, b Db n+ | across the NWell junction | 1.482 | 0 | 14.66 | 0.02273 | - | - | - | - | - | - |
| a net8 p+, b Db p+ | NWell | 1.180 | 0 | 14.66 | 0.3073 | - | - | - | - | - | - |
| a net8 p+, b GATE_B n+ | across the NWell junction | 2.548 | 0 | 11.6 | 0.007827 | 14.66 | 30.96 | 14.63 | 30.88 | 14.56 | 30.66 |
| a net8 p+, b GATE_B n+ | across the NWell junction | 2.548 | 1 | 30.07 | 0.007827 | - | - | - | - | - | - |
| a net8 p+, b GATE_B p+ | NWell | 2.250 | 0 | 17.24 | 0.1054 | - | - | - | - | - | - |
| a net8 p+, b net4 p+ | NWell | 0.220 | 0 | 14.66 | 0.8025 | - | - | - | - | - | - |
| a net8 p+, b net9 n+ | across the NWell junction | 0.814 | 1 | 21.54 | 0.04431 | - | - | - | - | - | - |
| a net8 p+, b net7 n+ | across the NWell junction | 0.945 | 0 | 56.52 | 0.03889 | - | - | - | - | - | - |
| a Db n+, b GATE_B n+ | substrate | 5.195 | 0 | 30.14 | 0.005544 | >2000 | 30.96 | >2000 | 30.96 | 403.5 | 30.81 |
| a Db p+, b GATE_B n+ | across the NWell junction | 5.344 | 1 | 26.07 | 0.0004778 | - | - | - | - | - | - |
| a Db n+, b net4 p+ | across the NWell junction | 0.983 | 0 | 135.9 | 0.03741 | - | - | - | - | - | - |
| a Db p+, b net4 p+ | NWell | 0.220 | 0 | 31.18 | 0.8025 | 39.42 | 42.8 | 34.51 | 36.22 | 32.65 | 33.53 |
| a Db n+, b net9 n+ | substrate | 1.635 | 1 | 10.15 | 0.195 | - | - | - | - | - | - |
| a Db p+, b net9 n+ | across the NWell junction | 1.946 | 1 | 10.15 | 0.01429 | - | - | - | - | - | - |
| a Db n+, b net7 n+ | substrate | 0.270 | 1 | 23.61 | 0.7634 | 26.84 | 35.62 | 24.96 | 29.14 | 24.25 | 26.26 |
| a Db p+, b net7 n+ | across the NWell junction | 1.035 | 1 | 121.3 | 0.03551 | - | - | - | - | - | - |
| a GATE_B n+, b net4 p+ | across the NWell junction | 3.277 | 0 | 22.12 | 0.003775 | 30.96 | 106.5 | 30.88 | 102.9 | 30.73 | 91.89 |
| a GATE_B n+, b net4 p+ | across the NWell junction | 3.277 | 1 | 40.58 | 0.003775 | - | - | - | - | - | - |
| a GATE_B n+, b net9 n+ | substrate | 3.320 | 0 | 34.68 | 0.03615 | - | - | - | - | - | - |
| a GATE_B n+, b net9 n+ | substrate | 3.320 | 1 | 10.2 | 0.03615 | - | - | - | - | - | - |
| a GATE_B p+, b net9 n+ | across the NWell junction | 3.501 | 1 | 10.23 | 0.003018 | - | - | - | - | - | - |
| a GATE_B n+, b net7 n+ | substrate | 2.285 | 1 | 25.51 | 0.1018 | 26.26 | 87.55 | 26.14 | 89.69 | 26.01 | 69.92 |
| a GATE_B p+, b net7 n+ | across the NWell junction | 2.493 | 1 | 88.4 | 0.008265 | - | - | - | - | - | - |
| a net4 p+, b net9 n+ | across the NWell junction | 0.795 | 1 | 21.23 | 0.04516 | - | - | - | - | - | - |
| a net9 n+, b net7 n+ | substrate | 0.695 | 1 | 10.13 | 0.4991 | - | - | - | - | - | - |

slow (reports/pairs_sg13g2_dlhq_1_slow.tsv): 172 combinations and values held, 83 upset at equal charge, 30 as a pair:

| pair | wells | spacing (um) | held | equal | s at L | near a, 0.5 um | near b, 0.5 um | near a, 1 um | near b, 1 um | near a, 2 um | near b, 2 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a qint_b n+, b qint n+ | substrate | 1.155 | 1 | 9.769 | 0.3151 | - | - | - | - | - | - |
| a qint_b n+, b qint p+ | across the NWell junction | 1.422 | 0 | 6.864 | 0.02412 | 32.88 | 10.55 | 29.64 | 10.48 | 26.52 | 10.35 |
| a qint_b p+, b qint n+ | across the NWell junction | 1.052 | 1 | 6.141 | 0.03491 | 28.24 | 8.11 | 26.33 | 8.071 | 24.48 | 8.012 |
| a qint_b p+, b qint p+ | NWell | 0.795 | 0 | 14.11 | 0.4516 | - | - | - | - | - | - |
| a qint_b n+, b GATE_BB n+ | substrate | 0.700 | 0 | 30.51 | 0.4966 | 32.57 | 119 | 31.64 | 59.75 | 31.11 | 42.59 |
| a qint_b n+, b GATE_BB p+ | across the NWell junction | 0.772 | 1 | 24.78 | 0.04621 | - | - | - | - | - | - |
| a qint_b p+, b GATE_BB n+ | across the NWell junction | 1.126 | 1 | 27.36 | 0.03243 | 29.35 | >2000 | 29.35 | 762.2 | 29.28 | 439.2 |
| a qint_b p+, b GATE_BB p+ | NWell | 0.700 | 1 | 20.87 | 0.4966 | 30.07 | 22.99 | 30.44 | 22.39 | 26.71 | 21.8 |
| a qint_b n+, b net8 p+ | across the NWell junction | 1.569 | 0 | 7.309 | 0.02083 | 33.69 | 11 | 32.02 | 10.92 | 29.64 | 10.81 |
| a qint_b p+, b net8 p+ | NWell | 0.295 | 0 | 14.28 | 0.7445 | - | - | - | - | - | - |
| a qint_b n+, b Db n+ | substrate | 3.595 | 0 | 35.36 | 0.02746 | - | - | - | - | - | - |
| a qint_b n+, b Db p+ | across the NWell junction | 3.804 | 0 | 31.11 | 0.002228 | 34.1 | >2000 | 34.1 | >2000 | 34.1 | 1896 |
| a qint_b p+, b Db n+ | across the NWell junction | 3.426 | 1 | 28.72 | 0.003251 | 29.42 | >2000 | 29.42 | >2000 | 29.42 | 1540 |
| a qint_b p+, b Db p+ | NWell | 3.415 | 1 | 29.71 | 0.03288 | - | - | - | - | - | - |
| a qint_b n+, b GATE_B n+ | substrate | 1.260 | 0 | 21.02 | 0.2837 | 34.76 | 23.67 | 36.22 | 23.27 | 34.26 | 22.66 |
| a qint_b n+, b GATE_B n+ | substrate | 1.260 | 1 | 20.08 | 0.2837 | - | - | - | - | - | - |
| a qint_b n+, b GATE_B p+ | across the NWell junction | 1.578 | 0 | 29.64 | 0.02063 | 34.1 | >2000 | 34.02 | 1288 | 33.85 | 598.5 |
| a qint_b p+, b GATE_B n+ | across the NWell junction | 1.593 | 0 | 25.08 | 0.02034 | - | - | - | - | - | - |
| a qint_b p+, b GATE_B n+ | across the NWell junction | 1.593 | 1 | 19.7 | 0.02034 | - | - | - | - | - | - |
| a qint_b p+, b GATE_B p+ | NWell | 1.615 | 1 | 30.58 | 0.1989 | - | - | - | - | - | - |
| a qint_b n+, b net4 p+ | across the NWell junction | 1.812 | 0 | 24.42 | 0.01634 | 34.1 | 149 | 34.1 | 125.8 | 34.1 | 100.2 |
| a qint_b n+, b net9 n+ | substrate | 1.720 | 1 | 9.675 | 0.1791 | - | - | - | - | - | - |
| a qint_b p+, b net9 n+ | across the NWell junction | 1.569 | 1 | 6.399 | 0.02083 | 29.14 | 8.169 | 28.17 | 8.129 | 26.58 | 8.09 |
| a qint_b n+, b net7 n+ | substrate | 0.685 | 1 | 435 | 0.5041 | - | - | - | - | - | - |
| a qint_b p+, b net7 n+ | across the NWell junction | 0.684 | 1 | 26.52 | 0.05044 | 29.35 | 93.91 | 29.35 | 84.02 | 29.35 | 77.39 |
| a qint n+, b GATE_BB n+ | substrate | 2.195 | 1 | 8.532 | 0.1114 | - | - | - | - | - | - |
| a qint n+, b GATE_BB p+ | across the NWell junction | 2.023 | 1 | 7.652 | 0.01323 | 8.129 | 23.44 | 8.129 | 23.22 | 8.129 | 22.83 |
| a qint p+, b GATE_BB n+ | across the NWell junction | 2.324 | 0 | 10.63 | 0.009786 | - | - | - | - | - | - |
| a qint p+, b GATE_BB p+ | NWell | 1.835 | 0 | 10.5 | 0.1596 | - | - | - | - | - | - |
| a qint n+, b net8 p+ | across the NWell junction | 0.964 | 1 | 17.29 | 0.03814 | - | - | - | - | - | - |
| a qint p+, b net8 p+ | NWell | 0.130 | 0 | 5.481 | 0.8781 | 6.186 | 6.201 | 5.837 | 5.837 | 5.656 | 5.656 |
| a qint n+, b Db n+ | substrate | 2.005 | 1 | 8.129 | 0.1347 | - | - | - | - | - | - |
| a qint n+, b Db p+ | across the NWell junction | 2.275 | 1 | 8.149 | 0.01028 | - | - | - | - | - | - |
| a qint p+, b Db n+ | across the NWell junction | 2.359 | 0 | 10.58 | 0.009454 | - | - | - | - | - | - |
| a qint p+, b Db p+ | NWell | 2.210 | 0 | 10.55 | 0.1097 | - | - | - | - | - | - |
| a qint n+, b GATE_B n+ | substrate | 2.755 | 1 | 8.032 | 0.06361 | - | - | - | - | - | - |
| a qint n+, b GATE_B p+ | across the NWell junction | 2.948 | 1 | 8.288 | 0.005243 | - | - | - | - | - | - |
| a qint p+, b GATE_B n+ | across the NWell junction | 2.824 | 0 | 8.573 | 0.005939 | 10.58 | 23.78 | 10.55 | 23.67 | 10.53 | 23.27 |
| a qint p+, b GATE_B p+ | NWell | 2.750 | 0 | 12.03 | 0.06393 | - | - | - | - | - | - |
| a qint n+, b net4 p+ | across the NWell junction | 0.795 | 1 | 14.74 | 0.04516 | - | - | - | - | - | - |
| a qint p+, b net4 p+ | NWell | 0.130 | 0 | 10.58 | 0.8781 | - | - | - | - | - | - |
| a qint n+, b net9 n+ | substrate | 0.130 | 1 | 4.081 | 0.8781 | 4.617 | 4.617 | 4.346 | 4.346 | 4.222 | 4.222 |
| a qint p+, b net9 n+ | across the NWell junction | 0.841 | 0 | 20.28 | 0.04312 | - | - | - | - | - | - |
| a qint n+, b net7 n+ | substrate | 0.130 | 1 | 8.129 | 0.8781 | - | - | - | - | - | - |
| a qint p+, b net7 n+ | across the NWell junction | 0.799 | 0 | 17.54 | 0.04498 | - | - | - | - | - | - |
| a GATE_BB n+, b net8 p+ | across the NWell junction | 2.158 | 0 | 10.94 | 0.01156 | - | - | - | - | - | - |
| a GATE_BB p+, b net8 p+ | NWell | 1.335 | 1 | 26.2 | 0.2631 | - | - | - | - | - | - |
| a GATE_BB p+, b Db p+ | NWell | 4.455 | 1 | 22.77 | 0.01162 | 23.44 | >2000 | 23.44 | 1966 | 23.22 | 211.6 |
| a GATE_BB n+, b GATE_B n+ | substrate | 0.220 | 0 | 20.77 | 0.8025 | 31.79 | 20.87 | 25.7 | 20.77 | 23.1 | 20.77 |
| a GATE_BB n+, b GATE_B n+ | substrate | 0.220 | 1 | 26.2 | 0.8025 | - | - | - | - | - | - |
| a GATE_BB p+, b GATE_B n+ | across the NWell junction | 0.706 | 0 | 25.02 | 0.04938 | - | - | - | - | - | - |
| a GATE_BB p+, b GATE_B n+ | across the NWell junction | 0.706 | 1 | 11.4 | 0.04938 | 22.94 | 19.79 | 22.44 | 19.55 | 22.01 | 19.37 |
| a GATE_BB p+, b GATE_B p+ | NWell | 0.575 | 1 | 47.95 | 0.5627 | - | - | - | - | - | - |
| a GATE_BB n+, b net4 p+ | across the NWell junction | 2.764 | 0 | 121.6 | 0.006305 | >2000 | 154.5 | >2000 | 154.2 | >2000 | 153.4 |
| a GATE_BB p+, b net4 p+ | NWell | 2.375 | 0 | 334.2 | 0.09301 | - | - | - | - | - | - |
| a GATE_BB p+, b net4 p+ | NWell | 2.375 | 1 | 32.1 | 0.09301 | - | - | - | - | - | - |
| a GATE_BB n+, b net9 n+ | substrate | 2.760 | 1 | 8.553 | 0.06329 | - | - | - | - | - | - |
| a GATE_BB p+, b net9 n+ | across the NWell junction | 2.573 | 1 | 7.69 | 0.00763 | 23.44 | 8.169 | 23.27 | 8.169 | 22.88 | 8.169 |
| a GATE_BB p+, b net7 n+ | across the NWell junction | 1.573 | 1 | 19.37 | 0.02073 | 23.44 | 102.4 | 23.33 | 91.44 | 23.22 | 80.06 |
| a net8 p+, b Db n+ | across the NWell junction | 1.482 | 0 | 11.02 | 0.02273 | - | - | - | - | - | - |
| a net8 p+, b Db p+ | NWell | 1.180 | 0 | 11.02 | 0.3073 | - | - | - | - | - | - |
| a net8 p+, b GATE_B n+ | across the NWell junction | 2.548 | 0 | 8.762 | 0.007827 | 11.02 | 23.78 | 11 | 23.73 | 10.94 | 23.55 |
| a net8 p+, b GATE_B n+ | across the NWell junction | 2.548 | 1 | 23.67 | 0.007827 | - | - | - | - | - | - |
| a net8 p+, b GATE_B p+ | NWell | 2.250 | 0 | 12.9 | 0.1054 | - | - | - | - | - | - |
| a net8 p+, b net4 p+ | NWell | 0.220 | 0 | 11 | 0.8025 | - | - | - | - | - | - |
| a net8 p+, b net9 n+ | across the NWell junction | 0.814 | 1 | 17.58 | 0.04431 | - | - | - | - | - | - |
| a net8 p+, b net7 n+ | across the NWell junction | 0.945 | 0 | 23.5 | 0.03889 | - | - | - | - | - | - |
| a Db n+, b GATE_B n+ | substrate | 5.195 | 0 | 22.83 | 0.005544 | >2000 | 23.78 | >2000 | 23.78 | 304.9 | 23.67 |
| a Db p+, b GATE_B n+ | across the NWell junction | 5.344 | 1 | 19.84 | 0.0004778 | - | - | - | - | - | - |
| a Db n+, b net4 p+ | across the NWell junction | 0.983 | 0 | 196.3 | 0.03741 | - | - | - | - | - | - |
| a Db p+, b net4 p+ | NWell | 0.220 | 0 | 43.85 | 0.8025 | 61.66 | 49.96 | 51.81 | 46.58 | 47.6 | 45.14 |
| a Db n+, b net9 n+ | substrate | 1.635 | 1 | 8.169 | 0.195 | - | - | - | - | - | - |
| a Db p+, b net9 n+ | across the NWell junction | 1.946 | 1 | 8.188 | 0.01429 | - | - | - | - | - | - |
| a Db n+, b net7 n+ | substrate | 0.270 | 1 | 21.02 | 0.7634 | 30.81 | 29.57 | 25.2 | 24.37 | 22.94 | 22.44 |
| a Db p+, b net7 n+ | across the NWell junction | 1.035 | 1 | 153.4 | 0.03551 | - | - | - | - | - | - |
| a GATE_B n+, b net4 p+ | across the NWell junction | 3.277 | 0 | 16.67 | 0.003775 | 23.78 | 153.8 | 23.73 | 139.6 | 23.61 | 106.5 |
| a GATE_B n+, b net9 n+ | substrate | 3.320 | 0 | 26.2 | 0.03615 | - | - | - | - | - | - |
| a GATE_B n+, b net9 n+ | substrate | 3.320 | 1 | 8.308 | 0.03615 | - | - | - | - | - | - |
| a GATE_B p+, b net9 n+ | across the NWell junction | 3.501 | 1 | 8.228 | 0.003018 | - | - | - | - | - | - |
| a GATE_B n+, b net7 n+ | substrate | 2.285 | 1 | 19.46 | 0.1018 | 19.98 | 106.7 | 19.89 | 135.6 | 19.79 | 55.3 |
| a GATE_B p+, b net7 n+ | across the NWell junction | 2.493 | 1 | 103.4 | 0.008265 | >2000 | 106 | >2000 | 105.7 | >2000 | 104.7 |
| a net4 p+, b net9 n+ | across the NWell junction | 0.795 | 1 | 15.13 | 0.04516 | - | - | - | - | - | - |
| a net9 n+, b net7 n+ | substrate | 0.695 | 1 | 8.169 | 0.4991 | - | - | - | - | - | - |

Floating nodes in hold: nets that a 10 nA probe toward the other rail moves more than half-way there within 1 us (by simulation; D opposite).

- typ, storing 0: net7
- typ, storing 1: net4
- slow, storing 0: net7
- slow, storing 1: net4

## Block (filled by `python -m suhold block`)

### The test block

`make block` (`python -m suhold block`): block/suhold_block.v through OpenROAD-flow-scripts (ihp-sg13g2), then the kit's DRC and LVS, OpenSTA and a gate-level simulation. Written by the run; figures of the last run.

| figure | value |
|---|---|
| cells (without fill) | 145 (2065 fill cells besides) |
| our instances | 9: su_dynlat_1 6, su_sehlat_1 3 |
| cell area | 3308 um2 |
| core / die | 104.6 x 102.1 um / 145 x 145 um |
| utilisation (cell area / core area) | 31.0 % |
| worst slack typ: setup / hold | 0.28 / 0.21 ns |
| worst slack slow: setup / hold | 0.30 / 0.33 ns |
| flow time | 79 s on 4 cores |

| check | result |
|---|---|
| flow | PASS: routed GDS in 79 s on 4 cores |
| drc | PASS: 0 violations in 6_final_suhold_block_full.lyrdb (67 s) |
| lvs | PASS: netlists match (236 nets, 92 devices, 60 pins, 145 subcircuits; 11 s) |
| sta | PASS: worst slack typ setup 0.28 / hold 0.21 ns, slow setup 0.30 / hold 0.33 ns; 9 latches timed |
| glsim | PASS: 2000 cycles, 5988 compares, 0 mismatches, seed 20261216 |

Cells: sg13g2_buf_1 24, sg13g2_buf_4 12, sg13g2_dfrbpq_1 40, sg13g2_inv_1 5, sg13g2_nor2b_1 9, sg13g2_xnor2_1 26, sg13g2_xor2_1 20, su_dynlat_1 6, su_sehlat_1 3.

Clocks (block/constraint.sdc): clk, 5 ns, clocks the flops; phi, of the same period and high from 1.25 to 2.5 ns, opens latch i through phi & en[i]. A latch D path is timed against the opening edge of phi (OpenSTA: slack before any time borrowing).
Setup slack by path group, typ: asynchronous 3.34, gated clock 0.98, clk 1.46, phi 0.28 ns.
Setup slack by path group, slow: asynchronous 2.99, gated clock 0.83, clk 0.64, phi 0.30 ns.
