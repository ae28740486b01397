Start-up of pearl-ladder from a supply and bias ramp
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include circuits/da_core.sp
.include circuits/pearl_ladder.sp

* supply and the bench's bias current rise together from zero over 100 ns
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Ibias vdd ibias dc 0.5m pwl(0 0 100n 0.5m)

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
option numdgt=9

* take vg2 at full supply from the operating point
op
let vg2_op = v(xdut.xcore.vg2)
set vg2_op_value = $&vg2_op

* ramp from zero and run past ten gate-bias time constants
save v(xdut.xcore.vg2) @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[ids]
tran 1n 1.1u 0 1n
meas tran vg2_at_zero find v(xdut.xcore.vg2) at=0

* cell currents over the last 100 ns
meas tran i_cell1 avg @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids] from=1u to=1.1u
meas tran i_cell2 avg @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[ids] from=1u to=1.1u
meas tran i_cell3 avg @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[ids] from=1u to=1.1u
meas tran i_cell4 avg @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[ids] from=1u to=1.1u
let cell1_ma = 1e3 * i_cell1
let cell2_ma = 1e3 * i_cell2
let cell3_ma = 1e3 * i_cell3
let cell4_ma = 1e3 * i_cell4
echo "cell1_ma = $&cell1_ma"
echo "cell2_ma = $&cell2_ma"
echo "cell3_ma = $&cell3_ma"
echo "cell4_ma = $&cell4_ma"

* vg2 at the end against its operating point
meas tran vg2_end avg v(xdut.xcore.vg2) from=1u to=1.1u
let vg2_offset = 1e3 * (vg2_end - $vg2_op_value)
echo "vg2_v = $&vg2_end"
echo "vg2_offset_mv = $&vg2_offset"

* find the last crossing of 95% of each final value
let cell1_near = 0.95 * i_cell1
let cell4_near = 0.95 * i_cell4
let vg2_near = 0.95 * vg2_end
meas tran t_cell1 when @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids]=$&cell1_near cross=last
meas tran t_cell4 when @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[ids]=$&cell4_near cross=last
meas tran t_vg2 when v(xdut.xcore.vg2)=$&vg2_near cross=last
let cell1_rise_ns = 1e9 * t_cell1
let cell4_rise_ns = 1e9 * t_cell4
let vg2_rise_ns = 1e9 * t_vg2
echo "cell1_rise_ns = $&cell1_rise_ns"
echo "cell4_rise_ns = $&cell4_rise_ns"
echo "vg2_rise_ns = $&vg2_rise_ns"
.endc
.end
