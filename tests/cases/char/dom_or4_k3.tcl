# dom_or4_k3 description in the form lineslice gen writes; the width is a stand-in until the layout exists
cell dom_or4_k3
width 5.76
height 3.78
ports {A {class input use signal} B {class input use signal} C {class input use signal} D {class input use signal} CK {class input use clock} Y {class output use signal} CK1 {class input use clock} CK2 {class input use clock} CK3 {class input use clock} VDD {class inout use power} VSS {class inout use ground}}
functions {Y CK&(A|B|C|D)}
precharge !CK
peer sg13g2_or4_1
