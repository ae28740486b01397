Transient kick of pearl-ladder with gate wiring
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include benches/netlists/gate_line_skin.sp
.include benches/netlists/drain_line_skin.sp
.include build/extracted/da_core_split.spice
.include benches/ground/da_core_ground.sp
.include benches/netlists/pearl_ladder_ground_wired.sp
.include benches/netlists/pearl_ladder_ground_wired_skin.sp

* supply and the bench's bias current, one source for each amplifier
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m
Ibias_skin vdd ibias_skin 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8 v(ibias_skin)=0.8

* 0.2 V pulse of 20 ps with 5 ps edges at 1 ns, behind 50 ohm
Vkick kick 0 dc 0 pulse(0 0.2 1n 5p 5p 20p 1)
Rs kick p1 50
Rs_skin kick p3 50

* 50 ohm loads
Rload p2 0 50
Rload_skin p4 0 50

* extracted core on its drawn ground, with 0.3 nH in each vg2 path and 200 pH at each M2's gate,
* the worst of cell_stab's sweep;
* one amplifier with the product's inductors, one with skin-effect inductors
Xdut p1 p2 ibias vdd 0 pearl_ladder_ground_wired lvg2=0.3n lgate=200p
Xskin p3 p4 ibias_skin vdd 0 pearl_ladder_ground_wired_skin lvg2=0.3n lgate=200p

* lossless 50 GHz tank kicked by a current pulse; the post step rejects a run that damps it
Itank 0 tank dc 0 pulse(0 1m 1n 5p 5p 20p 1)
Ltank tank 0 0.1n
Ctank tank 0 101.3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* keep the default trapezoidal integration, which does not damp ringing as gear does
save v(p2) v(p4) v(tank)
tran 1p 11.5n 0 1p
let out_q10 = v(p2)
let out_skin = v(p4)
let tank = v(tank)
wrdata kick.dat out_q10 out_skin tank
.endc
.end
