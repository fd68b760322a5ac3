* doe_nor4_k3 setup of A to CK rising, typ, 100 ps on A and 40 ps on CK: a second simulation of the char figure
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include doe_nor4_k3.spice
Xdut A B C D CK Y CK1 CK2 CK3 VDD VSS doe_nor4_k3
Vdd VDD 0 1.2
Vss VSS 0 0
Va A 0 PWL(0 0 1n 0)
Vb B 0 0
Vc C 0 0
Vd D 0 0
Vck CK 0 PWL(0 0 1n 0 1.0666667n 1.2)
Vck1 CK1 0 0
Vck2 CK2 0 0
Vck3 CK3 0 0
Cl Y 0 10f
.options method=gear
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1

* setup in ps, A's 50 % point before CK's at 1.0333 ns; Y must stay below 0.12 V
set early = 200
set late = -400
repeat 20
  let setup = ($early + $late) / 2
  let start = 1.0333333e-9 - setup * 1e-12 - 83.333333e-12
  let finish = start + 166.66667e-12
  alter @va[pwl] = [ 0 0 $&start 0 $&finish 1.2 ]
  tran 0.5p 2.5n 0 0.5p
  meas tran peak max v(Y) from=0 to=2.5n
  if peak < 0.12
    set early = "$&setup"
  else
    set late = "$&setup"
  end
  destroy all
end
echo "setup_ps $early $late"
quit
.endc
.end
