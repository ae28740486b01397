* Lumped inductor, skin-effect loss

.subckt inductor_skin p n l=1n
.param rdc={0.07 * l / 1e-9}
.param w10g={6.283185307 * 10e9}
.param rac={w10g * l / 10 - rdc}
.param lseries={l - 0.8497 * rac / w10g}

* TopMetal2 trace at 20 um width, about 0.07 ohm/nH
Rdc p a {rdc}

* the sections add 0.8497 rac of reactance at 10 GHz, so the total is w l there
Ls a s1 {lseries}

* five parallel R-L sections add rac sqrt(f / 10 GHz) within 1.2% from 0.1 to 100 GHz,
* so Q is exactly 10 at 10 GHz and rises as sqrt(f) above it; corners 0.058 to 83 GHz
R1 s1 s2 {0.1223 * rac}
L1 s1 s2 {0.1223 * rac / (6.283185307 * 0.058e9)}
R2 s2 s3 {0.1698 * rac}
L2 s2 s3 {0.1698 * rac / (6.283185307 * 0.47e9)}
R3 s3 s4 {0.3898 * rac}
L3 s3 s4 {0.3898 * rac / (6.283185307 * 2.6e9)}
R4 s4 s5 {0.9018 * rac}
L4 s4 s5 {0.9018 * rac / (6.283185307 * 14e9)}
R5 s5 n {2.6912 * rac}
L5 s5 n {2.6912 * rac / (6.283185307 * 83e9)}
.ends inductor_skin
