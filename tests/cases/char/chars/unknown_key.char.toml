inputs = ["A", "EN"]
outputs = ["Y"]

[function]
Y = "!(A&EN)"

[[arc]]
pin = "Y"
related = "A"
sense = "negative_unate"
edge = "rise"
rise = [["A=1 EN=1"]]
