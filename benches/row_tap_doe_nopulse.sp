* row_tap_doe no pulse: IN high from precharge, every other input low, N2 must stay low through evaluation
Xdut IN B_1 C_1 D_1 CK N1 B_2 C_2 D_2 N2 OUT CK1 CK2 CK3 VDD VSS row_tap_doe
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
Vb1 B_1 0 0
Vc1 C_1 0 0
Vd1 D_1 0 0
Vb2 B_2 0 0
Vc2 C_2 0 0
Vd2 D_2 0 0

* IN settles 450 ps before CK rises, and CK stays high to the end of the run
Vin IN 0 PWL(0 0 200p 0 266.67p {vdd})
Vck CK 0 PWL(0 0 700p 0 766.67p {vdd})
Cn2 N2 0 10f
Cout OUT 0 10f

.control
set num_threads=1
tran 10p 2n
meas tran supply find v(VDD) at=600p
meas tran n2_peak max v(N2) from=700p to=2n
let nopulse_peak = n2_peak / supply * 100
echo "nopulse_n2_peak_pct = $&nopulse_peak"
.endc
.end
