.SUBCKT forms A Y VDD VSS
*.pininfo A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD SG13_LV_PMOS W=1.12e-6 L = 0.13u NG=2
MN0 Y A VSS VSS sg13_lv_nmos w= 740n l =130n m=3
MN1 Y A VSS VSS sg13_lv_nmos w=1.125u l=0.13u
.ends forms
.end
