* Drain line and choke

.subckt drain_line out t1 t2 t3 t4 end vdd vss

* 0.48 nH sections are set with the gate line on the extracted core
.param ld=0.48n

* m-derived reverse-end half-section, m = 0.6
XLb end b inductor_q10 l={0.533 * ld}
XCb b vss cap_cmim w=6.20u l=6.20u

XL0 end t1 inductor_q10 l={0.8 * ld}
XL1 t1 t2 inductor_q10 l={ld}
XL2 t2 t3 inductor_q10 l={ld}
XL3 t3 t4 inductor_q10 l={ld}
XL4 t4 out inductor_q10 l={0.8 * ld}

* m-derived output half-section
XLa out a inductor_q10 l={0.533 * ld}
XCa a vss cap_cmim w=6.20u l=6.20u

* choke feeds all four cells, about 2 ohm of DC resistance
XLchoke vdd end inductor_q10 l=30n
.ends drain_line
