Start-up of pearl-ladder from supply and bias sequences
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include circuits/da_core.sp
.include circuits/pearl_ladder.sp

* sequence: bias current, when it starts, when the supply ramp starts, ramp time,
* and whether the supply falls instead of rising
.param ib=0.5m t_ib=0 t_vdd=100n ramp=100n fall=0

* supply and bias current rise from zero, or the supply falls with the bias held;
* the bias has its own source so that it can lead the supply, and a 10 ns edge
Vdd vdd 0 dc {vdd} pwl(0 {fall * vdd} {t_vdd + 1p} {fall * vdd} {t_vdd + ramp} {(1 - fall) * vdd})
Ibias 0 ibias dc {ib} pwl(0 0 {t_ib + 1p} 0 {t_ib + 10n} {ib})

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* quiet 50 ohm ports
Rsource p1 0 50
Rload p2 0 50

Xdut p1 p2 ibias vdd 0 pearl_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* gear and a tighter tolerance keep the kit's MOS models stepping through the ramps
option method=gear reltol=1e-4

let vdd_full = @vdd[dc]

* the sequences: bias 100 ns ahead of a 100 ns or 1 us supply ramp, supply
* 200 ns ahead of the bias, and twice the bias; each stop leaves the gate line
* 1.5 us to settle after the last source
set names = ( early early_1us late early_1ma early_1ma_1us )
set currents = ( 0.5m 0.5m 0.5m 1m 1m )
set bias_starts = ( 0 0 300n 0 0 )
set supply_starts = ( 100n 100n 0 100n 100n )
set supply_ramps = ( 100n 1u 100n 100n 1u )
set stops = ( 2.2u 3.1u 2.4u 2.2u 3.1u )
let k = 1
while k <= 5
  set name = $names[$&k]
  alterparam ib = $currents[$&k]
  alterparam t_ib = $bias_starts[$&k]
  alterparam t_vdd = $supply_starts[$&k]
  alterparam ramp = $supply_ramps[$&k]
  reset

  * Save again after every reset. reset drops the device vectors, and each
  * cell's current would read its last value down the whole column.
  save v(ibias) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.xcore.vg2)
  save @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[ids]
  save @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[ids]
  save @n.xdut.xcore.xmirror.xm1.nsg13_lv_nmos[ids]

  * vg2 at full supply and this bias current
  op
  let vg2_dc = v(xdut.xcore.vg2)
  set op_plot = $curplot

  tran 1n $stops[$&k] 0 1n
  let gate_replica = v(ibias)
  let gate1 = v(xdut.g1)
  let gate2 = v(xdut.g2)
  let gate3 = v(xdut.g3)
  let gate4 = v(xdut.g4)
  let vg2 = v(xdut.xcore.vg2)
  let vg2_op = 0 * time + {$op_plot}.vg2_dc
  let cell1 = @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids]
  let cell2 = @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[ids]
  let cell3 = @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[ids]
  let cell4 = @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[ids]
  let replica = @n.xdut.xcore.xmirror.xm1.nsg13_lv_nmos[ids]
  wrdata startup_{$name}.dat gate_replica gate1 gate2 gate3 gate4 vg2 vg2_op cell1 cell2 cell3 cell4 replica
  let k = k + 1
end

* the supply falls over 100 ns or 1 us with 0.5 or 1 mA held, and over 10 ns or
* 1 ns with 1 mA held, 1 us after both came up; the bias no longer finds the
* replica once vg2 sags, so only the gates are judged
set names = ( fall fall_1us fall_1ma fall_1ma_1us fall_1ma_10ns fall_1ma_1ns )
set currents = ( 0.5m 0.5m 1m 1m 1m 1m )
set supply_ramps = ( 100n 1u 100n 1u 10n 1n )
set stops = ( 2.6u 3.5u 2.6u 3.5u 2.6u 2.6u )
alterparam fall = 1
alterparam t_ib = 0
alterparam t_vdd = 1u
let k = 1
while k <= 6
  set name = $names[$&k]
  alterparam ib = $currents[$&k]
  alterparam ramp = $supply_ramps[$&k]
  reset
  save v(ibias) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
  tran 1n $stops[$&k] 0 1n
  let gate_replica = v(ibias)
  let gate1 = v(xdut.g1)
  let gate2 = v(xdut.g2)
  let gate3 = v(xdut.g3)
  let gate4 = v(xdut.g4)
  wrdata startup_{$name}.dat gate_replica gate1 gate2 gate3 gate4
  let k = k + 1
end
alterparam fall = 0

* the supply swept in DC, the limit of a ramp slow enough for every node to follow
set names = ( sweep sweep_1ma )
set currents = ( 0.5m 1m )
let k = 1
while k <= 2
  set name = $names[$&k]
  alterparam ib = $currents[$&k]
  reset
  save v(ibias) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
  dc Vdd 0 $&vdd_full 5m
  let gate_replica = v(ibias)
  let gate1 = v(xdut.g1)
  let gate2 = v(xdut.g2)
  let gate3 = v(xdut.g3)
  let gate4 = v(xdut.g4)
  wrdata startup_{$name}.dat gate_replica gate1 gate2 gate3 gate4
  let k = k + 1
end
.endc
.end
