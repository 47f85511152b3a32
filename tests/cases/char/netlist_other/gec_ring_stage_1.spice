* gec_ring_stage_1 is named here, but the only subcircuit is gec_ring_stage_10
.subckt gec_ring_stage_10 A EN Y TAP VDD VSS
X0 Y A stack VSS sg13_lv_nmos w=0.74u l=0.13u
X1 stack EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 TAP Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 TAP Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends gec_ring_stage_10
