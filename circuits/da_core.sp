* Distributed amplifier core

.subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gend dend ibias vdd vss

* gain cells
X1 g1 d1 vg2 vss da_cell
X2 g2 d2 vg2 vss da_cell
X3 g3 d3 vg2 vss da_cell
X4 g4 d4 vg2 vss da_cell

* bias
Xcascode vdd vg2 vss cascode_bias
Xmirror ibias vg2 gend vss mirror_bias
Xclamp ibias vg2 vdd vss ibias_clamp

* line ends
Xtermg gend vss termination
Xtermd dend vss termination
.ends da_core
