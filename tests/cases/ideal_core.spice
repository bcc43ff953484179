* Ideal stand-in for the integrator core, for the core DC bench: per-side current
* +-(g_diff/2) * (v + square * v^2 - cubic * v^3) with v = otap - otan + offset, plain 2 pF a side,
* and r_side from each output to vcmo

.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo
bdrive drive vss v = v(otap) - v(otan) + {offset}
bcurrent_p vss intp i = {g_diff/2} * (v(drive) - {cubic} * v(drive)*v(drive)*v(drive) + {square} * v(drive)*v(drive))
bcurrent_n vss intn i = -{g_diff/2} * (v(drive) - {cubic} * v(drive)*v(drive)*v(drive) + {square} * v(drive)*v(drive))
cp intp vss 2p
cn intn vss 2p
rp intp vcmo {r_side}
rn intn vcmo {r_side}
.ends
