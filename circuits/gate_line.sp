* Gate line

.subckt gate_line in t1 t2 t3 t4 end arm_end

* 0.44 nH sections, above Z0^2 C of the extracted cells, lift S21 toward
* 12 GHz at slow corners; longer ones push fast corners over 9.5 dB
.param lg=0.44n

* input end: the port block's bottom plate in the core stands in for the
* m-derived arm, so the end is a plain series half-section
XL0 in t1 inductor_q10 l={0.8 * lg}
XL1 t1 t2 inductor_q10 l={lg}
XL2 t2 t3 inductor_q10 l={lg}
XL3 t3 t4 inductor_q10 l={lg}
XL4 t4 end inductor_q10 l={0.8 * lg}

* m-derived end half-section, m = 0.6, its capacitor in the core
XLb end arm_end inductor_q10 l={0.533 * lg}
.ends gate_line
