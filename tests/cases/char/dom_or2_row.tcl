# a domino OR2 followed by an inverter, in the form lineslice row writes
cell dom_or2_row
width 9.60
height 3.78
ports {IN {class input use signal} B {class input use signal} CK {class input use clock} N1 {class output use signal} OUT {class output use signal} VDD {class inout use power} VSS {class inout use ground}}
functions {N1 CK&(IN|B) OUT !(CK&(IN|B))}
precharge !CK
