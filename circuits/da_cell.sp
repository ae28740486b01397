* Cascode gain cell

.subckt da_cell g d vg2 vss

* 80 um at 5 mA (gm/ID near 6.5), 1 um fingers keep gate resistance low
XM1 x g s vss sg13_lv_nmos w=80u l=0.13u ng=80

* about 5.6 ohm of rppd takes the low-frequency gain down with the terminations'
* resistor corner and narrows the gm spread; 2.4 pF across it restores the
* gain toward 12 GHz, where the terminations and degeneration matter less
XRs s vss vss rppd w=60u l=1u
XCs s vss cap_cmim w=40u l=40u

* wide M2 lowers VGS2, which sets M1's headroom at slow corners
XM2 d gate2m x vss sg13_lv_nmos w=160u l=0.13u ng=80

* about 56 ohm damps 0.3 nH of vg2 wiring against the local bypass, leaving
* the cascode-gate loop above +40 ohm at every corner
XRgx vg2 gate2 vss rsil w=2u l=15u

* local 2 pF holds M2's gate at AC ground, so Rgx adds no tilt; without it
* the wiring resonance needs Rgx near 56 ohm and Rgx with Cgs2 costs 0.35 dB at 12 GHz
XCl gate2 vss cap_cmim w=36u l=36u

* about 22 ohm right at M2's gate bus damps the loop of Cgs2 with the
* wiring from the local bypass, which Rgx no longer reaches
XRgd gate2 gate2m vss rsil w=2u l=5u

* about 20 ohm and 300 fF from the gate bus to vss snub that loop as well: with
* 200 pH between the bypass and Rgd the amplifier's K fell to 0.80 at 23 GHz
* without them (skin-effect lines, fast_cold), and Rgd alone needed 36 ohm,
* which cost 0.5 dB at 12 GHz; the snubber lifts S21 at 12 GHz by 0.1 dB
XRsn gate2m snub vss rsil w=2u l=4.5u
XCsn snub vss cap_cmim w=14.14u l=14.14u
.ends da_cell
