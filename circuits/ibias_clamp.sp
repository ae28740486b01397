* Bias input clamp

.subckt ibias_clamp ibias vg2 vdd vss

* comparator reference: ibias less about 0.6 V, fed from the supply so the
* bias input carries none of it
XMf vdd ibias ref vss sg13_lv_nmos w=0.3u l=6u ng=1
XRref ref vss vss rhigh w=0.5u l=60u

* releases the clamp once vg2 is within about 0.2 V of ibias, which tracks the
* replica cascode's own need; a vg2 threshold alone leaves the slow corners
* unclamped between 0.5 and 0.85 V
XMrel gate vg2 ref vss sg13_lv_nmos w=1u l=0.13u ng=1

* about 2 Mohm holds the clamp gate at ibias with no supply; 0.3 uA is all
* the input loses in normal operation
XRup ibias gate vss rhigh w=0.5u l=680u

* 0.34 pF against the clamp's 50 fF of gate lets the gate follow a 1 ns
* bias edge, which 0.5 mA slews at 0.8 V/ns
XCup ibias gate cap_cmim w=15u l=15u

* stacked pair holds 1 mA at about 1.15 V, and leaks under 0.2 uA at the
* 0.2 to 0.4 V the released gate sits at
XMc1 ibias gate mid vss sg13_lv_nmos w=8u l=0.13u ng=4
XMc2 mid gate vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends ibias_clamp
