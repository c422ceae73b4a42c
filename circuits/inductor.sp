* Lumped spiral inductor, outside the drawn core
* Series loss sets Q = 10 at 4 GHz. Substrate capacitance is split between the ends and
* returns to the global substrate node 0, because the two-pin model has no substrate port.
.subckt inductor a b l=1n
.param q=10 fq=4g csub_per_nh=15f
Lseries a mid {l}
Rseries mid b {2*3.14159265*fq*l/q}
Csub_a a 0 {csub_per_nh*l/1n}
Csub_b b 0 {csub_per_nh*l/1n}
.ends inductor
