# a domino OR2 with a precharge line of three words
cell dom_or2_probe
width 3.84
height 3.78
ports {A {class input use signal} B {class input use signal} CK {class input use clock} Y {class output use signal} VDD {class inout use power} VSS {class inout use ground}}
functions {Y CK&(A|B)}
precharge ! CK
