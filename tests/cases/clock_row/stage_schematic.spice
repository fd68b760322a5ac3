* stage schematic, ports as lineslice writes them
.subckt doe_nor4_k3 A B C D CK Y CK1 CK2 CK3 VDD VSS
XMPRE1 dynamic CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends doe_nor4_k3
