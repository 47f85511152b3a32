# test cell of the pair-capacitance report; only [pairs] and [[mirror]] are read
[cell]
name = "pair_demo"
pins = ["IA", "IB", "OA", "OB", "VDD", "VSS"]

[pairs]
cap_limit_ff = 0.05
centre_um = 0.6

[[mirror]]
devices = ["MP_A", "MP_B"]

[[mirror]]
devices = ["MN_A", "MN_B"]
