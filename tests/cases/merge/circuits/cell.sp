* Merge test cell

.subckt cell g d vss
XM1 d g vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XR1 g mid vss rppd w=1u l=2u
XR2 mid vss vss rppd w=1u l=2u
.ends cell
