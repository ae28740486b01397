Cell currents and ground potentials of pearl-ladder with the drawn ground
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include build/extracted/da_core_split.spice
.include benches/ground/da_core_ground.sp
.include benches/netlists/pearl_ladder_ground.sp

* supply and the bench's bias current, which the supply also carries
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* quiet 50 ohm ports; every vss pin of the core joins the bench's ground
Rsource p1 0 50
Rload p2 0 50

Xdut p1 p2 ibias vdd 0 pearl_ladder_ground

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* run 1 us from the operating point, past ten gate-bias time constants
save i(Vdd) @n.xdut.xcore.xsplit.x1.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xsplit.x2.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xsplit.x3.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xsplit.x4.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xsplit.xmirror.xm1.nsg13_lv_nmos[ids]
save v(xdut.xcore.ret_cell1_source) v(xdut.xcore.ret_cell2_source) v(xdut.xcore.ret_cell3_source) v(xdut.xcore.ret_cell4_source) v(xdut.xcore.ret_replica)
save @n.xdut.xcore.xsplit.xcascode.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xsplit.xclamp.xmf.nsg13_lv_nmos[ids]
tran 1n 1u 0 1n
let supply_current = -i(Vdd)
let cell1 = @n.xdut.xcore.xsplit.x1.xm1.nsg13_lv_nmos[ids]
let cell2 = @n.xdut.xcore.xsplit.x2.xm1.nsg13_lv_nmos[ids]
let cell3 = @n.xdut.xcore.xsplit.x3.xm1.nsg13_lv_nmos[ids]
let cell4 = @n.xdut.xcore.xsplit.x4.xm1.nsg13_lv_nmos[ids]
let replica = @n.xdut.xcore.xsplit.xmirror.xm1.nsg13_lv_nmos[ids]
* the vdd join carries at most the core's own DC current from vdd, which
* flows through the vg2 pull-up into the diode stack and through the clamp's follower
let core_vdd = @n.xdut.xcore.xsplit.xcascode.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsplit.xclamp.xmf.nsg13_lv_nmos[ids]
let ground_cell1 = v(xdut.xcore.ret_cell1_source)
let ground_cell2 = v(xdut.xcore.ret_cell2_source)
let ground_cell3 = v(xdut.xcore.ret_cell3_source)
let ground_cell4 = v(xdut.xcore.ret_cell4_source)
let ground_replica = v(xdut.xcore.ret_replica)
wrdata power_ground.dat supply_current cell1 cell2 cell3 cell4 replica core_vdd ground_cell1 ground_cell2 ground_cell3 ground_cell4 ground_replica
.endc
.end
