* Clock-driver row: CK1 to CK3 edges of clkdrv3 into sixteen doe_nor4_k3 stages and their straps
xrow IN OUT PH1 PH2 PH3 VDD VSS chain_doe4_k3_s16
Vdd VDD 0 {vdd}
Vss VSS 0 0

* IN stays low. Every stage still clocks, and the clock load of a stage hardly depends
* on its data, so the chain pattern is not needed here.
Vin IN 0 0

* the chain bench's clock: T = 1 ns, phase k rising at (k-1)T/3, high for T/2, 20 ps edges
Vph1 PH1 0 PULSE(0 {vdd} 100p 20p 20p 480p 1000p)
Vph2 PH2 0 PULSE(0 {vdd} 433.333p 20p 20p 480p 1000p)
Vph3 PH3 0 PULSE(0 {vdd} 766.667p 20p 20p 480p 1000p)

.control
set num_threads=1

* A 1 ps step bound, because the figures are 20%-80% times of 20 to 40 ps.
tran 1p 3600p
meas tran supply find v(VDD) at=3000p
let low = 0.2 * supply
let high = 0.8 * supply

* third edge of every phase, after two whole cycles
meas tran t_ck1_rise trig v(xrow.CK1) val=$&low rise=3 targ v(xrow.CK1) val=$&high rise=3
meas tran t_ck1_fall trig v(xrow.CK1) val=$&high fall=3 targ v(xrow.CK1) val=$&low fall=3
meas tran t_ck2_rise trig v(xrow.CK2) val=$&low rise=3 targ v(xrow.CK2) val=$&high rise=3
meas tran t_ck2_fall trig v(xrow.CK2) val=$&high fall=3 targ v(xrow.CK2) val=$&low fall=3
meas tran t_ck3_rise trig v(xrow.CK3) val=$&low rise=3 targ v(xrow.CK3) val=$&high rise=3
meas tran t_ck3_fall trig v(xrow.CK3) val=$&high fall=3 targ v(xrow.CK3) val=$&low fall=3

let ck1_rise = t_ck1_rise * 1e12
let ck1_fall = t_ck1_fall * 1e12
let ck2_rise = t_ck2_rise * 1e12
let ck2_fall = t_ck2_fall * 1e12
let ck3_rise = t_ck3_rise * 1e12
let ck3_fall = t_ck3_fall * 1e12
echo "ck1_rise_ps = $&ck1_rise"
echo "ck1_fall_ps = $&ck1_fall"
echo "ck2_rise_ps = $&ck2_rise"
echo "ck2_fall_ps = $&ck2_fall"
echo "ck3_rise_ps = $&ck3_rise"
echo "ck3_fall_ps = $&ck3_fall"
.endc
.end
