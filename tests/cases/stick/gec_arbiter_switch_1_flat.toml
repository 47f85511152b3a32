[cell]
name = "gec_arbiter_switch_1_flat"
pins = ["C", "TI", "BI", "TO", "BO", "VDD", "VSS"]
nets = ["CN", "to_pullup", "to_crossed", "to_straight", "bo_pullup", "bo_crossed", "bo_straight"]
# one round at 13 sites keeps the case within CI's time; with the inverter on the axis no order
# places at 12. A run of 2026-12-23 with two rounds a width, the inverter on the axis and a
# centre window of 0.6 um routed no order from 13 to 20 sites (five refuted by CP-SAT at 75 to
# 331 s, eleven without a mirror image outside the window)
max_sites = 13
rounds = 1

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[expect]
source = "library cell gec_arbiter_switch_1 as first drawn, with one challenge inverter on the axis, flat"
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
