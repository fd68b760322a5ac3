* dom_or4_k3 CK rise to Y rise at the standard point, typ, A high: a second simulation of the char figure
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include dom_or4_k3.spice
Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS dom_or4_k3
Vdd VDD 0 1.2
Vss VSS 0 0
Va A 0 1.2
Vb B 0 0
Vc C 0 0
Vd D 0 0
Vck CK 0 PWL(0 0 0.5n 0 0.56667n 1.2)
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
Cl Y 0 10f
.options method=gear
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
tran 0.5p 2.5n 0 0.5p
meas tran delay trig v(CK) val=0.6 rise=1 targ v(Y) val=0.6 rise=1
meas tran slew trig v(Y) val=0.24 rise=1 targ v(Y) val=0.96 rise=1
quit
.endc
.end
