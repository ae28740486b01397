Output compression of pearl-ladder at 6 GHz
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include circuits/da_core.sp
.include circuits/pearl_ladder.sp

.param amp=0.01
.option method=gear reltol=1e-4

* supply and the bench's bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* 6 GHz source behind 50 ohm, 50 ohm load
Vs src 0 dc 0 sin(0 {amp} 6e9)
Rs src p1 50
Rload p2 0 50

Xdut p1 p2 ibias vdd 0 pearl_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "point pin_dbm pout_dbm drain1_first_v drain1_second_v drain2_first_v drain2_second_v drain3_first_v drain3_second_v drain4_first_v drain4_second_v" > p1db.dat

* sweep available input power from -20 to +8 dBm in 2 dB steps
let point = 1
let pin = -20
while pin <= 8
  let vsrc = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alterparam amp = $&vsrc
  reset

  * Save again after every reset. reset drops the device vectors, and each
  * [vdss] would read its last value down the whole window.
  save v(p2) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
  save v(xdut.xcore.x1.x) v(xdut.xcore.x1.s) v(xdut.xcore.x2.x) v(xdut.xcore.x2.s)
  save v(xdut.xcore.x3.x) v(xdut.xcore.x3.s) v(xdut.xcore.x4.x) v(xdut.xcore.x4.s)
  save @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[vdss]
  save @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[vdss]
  save @n.xdut.xcore.x1.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.x2.xm2.nsg13_lv_nmos[vdss]
  save @n.xdut.xcore.x3.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.x4.xm2.nsg13_lv_nmos[vdss]

  * Run 9 ns before measuring. The drain's DC moves when the drive starts and rings in
  * the 30 nH choke against the DC blocks near 170 MHz, and by 9 ns it moves about 1 mV.
  tran 1p 12n 9n 1p

  * fundamental over the last 18 cycles
  linearize v(p2)
  let c = v(p2) * cos(2 * pi * 6e9 * time)
  let s = v(p2) * sin(2 * pi * 6e9 * time)
  meas tran ci avg c from=9n to=12n
  meas tran si avg s from=9n to=12n
  let pout = 10 * log10(1e3 * (4 * (ci^2 + si^2)) / (2 * 50))
  set pout_value = $&pout
  setplot previous

  * each drain's mean over either half of the window
  set drains = ""
  let k = 1
  while k <= 4
    let d = v(xdut.d{$&k})
    meas tran dfirst avg d from=9n to=10.5n
    meas tran dsecond avg d from=10.5n to=12n
    set drains = "$drains $&dfirst $&dsecond"
    let k = k + 1
  end
  echo "$&point $&pin $pout_value $drains" >> p1db.dat

  * VDS and VDSAT of both devices of every cell over the window
  let k = 1
  while k <= 4
    let m1_vds{$&k} = v(xdut.xcore.x{$&k}.x) - v(xdut.xcore.x{$&k}.s)
    let m1_vdsat{$&k} = @n.xdut.xcore.x{$&k}.xm1.nsg13_lv_nmos[vdss]
    let m2_vds{$&k} = v(xdut.d{$&k}) - v(xdut.xcore.x{$&k}.x)
    let m2_vdsat{$&k} = @n.xdut.xcore.x{$&k}.xm2.nsg13_lv_nmos[vdss]
    let k = k + 1
  end
  wrdata p1db_headroom_{$&point}.dat m1_vds1 m1_vdsat1 m2_vds1 m2_vdsat1 m1_vds2 m1_vdsat2 m2_vds2 m2_vdsat2 m1_vds3 m1_vdsat3 m2_vds3 m2_vdsat3 m1_vds4 m1_vdsat4 m2_vds4 m2_vdsat4
  let pin = pin + 2
  let point = point + 1
end
.endc
.end
