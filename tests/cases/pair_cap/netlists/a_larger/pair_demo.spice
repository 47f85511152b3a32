* pair_demo, hand-written for the pair-capacitance report (OA 0.1 fF above OB)
.subckt pair_demo IA IB OA OB VDD VSS
X0 OA IA VDD VDD sg13_lv_pmos ad=0.2576p pd=1.58u as=0.2576p ps=1.58u w=1.12u l=0.13u pre_layout=0
X1 OA IA VSS VSS sg13_lv_nmos ad=0.1702p pd=1.2u as=0.1702p ps=1.2u w=0.74u l=0.13u pre_layout=0
X2 OB IB VDD VDD sg13_lv_pmos ad=0.2576p pd=1.58u as=0.2576p ps=1.58u w=1.12u l=0.13u pre_layout=0
X3 OB IB VSS VSS sg13_lv_nmos ad=0.1702p pd=1.2u as=0.1702p ps=1.2u w=0.74u l=0.13u pre_layout=0
Cw0 IA VSS 3e-16
Cw1 IB VSS 3e-16
Cw2 IA OA 1e-16
Cw3 IB OB 1e-16
Cw4 OA VDD 5e-16
Cw5 OB VDD 5e-16
Cw6 OA OB 2e-17
Cw7 OA VSS 4.8e-16
Cw8 OB VSS 3.8e-16
.ends pair_demo
