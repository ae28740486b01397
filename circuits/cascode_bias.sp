* Cascode-gate bias

.subckt cascode_bias vdd vg2 vss

* weak pull-up lets vg2 reach vdd at slow corners
XR vdd vg2 vss rppd w=0.5u l=9u

* three diodes stay off at slow corners and clamp vg2 only above 1.3 V
XM1 vg2 vg2 mid vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2 mid mid low vss sg13_lv_nmos w=2u l=0.13u ng=2
XM3 low low vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* one bypass a cell, drawn beside it
XC1 vg2 vss cap_cmim w=30u l=30u
XC2 vg2 vss cap_cmim w=30u l=30u
XC3 vg2 vss cap_cmim w=30u l=30u
XC4 vg2 vss cap_cmim w=30u l=30u
.ends cascode_bias
