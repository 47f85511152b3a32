[cell]
name = "nand2"
pins = ["A", "B", "C", "VDD", "VSS"]
nets = ["n1"]
max_sites = 12
rounds = 8

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[expect]
source = "Stick Diagram of a Two-Input NAND Gate, the whole page"
no_break = true
reference_orders = [["B", "A"]]
routing = false

# the output C has one diffusion node in each row, so the pull-up row reads VDD B C A VDD
[[expect.contacts]]
net = "C"
count = 2

[[expect.between]]
row = "pmos"
net = "C"
gates = ["A", "B"]
