* three inverters in a chain and an NMOS pass device that touches none of them
.SUBCKT chain_pass A Y P Q G VDD VSS
*.PININFO A:I G:I Y:O P:B Q:B VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Q G P VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 net2 net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 net2 net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y net2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Y net2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
