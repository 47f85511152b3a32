[cell]
name = "inverter"
pins = ["A", "Y", "VDD", "VSS"]
nets = []
max_sites = 6

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12
