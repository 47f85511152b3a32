.SUBCKT inv_fold Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
MN0 Y A VSS VSS sg13_lv_nmos w=0.2u ng=2
+ l=130.00n
.ENDS inv_fold
