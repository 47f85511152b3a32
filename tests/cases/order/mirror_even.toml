[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[[mirror]]
devices = ["MN_A", "MN_B"]
