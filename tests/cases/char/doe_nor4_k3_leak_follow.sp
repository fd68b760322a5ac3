* doe_nor4_k3 leakage with D and CK high at typ: the 2 ns window after CK rises from
* precharge, against the last 10 us of 100 us. Run from the project's root after make char,
* on the netlist of signoff extract: ngspice -b tests/cases/char/doe_nor4_k3_leak_follow.sp
* Not run in CI. Power is that of every source, the high inputs' too, as char takes it.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.20
.include build/extracted/doe_nor4_k3.spice
Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS doe_nor4_k3
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
Va A 0 0
Vb B 0 0
Vc C 0 0
Vd D 0 {vdd}
Vck CK 0 PWL(0 0 100p 0 166.67p {vdd})
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
option method=gear
tran 1p 3.6667n 0 4p
let w = -(1.2 * i(vdd) + 1.2 * i(vd) + 1.2 * i(vck))
meas tran window avg w from=1.6667n to=3.6667n
let window_pw = window * 1e12
echo "window_pw = $&window_pw"
tran 1n 100u 0 1u
let w = -(1.2 * i(vdd) + 1.2 * i(vd) + 1.2 * i(vck))
meas tran late avg w from=90u to=100u
let late_pw = late * 1e12
echo "late_pw = $&late_pw"
.endc
.end
