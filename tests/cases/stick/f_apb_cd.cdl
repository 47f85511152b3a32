.SUBCKT f_apb_cd A B C D F VDD VSS
*.PININFO A:I B:I C:I D:I F:O VDD:B VSS:B
MPA p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB F B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPC F C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPD F D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNA F A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB F B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNC n1 C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MND n2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
