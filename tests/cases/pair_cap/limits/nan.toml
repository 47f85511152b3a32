[cell]
name = "pair_demo"
pins = ["IA", "IB", "OA", "OB", "VDD", "VSS"]
max_sites = 8

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[pairs]
cap_limit_ff = nan
centre_um = 0.6

[[mirror]]
devices = ["MP_A", "MP_B"]

[[mirror]]
devices = ["MN_A", "MN_B"]
