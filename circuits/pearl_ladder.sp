* pearl-ladder distributed amplifier

.subckt pearl_ladder rfin rfout ibias vdd vss

* 10 pF port blocks, 0.1 dB at 1 GHz
XCin rfin gin cap_cmim w=81.6u l=81.6u
XCout dout rfout cap_cmim w=81.6u l=81.6u

Xgate gin g1 g2 g3 g4 gend vss gate_line
Xdrain dout d1 d2 d3 d4 dend vdd vss drain_line
Xcore g1 g2 g3 g4 d1 d2 d3 d4 gend dend ibias vdd vss da_core
.ends pearl_ladder
