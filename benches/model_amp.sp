S21 of pearl-ladder for the model
.include header.spice
.include cells.spice
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include circuits/pearl_ladder.sp

* supply and the bench's bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* 50 ohm ports
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

Xdut p1 p2 ibias vdd 0 pearl_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* tighten the tolerance, because Newton from the nodeset stops up to 0.1%
* of the cell current short of the bias point at the default 1e-3
option reltol=1e-4

* the model's frequencies
sp lin 40 0.5e9 20e9
wrdata amplifier.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
