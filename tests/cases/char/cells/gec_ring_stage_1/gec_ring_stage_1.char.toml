inputs = ["A", "EN"]
outputs = ["Y", "TAP"]

[function]
Y = "!(A&EN)"
TAP = "A&EN"

[[arc]]
pin = "Y"
related = "A"
sense = "negative_unate"
rise = [["A=1 EN=1"]]
fall = [["A=0 EN=1"]]

[[arc]]
pin = "Y"
related = "EN"
sense = "negative_unate"
rise = [["A=1 EN=1"]]
fall = [["A=1 EN=0"]]

[[arc]]
pin = "TAP"
related = "A"
sense = "positive_unate"
rise = [["A=0 EN=1"]]
fall = [["A=1 EN=1"]]

[[arc]]
pin = "TAP"
related = "EN"
sense = "positive_unate"
rise = [["A=1 EN=0"]]
fall = [["A=1 EN=1"]]

[[leakage]]
when = "!A&!EN"
path = ["A=0 EN=0"]

[[leakage]]
when = "!A&EN"
path = ["A=0 EN=1"]

[[leakage]]
when = "A&!EN"
path = ["A=1 EN=0"]

[[leakage]]
when = "A&EN"
path = ["A=1 EN=1"]
