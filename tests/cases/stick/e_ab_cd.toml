[cell]
name = "e_ab_cd"
pins = ["A", "B", "C", "D", "E", "VDD", "VSS"]
nets = ["n1", "n2", "p1"]
max_sites = 14
rounds = 8

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[expect]
source = "Advanced Stick Diagrams, the example E = (A*B)+(C*D)"
no_break = true
reference_orders = [["B", "A", "C", "D"]]
routing = false

# each entry: the net has exactly one diffusion node in the row, shared by the
# two devices whose gate nets are listed

# pull-down row, VSS B A C D VSS: E in the middle with one series path on either side
[[expect.between]]
row = "nmos"
net = "E"
gates = ["A", "C"]

[[expect.between]]
row = "pmos"
net = "E"
gates = ["C", "D"]

[[expect.between]]
row = "pmos"
net = "VDD"
gates = ["A", "B"]
