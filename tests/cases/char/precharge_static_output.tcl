# a domino cell with a second output that no precharge clock reaches
cell dom_mixed_probe
width 3.84
height 3.78
ports {A {class input use signal} B {class input use signal} CK {class input use clock} Y {class output use signal} Z {class output use signal} VDD {class inout use power} VSS {class inout use ground}}
functions {Y CK&A Z !B}
precharge !CK
