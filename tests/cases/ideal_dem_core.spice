* Ideal stand-in for the core's dem drivers, for the dem overlap bench: the late copy of dem
* rises once an RC copy with tau_rise passes mid-supply and falls once one with tau_fall
* does, and straight and crossed follow their logic behind a 0.2 ns lag

.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo
xota vdd vss dem ota_drivers
.ends

.subckt ota_drivers vdd vss dem
xdem vdd vss dem dem_drivers
.ends

.subckt dem_drivers vdd vss dem
bbuffer buffered vss v = v(dem)
rrise buffered rise_copy {tau_rise/1p}
crise rise_copy vss 1p
rfall buffered fall_copy {tau_fall/1p}
cfall fall_copy vss 1p
blate late vss v = v(dem) > v(vdd)/2 ? (v(rise_copy) > v(vdd)/2 ? v(vdd) : 0) : (v(fall_copy) > v(vdd)/2 ? v(vdd) : 0)
bstraight straight_raw vss v = (v(dem) > v(vdd)/2) && (v(late) > v(vdd)/2) ? 0 : v(vdd)
bcrossed crossed_raw vss v = (v(dem) > v(vdd)/2) || (v(late) > v(vdd)/2) ? v(vdd) : 0
rstraight straight_raw straight 200
cstraight straight vss 1p
rcrossed crossed_raw crossed 200
ccrossed crossed vss 1p
bstraight_b straight_b vss v = v(vdd) - v(straight)
bcrossed_b crossed_b vss v = v(vdd) - v(crossed)
.ends
