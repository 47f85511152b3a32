.SUBCKT nand2 A B C VDD VSS
*.PININFO A:I B:I C:O VDD:B VSS:B
MPA C A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB C B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNA C A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
