* pair_demo: two mirrored inverters, a test cell of the pair-capacitance report
* pairs: (IA, IB) through the gates, (OA, OB) through the drains
.SUBCKT pair_demo IA IB OA OB VDD VSS
MP_A OA IA VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_A OA IA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_B OB IB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_B OB IB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
