[cell]
name = "f_ab_e_cd"
pins = ["A", "B", "C", "D", "E", "F", "VDD", "VSS"]
nets = ["n1", "n2", "n3", "n4"]
max_sites = 16
rounds = 8

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[expect]
source = "Stick Diagram Design of a Complementary Static CMOS Device, Method, step 2"
no_break = true
reference_orders = [["A", "B", "E", "D", "C"]]
routing = false
