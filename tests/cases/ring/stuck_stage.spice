* stand-in for gec_ring_stage_1 whose Y never leaves VDD, written by hand for tests/test_ring_check.py
.subckt gec_ring_stage_1 A EN Y TAP VDD VSS
ra A VSS 1meg
vy Y VDD 0
vtap TAP VSS 0
.ends gec_ring_stage_1
