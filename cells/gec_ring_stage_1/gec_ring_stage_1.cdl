* gec_ring_stage_1: enable-gated ring stage with sample tap, Y = !(A & EN), TAP = A & EN
.SUBCKT gec_ring_stage_1 A EN Y TAP VDD VSS
*.PININFO A:I EN:I Y:O TAP:O VDD:B VSS:B
* nand2, EN on the device next to VSS so that A switches the faster one
MN_EN stack EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_A Y A stack VSS sg13_lv_nmos w=0.74u l=0.13u
MP_A Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_EN Y EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* tap inverter
MN_TAP TAP Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_TAP TAP Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
