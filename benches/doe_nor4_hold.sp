* doe_nor4_k3 keeper hold: lowest dynamic node over 100 ns of evaluation with every input low
Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS doe_nor4_k3
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
Va A 0 0
Vb B 0 0
Vc C 0 0
Vd D 0 0

* precharge for 1 ns, then CK high from 1.0667 ns to the end
Vck CK 0 PWL(0 0 1n 0 1066.67p {vdd})
Cl Y 0 10f

.control
set num_threads=1
tran 100p 101.1n
meas tran supply find v(VDD) at=500p
meas tran lowest min v(xdut.dynamic) from=1066.67p to=101066.67p
let hold_min = lowest / supply * 100
echo "hold_min_pct = $&hold_min"
.endc
.end
