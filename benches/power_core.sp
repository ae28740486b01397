Supply power of pearl-ladder with the drawn core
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

* run 1 us from the operating point, past ten gate-bias time constants;
* the extracted core is flat, so no device of it is probed by name
save i(Vdd)
tran 1n 1u 0 1n
let supply_current = -i(Vdd)
wrdata power.dat supply_current
.endc
.end
