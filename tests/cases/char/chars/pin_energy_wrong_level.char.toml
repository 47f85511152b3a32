inputs = ["R"]
outputs = ["Q", "QN"]

# The state before the first reset is arbitrary in silicon. Both the characteriser and the
# logic check start the latch with latch_a low and latch_b high (Q low), which the statetable
# takes as its all-zero state, so that the reset arc to Q can be simulated. The value after R
# falls is set by mismatch and is left to the pufbit benches.
start = { latch_a = "0", latch_b = "vdd" }

[statetable]
inputs = "R"
nodes = "IQ LA"
table = "H : - - : H L, L : H L : X X, L : L L : N N, L : H H : N N, L : L H : X X"

[function]
Q = "IQ"
QN = "!LA"

[[arc]]
pin = "Q"
related = "R"
sense = "positive_unate"
rise = [["R=0"]]

# the other decided state, from a start of its own
[[arc]]
pin = "QN"
related = "R"
sense = "positive_unate"
rise = [["R=0"]]
start = { latch_a = "vdd", latch_b = "0" }

[[leakage]]
when = "R"
path = ["R=1"]

[[leakage]]
when = "!R"
path = ["R=0"]

# the release from reset switches one output as mismatch decides, and no arc describes it
[[pin_energy]]
pin = "R"
fall = [["R=0"]]
