* Gate line

.subckt gate_line in t1 t2 t3 t4 end vss

* 0.42 nH sections, above Z0^2 C of the extracted cells, lift S21 toward
* 12 GHz at slow corners; longer ones push fast corners over 9.5 dB
.param lg=0.42n

* m-derived input half-section, m = 0.6
XLa in a inductor_q10 l={0.533 * lg}
XCa a vss cap_cmim w=5.80u l=5.80u

* m-derived series arm merged with the first half-section
XL0 in t1 inductor_q10 l={0.8 * lg}
XL1 t1 t2 inductor_q10 l={lg}
XL2 t2 t3 inductor_q10 l={lg}
XL3 t3 t4 inductor_q10 l={lg}
XL4 t4 end inductor_q10 l={0.8 * lg}

* m-derived end half-section
XLb end b inductor_q10 l={0.533 * lg}
XCb b vss cap_cmim w=5.80u l=5.80u
.ends gate_line
