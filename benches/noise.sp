Noise figure of pearl-ladder
.include circuits/gate_line.sp
.include circuits/drain_line.sp
.include circuits/da_core.sp
.include circuits/pearl_ladder.sp
.include circuits/termination.sp

* supply and the bench's bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* 50 ohm source at the device temperature, noiseless 50 ohm load
Vs src 0 dc 0 ac 1
Rs src p1 50
Rload p2 0 50 noisy=0

Xdut p1 p2 ibias vdd 0 pearl_ladder

* lone termination against an ideal resistor of the same value
Vt tsrc 0 dc 0 ac 1
Rtfeed tsrc tn 1e6 noisy=0
Xterm tn 0 termination
Vr rsrc 0 dc 0 ac 0
Rrfeed rsrc rn 1e6 noisy=0
Rref rn 0 50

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

* termination resistance at 1 GHz
ac lin 1 1e9 1e9
let rterm = real(v(tn) / ((1 - v(tn)) / 1e6))
echo "termination_ohm = $&rterm"
set rterm_value = $&rterm

* rppd noise must equal an ideal resistor's
noise v(tn) Vt lin 2 1e9 2e9
setplot previous
let term_noise = onoise_spectrum[0]
set term_noise_value = $&term_noise
alter Rref resistance = $rterm_value
noise v(rn) Vr lin 2 1e9 2e9
setplot previous
let ratio = ($term_noise_value / onoise_spectrum[0])^2
echo "rppd_noise_ratio = $&ratio"
.endc
.end
