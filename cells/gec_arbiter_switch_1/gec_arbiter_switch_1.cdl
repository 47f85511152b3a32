* gec_arbiter_switch_1: arbiter PUF switch stage, TO = !(C ? BI : TI), BO = !(C ? TI : BI)
* two AOI22 gates that are mirror images of each other, each with its own challenge inverter
.SUBCKT gec_arbiter_switch_1 C TI BI TO BO VDD VSS
*.PININFO C:I TI:I BI:I TO:O BO:O VDD:B VSS:B
* challenge inverters, one for each gate, so cn_l and cn_r stay inside their halves
MP_CN_L cn_l C VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MP_CN_R cn_r C VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MN_CN_L cn_l C VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MN_CN_R cn_r C VSS VSS sg13_lv_nmos w=0.37u l=0.13u
* TO gate
MP_TO_C to_pullup C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_TO_BI to_pullup BI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_TO_CN TO cn_l to_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MP_TO_TI TO TI to_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MN_TO_BI TO BI to_crossed VSS sg13_lv_nmos w=0.74u l=0.13u
MN_TO_C to_crossed C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_TO_TI TO TI to_straight VSS sg13_lv_nmos w=0.74u l=0.13u
MN_TO_CN to_straight cn_l VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* BO gate
MP_BO_C bo_pullup C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_BO_TI bo_pullup TI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_BO_CN BO cn_r bo_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MP_BO_BI BO BI bo_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MN_BO_TI BO TI bo_crossed VSS sg13_lv_nmos w=0.74u l=0.13u
MN_BO_C bo_crossed C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_BO_BI BO BI bo_straight VSS sg13_lv_nmos w=0.74u l=0.13u
MN_BO_CN bo_straight cn_r VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
