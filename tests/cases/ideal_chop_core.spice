* Ideal stand-in for the core's chop drivers, for the chop gap bench: each crossing's enable
* falls with its select and rises once an RC copy of it (tau_direct, tau_crossed) passes
* mid-supply, both behind a 0.2 ns lag

.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo
xchop vdd vss chop chop_drivers
.ends

.subckt chop_drivers vdd vss chop
bdirect_select direct_select vss v = v(vdd) - v(chop)
bcrossed_select crossed_select vss v = v(chop)
xd direct_select d_en d_enb vdd vss enable tau={tau_direct}
xx crossed_select x_en x_enb vdd vss enable tau={tau_crossed}
.ends

.subckt enable select en enb vdd vss tau=1n
rdelay select delayed {tau/1p}
cdelay delayed vss 1p
ben raw vss v = (v(select) > v(vdd)/2) && (v(delayed) > v(vdd)/2) ? v(vdd) : 0
rlag raw en 200
clag en vss 1p
benb enb vss v = v(vdd) - v(en)
.ends
