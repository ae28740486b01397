* Drain line and choke

.subckt drain_line out t1 t2 t3 t4 end vdd vss

* same section delay as the gate line
.param ld=0.25n

* pads the cells' 86 fF of output to the gate line's 100 fF
XP1 t1 vss cap_cmim w=3.05u l=3.05u
XP2 t2 vss cap_cmim w=3.05u l=3.05u
XP3 t3 vss cap_cmim w=3.05u l=3.05u
XP4 t4 vss cap_cmim w=3.05u l=3.05u

* m-derived reverse-end half-section, m = 0.6
XLb end b inductor_q10 l={0.533 * ld}
XCb b vss cap_cmim w=4.24u l=4.24u

XL0 end t1 inductor_q10 l={0.8 * ld}
XL1 t1 t2 inductor_q10 l={ld}
XL2 t2 t3 inductor_q10 l={ld}
XL3 t3 t4 inductor_q10 l={ld}
XL4 t4 out inductor_q10 l={0.8 * ld}

* m-derived output half-section
XLa out a inductor_q10 l={0.533 * ld}
XCa a vss cap_cmim w=4.24u l=4.24u

* choke feeds all four cells, about 2 ohm of DC resistance
XLchoke vdd end inductor_q10 l=30n
.ends drain_line
