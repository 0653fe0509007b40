* inductor_q10: lumped on-chip inductor, Q = 10 at f0
* The kit has no inductor model. We model each spiral as an ideal L with the
* series resistance that gives Q = 10 at its design frequency.
.subckt inductor_q10 a b l=100p f0=80g
l1 a mid {l}
r1 mid b {6.283185307*f0*l/10}
.ends inductor_q10
