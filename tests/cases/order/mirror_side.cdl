* five NMOS devices, MN_A and MN_B mirrored; Y1 pairs with Y2 and MN_C also touches Y1
.SUBCKT mirror_side Y1 Y2 W V A B C D E VSS
MN_A Y1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_B Y2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_C Y1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_D W D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_E V E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
