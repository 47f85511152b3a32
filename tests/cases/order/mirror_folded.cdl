* MA and MB fold into two fingers each; MA_f2 is a device of its own on W, and so is MW
.SUBCKT mirror_folded Y1 Y2 W A B C D VSS
MA Y1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MB Y2 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MA_f2 W C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MW W D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
