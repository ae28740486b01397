* pearl-ladder distributed amplifier

.subckt pearl_ladder rfin rfout ibias vdd vss

Xgate gin g1 g2 g3 g4 gend gend_arm gate_line
Xdrain dout d1 d2 d3 d4 dend dend_arm vdd drain_line
Xcore rfin rfout gin dout g1 g2 g3 g4 d1 d2 d3 d4 gend dend gend_arm dend_arm ibias vdd vss da_core
.ends pearl_ladder
