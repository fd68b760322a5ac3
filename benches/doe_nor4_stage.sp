* doe_nor4_k3 output stage: delayed clock rise at the NAND input to Y rise, every input low, standard slew and load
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

* 40 ps from 20 % to 80 % is a 66.7 ps ramp
Vck CK 0 PWL(0 0 700p 0 766.67p {vdd})
Cl Y 0 10f

.control
set num_threads=1
tran 10p 1.5n
meas tran supply find v(VDD) at=600p
let half = supply / 2
meas tran t_stage trig v(xdut.ck_delayed) val=$&half rise=1 targ v(Y) val=$&half rise=1
let stage_delay = t_stage * 1e12
echo "stage_delay_ps = $&stage_delay"
.endc
.end
