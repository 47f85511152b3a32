* Y = !((A*B) + E + (C*D))
.SUBCKT aoi221 Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MPA net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB net1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPE net2 E net1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPC Y C net2 VDD sg13_lv_pmos w=1.12u l=0.13u
MPD Y D net2 VDD sg13_lv_pmos w=1.12u l=0.13u
MNA Y A net3 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB net3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNE Y E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MND Y D net4 VSS sg13_lv_nmos w=0.74u l=0.13u
MNC net4 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
