[cell]
name = "f_apb_cd"
pins = ["A", "B", "C", "D", "F", "VDD", "VSS"]
nets = ["n1", "n2", "p1"]
max_sites = 14
rounds = 8

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[expect]
source = "Layout I (Stick Diagram), Exercise 1"
no_break = true
routing = false
# the exercise gives no answer, so the order is judged against the derived shared orders alone
