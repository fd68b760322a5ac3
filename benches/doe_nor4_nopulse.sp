* doe_nor4_k3 no pulse: A high from precharge, every other input low, Y must stay low through evaluation
Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS doe_nor4_k3
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
Vb B 0 0
Vc C 0 0
Vd D 0 0

* A settles 450 ps before CK rises, and CK stays high to the end of the run
Va A 0 PWL(0 0 200p 0 266.67p {vdd})
Vck CK 0 PWL(0 0 700p 0 766.67p {vdd})
Cl Y 0 10f

.control
set num_threads=1
tran 10p 2n
meas tran supply find v(VDD) at=600p
meas tran y_peak max v(Y) from=700p to=2n
let nopulse_peak = y_peak / supply * 100
echo "nopulse_y_peak_pct = $&nopulse_peak"
.endc
.end
