Noise figure of pearl-ladder with the drawn ground
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include build/extracted/da_core_split.spice
.include benches/ground/da_core_ground.sp
.include benches/netlists/pearl_ladder_ground.sp

* supply and the bench's bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* 50 ohm source at the device temperature, noiseless 50 ohm load; every vss pin joins the bench's ground
Vs src 0 dc 0 ac 1
Rs src p1 50
Rload p2 0 50 noisy=0

Xdut p1 p2 ibias vdd 0 pearl_ladder_ground

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* tighten the tolerance, because Newton from the nodeset stops up to 0.1%
* of the cell current short of the bias point at the default 1e-3
option reltol=1e-4

* amplifier noise from 2 to 10 GHz
noise v(p2) Vs lin 81 2e9 10e9
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end
