* Drain line and choke

.subckt drain_line out t1 t2 t3 t4 end arm_end vdd

* 0.50 nH sections are set with the gate line on the extracted core
.param ld=0.50n

* m-derived reverse-end half-section, m = 0.6, its capacitor in the core
XLb end arm_end inductor_q10 l={0.533 * ld}

XL0 end t1 inductor_q10 l={0.8 * ld}
XL1 t1 t2 inductor_q10 l={ld}
XL2 t2 t3 inductor_q10 l={ld}
XL3 t3 t4 inductor_q10 l={ld}

* output end: the port block's bottom plate in the core stands in for the arm
XL4 t4 out inductor_q10 l={0.8 * ld}

* choke feeds all four cells, about 2 ohm of DC resistance
XLchoke vdd end inductor_q10 l=30n
.ends drain_line
