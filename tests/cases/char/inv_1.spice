* inv_1, extracted by Magic, kept as a test input
.subckt inv_1 A Y CK1 CK2 CK3 VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2627p pd=2.19u as=0.2627p ps=2.19u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3976p pd=2.95u as=0.3976p ps=2.95u w=1.12u l=0.13u pre_layout=0
Cw0 A CK1 1.758e-17
Cw1 A CK2 2.446e-17
Cw2 A CK3 4.234e-16
Cw3 A VDD 1.3895e-16
Cw4 A VSS 2.8014e-16
Cw5 A Y 2.0834e-16
Cw6 CK1 CK2 8.303e-16
Cw7 CK1 CK3 3.106e-17
Cw8 CK1 VDD 2.817e-17
Cw9 CK1 VSS 2.8937e-16
Cw10 CK1 Y 4e-18
Cw11 CK2 CK3 8.3666e-16
Cw12 CK2 VDD 3.766e-17
Cw13 CK2 VSS 7.633e-17
Cw14 CK2 Y 1.232e-17
Cw15 CK3 VDD 5.876e-17
Cw16 CK3 VSS 1.4035e-16
Cw17 CK3 Y 7.833e-17
Cw18 VDD VSS 1.9328e-16
Cw19 VDD Y 1.9007e-16
Cw20 VSS Y 3.3519e-16
.ends inv_1
