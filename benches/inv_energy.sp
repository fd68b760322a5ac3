* inv_1 supply energy over one input cycle at the standard slew and load
Xinv A Y CK1 CK2 CK3 VDD VSS inv_1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
* 40 ps from 20 % to 80 % is a 66.7 ps ramp; 2 ns between edges lets Y settle
Va A 0 PWL(0 0 100p 0 166.67p {vdd} 2100p {vdd} 2166.67p 0)
Cl Y 0 10f
.control
set num_threads=1
tran 1p 4.2n 0 4p
meas tran q_supply integ i(Vdd) from=50p to=4150p
meas tran supply find v(VDD) at=1n
let e_transition = -q_supply * supply / 2 * 1e15
echo "e_transition_fj = $&e_transition"
.endc
.end
