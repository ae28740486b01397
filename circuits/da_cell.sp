* Cascode gain cell

.subckt da_cell g d vg2 vss

* 28 mS at 5 mA (gm/ID 5.6) covers the port blocks' loss, 1 um fingers keep gate resistance low
XM1 x g vss vss sg13_lv_nmos w=60u l=0.13u ng=60

* wide M2 lowers VGS2, which sets M1's headroom at slow corners
XM2 d gate2 x vss sg13_lv_nmos w=100u l=0.13u ng=50

* about 56 ohm keeps the cell's output resistance positive to 100 GHz with
* 0.3 nH in the vg2 path; the reference design's 10 ohm leaves -18 ohm near 28 GHz
XRgx vg2 gate2 vss rsil w=2u l=15u

* estimated wire loads
XCg g vss cparasitic c=6f
XCx x vss cparasitic c=3f
XCd d vss cparasitic c=6f
.ends da_cell
