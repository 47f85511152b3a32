* one inverter, the smallest cell with more than one placement
.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
