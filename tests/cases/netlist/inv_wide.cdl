.SUBCKT inv_wide A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130.00n
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
