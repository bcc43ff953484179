* Ideal stand-in for the bias block: every output follows (supply lag) x (power-down lag),
* first-order lags with time constants tau_supply and tau_wake, so the settling is known

.subckt bias vdd vss pd ib_ota ib_cmfb ib_comp vcmo
bsupply supply_drive vss v = v(vdd)/{vdd}
rsupply supply_drive supply_level {tau_supply/1p}
csupply supply_level vss 1p
bwake wake_drive vss v = v(pd) < {vdd/2} ? {alive} : 0
rwake wake_drive wake_level {tau_wake/1p}
cwake wake_level vss 1p
swake wake_level vss pd vss switch
.model switch sw vt={vdd/2} ron=1 roff=1e13
bactive active vss v = v(supply_level)*v(wake_level)
gota ib_ota vss active vss 2u
gcmfb ib_cmfb vss active vss 1u
gcomp ib_comp vss active vss 1u
bvcmo vcmo vss v = 0.85*v(active)
.ends
