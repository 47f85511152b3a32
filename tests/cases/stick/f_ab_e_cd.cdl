.SUBCKT f_ab_e_cd A B C D E F VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:O VDD:B VSS:B
MPA n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB n1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPE n2 E n1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPD F D n2 VDD sg13_lv_pmos w=1.12u l=0.13u
MPC F C n2 VDD sg13_lv_pmos w=1.12u l=0.13u
MNA F A n3 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNE F E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MND F D n4 VSS sg13_lv_nmos w=0.74u l=0.13u
MNC n4 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
