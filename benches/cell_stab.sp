Cascode-gate loop and output impedance of da_cell
.include circuits/cascode_bias.sp
.include circuits/mirror_bias.sp
.include circuits/termination.sp
.include benches/netlists/da_cell_wired.sp

* wiring from the local bypass to M2's gate, swept below
.param lgate=0

* supply and the bench's bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 0.5m

* start the operating point with the bias net at 0.8 V: from 0 V its only
* paths to ground are transistors that are off, and Newton throws it to
* absurd voltages (doc/notes/operating-point.md)
.nodeset v(ibias)=0.8

* gate on 25 ohm, biased from the mirror
Xmirror ibias vg2 gbias 0 mirror_bias
Lgfeed gbias g 1u
Rg g gac 25
Cg gac 0 100p

* drain on 25 ohm through a sense source, fed by a choke
Ldfeed vdd dsense 1u
Vdm dsense d 0
Rd dsense dac 25
Cd dac 0 100p
Iout 0 d dc 0 ac 0

* vg2 reaches its bypass through 0.3 nH of wiring, with a sense source
.param lwire=0.3n
Xcascode vdd vg2 0 cascode_bias
Iloop 0 v2pin dc 0 ac 0
Vpath v2pin v2wire 0
Lwire v2wire vg2 {lwire}

Xcell g d v2pin 0 da_cell_wired lgate={lgate}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* tighten the tolerance, because Newton from the nodeset stops up to 0.1%
* of the cell current short of the bias point at the default 1e-3
option reltol=1e-4

* sweep the wiring at M2's gate; the post step expects these three values
foreach ph 0 100 200
  alterparam lgate = {$ph}p
  reset

  * loop impedance at the cell's vg2 pin, cell side plus path side
  alter Iloop acmag = 1
  alter Iout acmag = 0
  ac lin 1000 0.1e9 100e9
  let ipath = i(Vpath)
  let zloop = v(v2pin) / (1 - ipath) + v(v2pin) / ipath
  wrdata zloop_{$ph}ph.dat zloop

  * output impedance of the cell alone, load current taken out
  alter Iloop acmag = 0
  alter Iout acmag = 1
  ac lin 1000 0.1e9 100e9
  let zout = v(d) / (1 + i(Vdm))
  wrdata zout_{$ph}ph.dat zout
end
.endc
.end
