* Lumped inductor, Q of 10 at 10 GHz

.subckt inductor_q10 p n l=1n
.param rdc={0.07 * l / 1e-9}
.param wq={6.283185307 * 10e9 * l}
.param rpar={(rdc * rdc + wq * wq) / (wq / 10 - rdc)}

* TopMetal2 trace at 20 um width, about 0.07 ohm/nH
Ls p m {l}
Rs m n {rdc}

* shunt loss sets Q to exactly 10 at 10 GHz
Rp p n {rpar}
.ends inductor_q10
