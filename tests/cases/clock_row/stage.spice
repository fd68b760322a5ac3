* made-up extraction of one stage: 2.89 fF on its clock stub
.subckt doe_nor4_k3 A B C D CK Y CK1 CK2 CK3 VDD VSS
X0 dynamic CK VDD VDD sg13_lv_pmos ad=0.1065p pd=1.31u as=0.1065p ps=1.31u w=0.3u l=0.13u pre_layout=0
Cw0 CK VSS 2f
Cw1 CK CK3 0.89f
Cw2 A VSS 1f
.ends doe_nor4_k3
