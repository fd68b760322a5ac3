# a made-up precharged gate whose output is CK times the complement of A, for the setup bisection
cell setup_ramp
width 3.84
height 3.78
ports {A {class input use signal} CK {class input use clock} Y {class output use signal} VDD {class inout use power} VSS {class inout use ground}}
functions {Y {CK & !A}}
precharge !CK
setup {CK A}
