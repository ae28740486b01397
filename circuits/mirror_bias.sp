* Cell current mirror

.subckt mirror_bias ibias vg2 gbias vss

* replica of M1 and M2 at 1/10 width, so 0.5 mA sets 5 mA a cell
XM1 x ibias vss vss sg13_lv_nmos w=6.6u l=0.13u ng=6
XM2 ibias vg2 x vss sg13_lv_nmos w=15u l=0.13u ng=8

* gate node bypass
XC ibias vss cap_cmim w=20u l=20u

* feeds the gate line through its termination end
XRfeed ibias gbias vss rppd w=0.5u l=9u
.ends mirror_bias
