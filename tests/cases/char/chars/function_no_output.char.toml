inputs = ["A", "EN"]
outputs = ["Y"]

[function]
Y = "!(A&EN)"
TAP = "A&EN"

[[arc]]
pin = "Y"
related = "A"
sense = "negative_unate"
rise = [["A=1 EN=1"]]
