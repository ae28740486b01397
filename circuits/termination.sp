* Line termination

.subckt termination t vss

* 50 ohm at typical sheet resistance, head resistance included
XR t mid vss rppd w=10u l=1.65u

* 20 pF DC block keeps the line end near 50 ohm at 1 GHz
XC mid vss cap_cmim w=115.5u l=115.5u
.ends termination
