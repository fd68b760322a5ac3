# inv_1 description, as lineslice gen writes it
cell inv_1
width 2.88
height 3.78
ports {A {class input use signal} Y {class output use signal} CK1 {class input use clock} CK2 {class input use clock} CK3 {class input use clock} VDD {class inout use power} VSS {class inout use ground}}
functions {Y !A}
peer sg13g2_inv_1
