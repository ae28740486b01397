Supply power of pearl-ladder
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include circuits/da_core.sp
.include circuits/pearl_ladder.sp

* supply and the bench's bias current, which the supply also carries
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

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

* run 1 us from the operating point, past ten gate-bias time constants
save i(Vdd) @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[ids]
tran 1n 1u 0 1n
let supply_current = -i(Vdd)
wrdata power.dat supply_current

* cell currents over the last 100 ns
meas tran i_cell1 avg @n.xdut.xcore.x1.xm1.nsg13_lv_nmos[ids] from=900n to=1u
meas tran i_cell2 avg @n.xdut.xcore.x2.xm1.nsg13_lv_nmos[ids] from=900n to=1u
meas tran i_cell3 avg @n.xdut.xcore.x3.xm1.nsg13_lv_nmos[ids] from=900n to=1u
meas tran i_cell4 avg @n.xdut.xcore.x4.xm1.nsg13_lv_nmos[ids] from=900n to=1u
let cell1_ma = 1e3 * i_cell1
let cell2_ma = 1e3 * i_cell2
let cell3_ma = 1e3 * i_cell3
let cell4_ma = 1e3 * i_cell4
echo "cell1_ma = $&cell1_ma"
echo "cell2_ma = $&cell2_ma"
echo "cell3_ma = $&cell3_ma"
echo "cell4_ma = $&cell4_ma"
.endc
.end
