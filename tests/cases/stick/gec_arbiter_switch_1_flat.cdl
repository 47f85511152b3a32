.SUBCKT gec_arbiter_switch_1_flat C TI BI TO BO VDD VSS
*.PININFO C:I TI:I BI:I TO:O BO:O VDD:B VSS:B
* challenge inverter
MP_CN CN C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_CN CN C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* TO gate
MP_TO_C to_pullup C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_TO_BI to_pullup BI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_TO_CN TO CN to_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MP_TO_TI TO TI to_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MN_TO_BI TO BI to_crossed VSS sg13_lv_nmos w=0.74u l=0.13u
MN_TO_C to_crossed C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_TO_TI TO TI to_straight VSS sg13_lv_nmos w=0.74u l=0.13u
MN_TO_CN to_straight CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* BO gate
MP_BO_C bo_pullup C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_BO_TI bo_pullup TI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_BO_CN BO CN bo_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MP_BO_BI BO BI bo_pullup VDD sg13_lv_pmos w=1.12u l=0.13u
MN_BO_TI BO TI bo_crossed VSS sg13_lv_nmos w=0.74u l=0.13u
MN_BO_C bo_crossed C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_BO_BI BO BI bo_straight VSS sg13_lv_nmos w=0.74u l=0.13u
MN_BO_CN bo_straight CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
