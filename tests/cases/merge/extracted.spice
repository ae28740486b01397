* top, extracted by Magic
.subckt top g d vss
X0 d g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 vss g d vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X2 d g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p
+ ps=1.38u w=1u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 g x1_mid vss rppd l=2u w=1u b=0
X5 x1_mid vss vss rppd l=2u w=1u b=0
C0 x1_mid d 1.5e-15
.ends
