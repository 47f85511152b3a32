* six NMOS devices in six columns, MN_A and MN_B mirrored; MN_C also touches Y1 and MN_D Y2
.SUBCKT mirror_even Y1 Y2 W V A B C D E F VSS
MN_A Y1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_B Y2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_C Y1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_D Y2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_E W E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_F V F VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
