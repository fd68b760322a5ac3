* setup_ramp: Y follows CK times the complement of A, with no devices. With both inputs on
* ramps of equal length r and A leading CK by d, Y peaks at VDD (1 - d/r)^2 / 4, so Y
* peaks at 10 % of VDD for d = (1 - sqrt(0.4)) r, a setup of 61.257 ps at 100 ps slew.
.subckt setup_ramp A CK Y VDD VSS
By Y VSS V = v(CK, VSS) * (1 - v(A, VSS) / v(VDD, VSS))
.ends setup_ramp
