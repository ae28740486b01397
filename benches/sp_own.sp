S-parameters of pearl-ladder with each port on its own end's ground
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include benches/netlists/gate_line_skin.sp
.include benches/netlists/drain_line_skin.sp
.include build/extracted/da_core_split.spice
.include benches/ground/da_core_ground.sp
.include benches/netlists/pearl_ladder_ground_ends.sp
.include benches/netlists/pearl_ladder_ground_ends_skin.sp

* supply and the bench's bias current, one source for each amplifier
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m
Ibias_skin vdd ibias_skin 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8 v(ibias_skin)=0.8

* 50 ohm ports, 1 and 2 on the product, 3 and 4 on the copy with skin-effect
* inductors; port 2 returns to the output end's vss pins, and the two
* ends meet outside the core only through ljoin, as where each pad brings its
* own ground and the chip's grounds join far away
.param ljoin=1n
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 out_dut dc 0 ac 0 portnum 2 z0 50
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
V4 p4 out_skin dc 0 ac 0 portnum 4 z0 50
Ljoin_dut out_dut 0 {ljoin}
Ljoin_skin out_skin 0 {ljoin}

Xdut p1 p2 ibias vdd 0 out_dut pearl_ladder_ground_ends
Xskin p3 p4 ibias_skin vdd 0 out_skin pearl_ladder_ground_ends_skin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* tighten the tolerance, because Newton from the nodeset stops up to 0.1%
* of the cell current short of the bias point at the default 1e-3
option reltol=1e-4

sp lin 400 0.1e9 40e9
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
wrdata sp_skin.dat S_3_3 S_4_3 S_3_4 S_4_4
.endc
.end
