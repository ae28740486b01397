* Cell current mirror

.subckt mirror_bias ibias vg2 gbias vss

* replica of M1, its degeneration and M2 at 1/10 width in the cells' unit
* fingers, so 0.5 mA sets 5 mA a cell
XM1 x ibias s vss sg13_lv_nmos w=8u l=0.13u ng=8
XRs s vss vss rppd w=6u l=1u
XM2 ibias vg2 x vss sg13_lv_nmos w=16u l=0.13u ng=8

* gate node bypass
XC ibias vss cap_cmim w=20u l=20u

* feeds the gate line through its termination end
XRfeed ibias gbias vss rppd w=0.5u l=9u
.ends mirror_bias
