* Distributed amplifier core

.subckt da_core rfin rfout gin dout g1 g2 g3 g4 d1 d2 d3 d4 gend dend gend_arm dend_arm ibias vdd vss

* gain cells
X1 g1 d1 vg2 vss da_cell
X2 g2 d2 vg2 vss da_cell
X3 g3 d3 vg2 vss da_cell
X4 g4 d4 vg2 vss da_cell

* bias
Xcascode vdd vg2 vss cascode_bias
Xmirror ibias vg2 gend vss mirror_bias
Xclamp ibias vg2 vddc vss ibias_clamp

* about 1.1 kohm feeds the clamp's supply along the strip; the long track has
* about 0.1 pF to vss, and straight on vdd it resonated with 100 pH of common
* ground inductance near 34 GHz (K 0.66 at tt). The clamp draws about 1 uA.
XRvc vdd vddc vss rppd w=1u l=4u

* line ends
Xtermg gend vss termination
Xtermd dend vss termination

* 10 pF port blocks, 0.1 dB at 1 GHz; each bottom plate is on the line side,
* where its 67 fF to the substrate takes the place of the end's m-derived arm
XCin rfin gin cap_cmim w=81.6u l=81.6u
XCout rfout dout cap_cmim w=81.6u l=81.6u

* m-derived shunt arms at the reverse ends, 0.3 of a section's capacitance,
* bottom plates on vss
XCgend gend_arm vss cap_cmim w=5.80u l=5.80u
XCdend dend_arm vss cap_cmim w=6.20u l=6.20u
.ends da_core
