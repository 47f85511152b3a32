* stand-in for sg13g2_dfrbp_1, only a load on D, written by hand for tests/test_ring_check.py
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cd D VSS 1f
rq Q VSS 1meg
rqn Q_N VSS 1meg
.ends sg13g2_dfrbp_1
