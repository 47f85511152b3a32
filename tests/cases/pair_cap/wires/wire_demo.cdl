* wire_demo: three Metal1 wires and no device (A alone, B and C side by side)
.SUBCKT wire_demo A B C
.ENDS
