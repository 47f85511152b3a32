* stand-in for gec_ring_stage_1 with ideal delays, written by hand for tests/test_ring_check.py
* Y falls 70 ps after A rises and rises 30 ps after A falls, with the shape of A's edge
.subckt gec_ring_stage_1 A EN Y TAP VDD VSS
tslow A VSS slow VSS z0=50 td=70p
rslow slow VSS 50
tfast A VSS fast VSS z0=50 td=30p
rfast fast VSS 50
by Y VSS v = v(VDD, VSS) - min(v(slow, VSS), v(fast, VSS))
btap TAP VSS v = v(VDD, VSS) - v(Y, VSS)
.ends gec_ring_stage_1
