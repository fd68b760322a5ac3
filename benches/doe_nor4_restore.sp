* doe_nor4_k3 keeper restore: a 100 ps current pulse dips the dynamic node by 0.3 V in evaluation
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
Cl Y 0 10f
Vck CK 0 PWL(0 0 1n 0 1066.67p {vdd})

* A unit pulse, 100 ps at half height and over by 2.11 ns, drives the current sink.
* The control block sets its gain (A/V), so the gain here is only a start.
Vshape shape 0 PULSE(0 1 2n 10p 10p 90p)
Gdip xdut.dynamic 0 shape 0 100u

.control
set num_threads=1

* bisect the pulse amplitude until the dip is 0.300 to 0.302 V
set low = 0
set high = 1e-3
repeat 20
  let amplitude = ($low + $high) / 2
  alter @gdip[gain] = $&amplitude
  tran 10p 2.5n
  meas tran before find v(xdut.dynamic) at=1.99n
  meas tran bottom min v(xdut.dynamic) from=2n to=2.5n
  let dip = before - bottom
  if dip < 0.3
    set low = "$&amplitude"
  else
    set high = "$&amplitude"
  end
  if dip >= 0.3 and dip < 0.302
    break
  end
end

* final run at the upper bound, so the dip is never short of 0.3 V
alter @gdip[gain] = $high
tran 10p 4.2n
meas tran supply find v(VDD) at=500p
meas tran before find v(xdut.dynamic) at=1.99n
meas tran bottom min v(xdut.dynamic) from=2n to=4.11n
meas tran after find v(xdut.dynamic) at=4.11n
let dip = before - bottom
let restore_level = after / supply * 100
let amplitude_ua = $high * 1e6
echo "restore_dip_v = $&dip"
echo "restore_level_pct = $&restore_level"
echo "restore_pulse_ua = $&amplitude_ua"
.endc
.end
