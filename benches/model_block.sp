Block simulation of da_core for the model
.include header.spice
.include cells.spice
.include passives.sp

* supply and the bench's bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* DC paths of the lines, open from 0.5 GHz up
Lg1 gend g1 1m
Lg2 gend g2 1m
Lg3 gend g3 1m
Lg4 gend g4 1m
Ld1 vdd d1 1m
Ld2 vdd d2 1m
Ld3 vdd d3 1m
Ld4 vdd d4 1m
Ldend vdd dend 1m

* nodes that only capacitors reach, held at DC
Rgin gin 0 1g
Rdout dout 0 1g
Rrfin rfin 0 1g
Rrfout rfout 0 1g
Rgend_arm gend_arm 0 1g
Rdend_arm dend_arm 0 1g

Xcore rfin rfout gin dout g1 g2 g3 g4 d1 d2 d3 d4 gend dend gend_arm dend_arm ibias vdd 0 da_core

* a source at each tap, line end, port node and arm node, AC-coupled; Y is read one driven column at a time
Vg1 ag1 0 dc 0 ac 0
Vg2 ag2 0 dc 0 ac 0
Vg3 ag3 0 dc 0 ac 0
Vg4 ag4 0 dc 0 ac 0
Vd1 ad1 0 dc 0 ac 0
Vd2 ad2 0 dc 0 ac 0
Vd3 ad3 0 dc 0 ac 0
Vd4 ad4 0 dc 0 ac 0
Vgend agend 0 dc 0 ac 0
Vdend adend 0 dc 0 ac 0
Vgin agin 0 dc 0 ac 0
Vdout adout 0 dc 0 ac 0
Vrfin arfin 0 dc 0 ac 0
Vrfout arfout 0 dc 0 ac 0
Vgend_arm agend_arm 0 dc 0 ac 0
Vdend_arm adend_arm 0 dc 0 ac 0
Cg1 ag1 g1 1u
Cg2 ag2 g2 1u
Cg3 ag3 g3 1u
Cg4 ag4 g4 1u
Cd1 ad1 d1 1u
Cd2 ad2 d2 1u
Cd3 ad3 d3 1u
Cd4 ad4 d4 1u
Cgend agend gend 1u
Cdend adend dend 1u
Cgin agin gin 1u
Cdout adout dout 1u
Crfin arfin rfin 1u
Crfout arfout rfout 1u
Cgend_arm agend_arm gend_arm 1u
Cdend_arm adend_arm dend_arm 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* tighten the tolerance, because Newton from the nodeset stops up to 0.1%
* of the cell current short of the bias point at the default 1e-3
option reltol=1e-4

* one AC run for each driven source
foreach port g1 g2 g3 g4 d1 d2 d3 d4 gend dend gin dout rfin rfout gend_arm dend_arm
  alter @v{$port}[acmag] = 1
  ac lin 40 0.5e9 20e9
  wrdata drive_{$port}.dat i(vg1) i(vg2) i(vg3) i(vg4) i(vd1) i(vd2) i(vd3) i(vd4) i(vgend) i(vdend) i(vgin) i(vdout) i(vrfin) i(vrfout) i(vgend_arm) i(vdend_arm)
  alter @v{$port}[acmag] = 0
end

* the passives' own sources stay at 1 V throughout
wrdata passives.dat i(vdegeneration) i(vgate_network)
.endc
.end
