* Bias input clamp

.subckt ibias_clamp ibias vg2 vdd vss

* comparator reference: ibias less about 0.6 V, fed from the supply so the
* bias input carries none of it
XMf vdd ibias ref vss sg13_lv_nmos w=0.3u l=6u ng=1

* Both rhigh are written as the layout draws them, the kit's meander with l per
* segment and b bends, because the strip is too low for a straight 60 or 680 um
* body. The model adds each bend to the length, so the simulation sees the drawn
* resistance: 201 kohm here, 3.4% above the straight body.
XRref ref vss vss rhigh w=0.5u l=15u b=3

* releases the clamp as vg2 nears ibias, where the replica's cascode starts to
* carry the bias current; a vg2 threshold alone lets go at 0.3 to 0.5 V, far
* below the 0.86 V the replica needs at slow_cold and 1 mA
XMrel gate vg2 rel vss sg13_lv_nmos w=1u l=0.13u ng=1

* opens the release path once vdd falls: with the bias held and the supply
* gone, the reference drops to 0 V while vg2 lingers on its bypasses, and the
* release would hold the clamp off until the replica gate reached 1.8 V
XMs rel vdd ref vss sg13_lv_nmos w=1u l=0.13u ng=1

* about 1.1 Mohm holds the clamp gate at ibias with no supply and lifts it
* within a microsecond once the release opens; it takes about 0.5 uA of the
* input in normal operation
XRup ibias gate vss rhigh w=0.5u l=34u b=9

* 0.34 pF lets the clamp gate follow a 1 ns bias edge, which 0.5 mA slews at
* 0.8 V/ns; 37.5 fF let ibias overshoot to 1.8 V at 1 mA
XCup ibias gate cap_cmim w=15u l=15u

* The stacked pair is 40 um so that it sinks 1 mA at a low gate voltage. When
* the supply collapses the gate rides on XCup about 0.66 V below ibias, and
* ibias peaks at the gate voltage the pair needs plus that (1.496 V at
* slow_cold with 20 um). The 4 um fingers keep the block's width.
XMc1 ibias gate mid vss sg13_lv_nmos w=40u l=0.13u ng=10
XMc2 mid gate vss vss sg13_lv_nmos w=40u l=0.13u ng=10
.ends ibias_clamp
