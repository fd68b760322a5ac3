* short, flat, with the devices of its slices
.subckt short IN OUT CK1 CK2 CK3 VDD VSS
X0 x1_dynamic CK2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 x1_dynamic IN x1_foot VSS sg13_lv_nmos w=0.74u l=0.13u
X2 x1_dynamic VSS x1_foot VSS sg13_lv_nmos w=0.74u l=0.13u
X3 x1_dynamic VSS x1_foot VSS sg13_lv_nmos w=0.74u l=0.13u
X4 x1_dynamic VSS x1_foot VSS sg13_lv_nmos w=0.74u l=0.13u
X5 x1_foot CK2 VSS VSS sg13_lv_nmos w=2.22u l=0.13u
X6 OUT x1_dynamic VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X7 OUT x1_dynamic VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X8 x1_dynamic OUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends short
