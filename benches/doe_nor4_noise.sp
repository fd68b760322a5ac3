* doe_nor4_k3 noise: 300 mV, 200 ps glitch on A in evaluation, every other input low, Y high
Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS doe_nor4_k3
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
Vb B 0 0
Vc C 0 0
Vd D 0 0
Cl Y 0 10f

* CK high from 1.0667 ns. The evaluation ends at 4 ns, where CK starts to fall, and Y is
* read there. The glitch is 200 ps wide at half height with 20 ps edges.
Vck CK 0 PWL(0 0 1n 0 1066.67p {vdd} 4n {vdd} 4066.67p 0)
Va A 0 PULSE(0 0.3 2n 20p 20p 180p)

.control
set num_threads=1
tran 10p 4.2n
meas tran supply find v(VDD) at=500p
meas tran y_end find v(Y) at=4n
let noise_end = y_end / supply * 100
echo "noise_y_end_pct = $&noise_end"
.endc
.end
