.SUBCKT e_ab_cd A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:O VDD:B VSS:B
MPA p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPC E C p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPD E D p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MNA E A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNC E C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MND n2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
