* gec_puf_bit_1: cross-coupled NOR latch PUF bit with reset
* R high pulls both latch nodes low; when R falls, device mismatch decides
.SUBCKT gec_puf_bit_1 R Q QN VDD VSS
*.PININFO R:I Q:O QN:O VDD:B VSS:B
* nor a = !(R | latch_b), R-gated PMOS next to VDD
MP_A_RESET pull_a R VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_A_CROSS latch_a latch_b pull_a VDD sg13_lv_pmos w=1.12u l=0.13u
MN_A_RESET latch_a R VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_A_CROSS latch_a latch_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* nor b = !(R | latch_a)
MP_B_RESET pull_b R VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_B_CROSS latch_b latch_a pull_b VDD sg13_lv_pmos w=1.12u l=0.13u
MN_B_RESET latch_b R VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_B_CROSS latch_b latch_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* equal output inverters, Q high when latch_a ends high
MP_QN QN latch_a VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_QN QN latch_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Q Q latch_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_Q Q latch_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
