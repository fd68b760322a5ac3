* clkdrv3 clock edges (20 % to 80 %) into a lumped load on each phase, 20 ps PH edges
Xdrv D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vd D 0 0
* 20 ps from 20 % to 80 % is a 33.33 ps ramp; the phases switch 300 ps apart
Vph1 PH1 0 PWL(0 0 100p 0 133.33p {vdd} 1000p {vdd} 1033.33p 0)
Vph2 PH2 0 PWL(0 0 400p 0 433.33p {vdd} 1300p {vdd} 1333.33p 0)
Vph3 PH3 0 PWL(0 0 700p 0 733.33p {vdd} 1600p {vdd} 1633.33p 0)
Cl1 CK1 0 120f
Cl2 CK2 0 120f
Cl3 CK3 0 120f
.control
set num_threads=1
* 120 fF is the worst phase of a 16-stage row of doe_nor4_k3 from the Liberty pin
* capacitances (CK2: six CK pins, 17 straps and tracks, 7 tap slices); the other loads
* bracket it
foreach load 60 100 120 150
  let farads = $load * 1e-15
  alter cl1 = $&farads
  alter cl2 = $&farads
  alter cl3 = $&farads
  tran 1p 2n 0 1p
  meas tran supply find v(VDD) at=50p
  let low = 0.2 * supply
  let high = 0.8 * supply
  let middle = 0.5 * supply
  let worst = 0
  foreach phase 1 2 3
    meas tran rise trig v(ck$phase) val=$&low rise=1 targ v(ck$phase) val=$&high rise=1
    meas tran fall trig v(ck$phase) val=$&high fall=1 targ v(ck$phase) val=$&low fall=1
    meas tran delay trig v(ph$phase) val=$&middle rise=1 targ v(ck$phase) val=$&middle rise=1
    let rise_ps = rise * 1e12
    let fall_ps = fall * 1e12
    echo "ck{$phase}_rise_ps_{$load}ff = $&rise_ps"
    echo "ck{$phase}_fall_ps_{$load}ff = $&fall_ps"
    if rise_ps > worst
      let worst = rise_ps
    end
    if fall_ps > worst
      let worst = fall_ps
    end
  end
  echo "edge_max_ps_{$load}ff = $&worst"
  destroy all
end
.endc
.end
