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
option numdgt=9
save v(p2) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.xcore.x1.x) v(xdut.xcore.x1.s) v(xdut.xcore.x2.x) v(xdut.xcore.x2.s) v(xdut.xcore.x3.x) v(xdut.xcore.x3.s) v(xdut.xcore.x4.x) v(xdut.xcore.x4.s) @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.x1.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.x2.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.x3.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.x4.xm2.nsg13_lv_nmos[vdss]
echo "pin_dbm pout_dbm m1_margin_v m2_margin_v m2_vds_peak_v drain1_first_v drain1_second_v drain2_first_v drain2_second_v drain3_first_v drain3_second_v drain4_first_v drain4_second_v" > p1db.dat

* sweep available input power from -20 to +8 dBm in 2 dB steps
let pin = -20
while pin <= 8
  let vsrc = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alterparam amp = $&vsrc
  reset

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

  * least headroom over the same cycles, and each drain's mean over either half
  let m1 = 10
  let m2 = 10
  let vdpk = 0
  set drains = ""
  let k = 1
  while k <= 4
    let x = v(xdut.xcore.x{$&k}.x)
    let source = v(xdut.xcore.x{$&k}.s)
    let d = v(xdut.d{$&k})
    let mm1 = x - source - @n.xdut.xcore.x{$&k}.xm1.nsg13_lv_nmos[vdss]
    let mm2 = d - x - @n.xdut.xcore.x{$&k}.xm2.nsg13_lv_nmos[vdss]
    let vd2 = d - x
    meas tran lo1 min mm1 from=9n to=12n
    meas tran lo2 min mm2 from=9n to=12n
    meas tran hi2 max vd2 from=9n to=12n
    meas tran dfirst avg d from=9n to=10.5n
    meas tran dsecond avg d from=10.5n to=12n
    if lo1 < m1
      let m1 = lo1
    end
    if lo2 < m2
      let m2 = lo2
    end
    if hi2 > vdpk
      let vdpk = hi2
    end
    set drains = "$drains $&dfirst $&dsecond"
    let k = k + 1
  end
  echo "$&pin $pout_value $&m1 $&m2 $&vdpk $drains" >> p1db.dat
  let pin = pin + 2
end
.endc
.end
