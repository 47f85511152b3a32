inputs = ["T", "B"]
outputs = ["Q", "QN"]

[function]
Q = "IQ"
QN = "IQN"

[[arc]]
pin = "Q"
related = "T"
sense = "positive_unate"
fall = [["T=1 B=0"], ["T=1 B=0", "T=1 B=1"]]

[[leakage]]
when = "!T&!B"
path = ["T=0 B=0"]

[[leakage]]
when = "T&B"
path = ["T=1 B=0", "T=1 B=1"]
also = ["T=0 B=1", "T=1 B=1"]
