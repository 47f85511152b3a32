[cell]
name = "gec_arbiter_latch_1"
pins = ["T", "B", "Q", "QN", "VDD", "VSS"]
nets = ["latch_t", "latch_b", "stack_t", "stack_b"]
max_sites = 22
rounds = 8

[fold]
nmos_max_width = 0.74
pmos_max_width = 1.12

[expect]
source = "library cell gec_arbiter_latch_1"
# the NMOS graph has four odd nodes (Q, QN, latch_t, latch_b), so one break at least
no_break = false
routing = true

[[mirror]]
devices = ["MP_T_INPUT", "MP_B_INPUT"]

[[mirror]]
devices = ["MP_T_FEEDBACK", "MP_B_FEEDBACK"]

[[mirror]]
devices = ["MN_T_INPUT", "MN_B_INPUT"]

[[mirror]]
devices = ["MN_T_FEEDBACK", "MN_B_FEEDBACK"]

[[mirror]]
devices = ["MP_Q", "MP_QN"]

[[mirror]]
devices = ["MN_Q", "MN_QN"]
