* precharge device EQ in the pull-up only, B in the pull-down only
.SUBCKT split Y X A B EQ VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 X EQ VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 X B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
