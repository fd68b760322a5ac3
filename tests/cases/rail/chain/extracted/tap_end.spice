* tap_end for the rail bench's tests, a netlist of our own rather than an extraction
.subckt tap_end D CK1 CK2 CK3 VDD VSS
C0 D VSS 0.5f
C1 CK1 VSS 1f
C2 CK2 VSS 1f
C3 CK3 VSS 1f
C4 VDD VSS 2f
.ends tap_end
