* Cascode gain cell

.subckt da_cell g d vg2 vss

* 30 mS at 5 mA (gm/ID 6) covers the port blocks' loss, 1 um fingers keep gate resistance low
XM1 x g vss vss sg13_lv_nmos w=66u l=0.13u ng=66

* wide M2 lowers VGS2, which sets M1's headroom at slow corners
XM2 d gate2 x vss sg13_lv_nmos w=150u l=0.13u ng=75

* about 56 ohm damps 0.3 nH of vg2 wiring against the local bypass, leaving
* the cascode-gate loop above +40 ohm at every corner
XRgx vg2 gate2 vss rsil w=2u l=15u

* local 2 pF holds M2's gate at AC ground, so Rgx adds no tilt; without it
* the wiring resonance needs Rgx near 56 ohm and Rgx with Cgs2 costs 0.35 dB at 12 GHz
XCl gate2 vss cap_cmim w=36u l=36u

.ends da_cell
