* su_dynlat_1: plain dynamic latch. Q follows D while GATE = 1; S holds !D on its
* own capacitance while GATE = 0. Hand-written schematic, not extracted.
.SUBCKT su_dynlat_1 D GATE Q VDD VSS
* GATE inverter: GN = !GATE
MP_GN GN GATE VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MN_GN GN GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
* clocked inverter onto the storage node S: clock devices at the rails, data at S
MP_CK PM GN VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MP_D S D PM VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MN_CK NM GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
MN_D S D NM VSS sg13_lv_nmos w=0.74u l=0.13u m=1
* output inverter: Q = !S
MP_Q Q S VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=1
MN_Q Q S VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
.ENDS
