inputs = ["A", "EN"]
outputs = ["Y"]

[function]
Y = "!(A&EN)"

# Y rises when A falls, so this path, which leaves A low, gives a falling Y
[[arc]]
pin = "Y"
related = "A"
sense = "negative_unate"
rise = [["A=0 EN=1"]]
