# a two-bit domino array whose precharge line is written as sign-off's expression
cell dom_or2_x2
width 3.84
height 7.56
ports {A0 {class input use signal} B0 {class input use signal} CK_0 {class input use clock} Y0 {class output use signal} A1 {class input use signal} B1 {class input use signal} CK_1 {class input use clock} Y1 {class output use signal} VDD {class inout use power} VSS {class inout use ground}}
functions {Y0 CK_0&(A0|B0) Y1 CK_1&(A1|B1)}
precharge {!CK_0 & !CK_1}
