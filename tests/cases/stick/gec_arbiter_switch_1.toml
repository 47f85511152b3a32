[cell]
name = "gec_arbiter_switch_1"
pins = ["C", "TI", "BI", "TO", "BO", "VDD", "VSS"]
nets = ["CN", "to_pullup", "to_crossed", "to_straight", "bo_pullup", "bo_crossed", "bo_straight"]
# one round at 12 sites keeps the case within CI's time: with pin bars and mirror-matched
# routing, a run of 2026-12-23 with two rounds a width refuted seven orders from 12 to 15 sites
# at up to 859 s of CP-SAT an order before it was stopped
max_sites = 12
rounds = 1

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[expect]
source = "library cell gec_arbiter_switch_1"
# unbroken orders exist only with the two gates unmirrored
no_break = false
routing = true

[pairs]
cap_limit_ff = 0.05
centre_um = 0.6

[[mirror]]
devices = ["MP_TO_C", "MP_BO_C"]

[[mirror]]
devices = ["MP_TO_BI", "MP_BO_TI"]

[[mirror]]
devices = ["MP_TO_CN", "MP_BO_CN"]

[[mirror]]
devices = ["MP_TO_TI", "MP_BO_BI"]

[[mirror]]
devices = ["MN_TO_BI", "MN_BO_TI"]

[[mirror]]
devices = ["MN_TO_C", "MN_BO_C"]

[[mirror]]
devices = ["MN_TO_TI", "MN_BO_BI"]

[[mirror]]
devices = ["MN_TO_CN", "MN_BO_CN"]
