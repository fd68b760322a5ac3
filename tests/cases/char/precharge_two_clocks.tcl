# a domino cell whose output depends on both precharge clocks
cell dom_and_probe
width 3.84
height 3.78
ports {A {class input use signal} CK_0 {class input use clock} CK_1 {class input use clock} Y {class output use signal} VDD {class inout use power} VSS {class inout use ground}}
functions {Y CK_0&CK_1&A}
precharge {!CK_0 !CK_1}
