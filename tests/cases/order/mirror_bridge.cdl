* cross-coupled pair with an equaliser split into a mirrored pair between latch_a and latch_b
.SUBCKT mirror_bridge latch_a latch_b EQ VSS
MN_A latch_a latch_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_B latch_b latch_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_EQ_A latch_a EQ latch_b VSS sg13_lv_nmos w=0.74u l=0.13u
MN_EQ_B latch_b EQ latch_a VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
