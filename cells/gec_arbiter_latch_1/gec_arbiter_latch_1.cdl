.SUBCKT gec_arbiter_latch_1 T B Q QN VDD VSS
*.PININFO T:I B:I Q:O QN:O VDD:B VSS:B
* T side nand
MP_T_INPUT latch_t T VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_T_FEEDBACK latch_t latch_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_T_INPUT latch_t T stack_t VSS sg13_lv_nmos w=0.74u l=0.13u
MN_T_FEEDBACK stack_t latch_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* B side nand
MP_B_INPUT latch_b B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_B_FEEDBACK latch_b latch_t VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_B_INPUT latch_b B stack_b VSS sg13_lv_nmos w=0.74u l=0.13u
MN_B_FEEDBACK stack_b latch_t VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* output inverters
MP_Q Q latch_t VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_Q Q latch_t VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_QN QN latch_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_QN QN latch_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
