* Cascode-gate bias

.subckt cascode_bias vdd vg2 vss

* weak pull-up lets vg2 reach vdd at slow corners
XR vdd vg2 vss rppd w=0.5u l=9u

* three diodes stay off at slow corners and clamp vg2 only above 1.3 V
XM1 vg2 vg2 mid vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2 mid mid low vss sg13_lv_nmos w=2u l=0.13u ng=2
XM3 low low vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* one bypass a cell, drawn beside it, each behind about 30 ohm so that the
* bypasses at the two ends of the core and the vg2 line between them make no
* undamped path from one end's ground to the other's
XRb1 vg2 b1 vss rsil w=2u l=8u
XC1 b1 vss cap_cmim w=30u l=30u
XRb2 vg2 b2 vss rsil w=2u l=8u
XC2 b2 vss cap_cmim w=30u l=30u
XRb3 vg2 b3 vss rsil w=2u l=8u
XC3 b3 vss cap_cmim w=30u l=30u
XRb4 vg2 b4 vss rsil w=2u l=8u
XC4 b4 vss cap_cmim w=30u l=30u
.ends cascode_bias
