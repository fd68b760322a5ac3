# doe_nor4_k3 description in the form lineslice gen writes, before the slice is drawn
cell doe_nor4_k3
width 11.04
height 3.78
ports {A {class input use signal} B {class input use signal} C {class input use signal} D {class input use signal} CK {class input use clock} Y {class output use signal} CK1 {class input use clock} CK2 {class input use clock} CK3 {class input use clock} VDD {class inout use power} VSS {class inout use ground}}
functions {Y {CK & !(A|B|C|D)}}
peer sg13g2_nor4_1
precharge !CK
setup {CK {A B C D}}
