bias start-up from a supply ramp and from power-down release

* case a: supply ramp, never in power-down
vsupply_a vdd_a 0 pwl(0 0 1u {vdd})
vpd_a pd_a 0 0
xbias_a vdd_a 0 pd_a iota_a icmfb_a icomp_a vcmo_a bias
vsense_ota_a load_ota_a iota_a 0
vsense_cmfb_a load_cmfb_a icmfb_a 0
vsense_comp_a load_comp_a icomp_a 0
* receiving diodes, Vsg 0.5 to 0.8 V over the corners
xload_ota_a load_ota_a load_ota_a vdd_a vdd_a sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmfb_a load_cmfb_a load_cmfb_a vdd_a vdd_a sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_comp_a load_comp_a load_comp_a vdd_a vdd_a sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate load of vcmo plus wire estimate
cvcmo_a vcmo_a 0 120f

* case b: supply up, power-down released at 2 us through a buffer
vsupply_b vdd_b 0 {vdd}
vpd_b pd_src 0 pulse({vdd} 0 2u 1n 1n 1 2)
xbuf1_n pd_mid pd_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1_p pd_mid pd_src vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2_n pd_b pd_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2_p pd_b pd_mid vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbias_b vdd_b 0 pd_b iota_b icmfb_b icomp_b vcmo_b bias
vsense_ota_b load_ota_b iota_b 0
vsense_cmfb_b load_cmfb_b icmfb_b 0
vsense_comp_b load_comp_b icomp_b 0
* receiving diodes, Vsg 0.5 to 0.8 V over the corners
xload_ota_b load_ota_b load_ota_b vdd_b vdd_b sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmfb_b load_cmfb_b load_cmfb_b vdd_b vdd_b sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_comp_b load_comp_b load_comp_b vdd_b vdd_b sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate load of vcmo plus wire estimate
cvcmo_b vcmo_b 0 120f

* Trapezoidal integration rings on the current probes in series with the diode
* loads and leaves a false offset of about 10 %, so gear is used.
.option method=gear

.control
set num_threads=1
save i(vsense_ota_a) i(vsense_cmfb_a) i(vsense_comp_a) v(vcmo_a)
save i(vsense_ota_b) i(vsense_cmfb_b) i(vsense_comp_b) v(vcmo_b) i(vsupply_b) v(load_ota_b)
tran 2n 42u 0 10n

* events and window
let last = length(time) - 1
let t_end = time[last]
let event_a = 1u
let event_b = 2u
let band = 0.02

* last time each output is outside 2 % of its final value
let fin = i(vsense_ota_a)[last]
let late_ota_a = vecmax(time * (abs(i(vsense_ota_a) - fin) gt band * abs(fin)))
let alive_a = abs(fin) gt 1u
let fin = i(vsense_cmfb_a)[last]
let late_cmfb_a = vecmax(time * (abs(i(vsense_cmfb_a) - fin) gt band * abs(fin)))
let fin = i(vsense_comp_a)[last]
let late_comp_a = vecmax(time * (abs(i(vsense_comp_a) - fin) gt band * abs(fin)))
let fin = v(vcmo_a)[last]
let late_vcmo_a = vecmax(time * (abs(v(vcmo_a) - fin) gt band * abs(fin)))
let alive_a = alive_a and (fin gt 0.5)

let fin = i(vsense_ota_b)[last]
let late_ota_b = vecmax(time * (abs(i(vsense_ota_b) - fin) gt band * abs(fin)))
let alive_b = abs(fin) gt 1u
let fin = i(vsense_cmfb_b)[last]
let late_cmfb_b = vecmax(time * (abs(i(vsense_cmfb_b) - fin) gt band * abs(fin)))
let fin = i(vsense_comp_b)[last]
let late_comp_b = vecmax(time * (abs(i(vsense_comp_b) - fin) gt band * abs(fin)))
let fin = v(vcmo_b)[last]
let late_vcmo_b = vecmax(time * (abs(v(vcmo_b) - fin) gt band * abs(fin)))
let alive_b = alive_b and (fin gt 0.5)

* latest of the four, written as a running maximum
let late_a = event_a
let late_a = late_a + (late_ota_a - late_a) * (late_ota_a gt late_a)
let late_a = late_a + (late_cmfb_a - late_a) * (late_cmfb_a gt late_a)
let late_a = late_a + (late_comp_a - late_a) * (late_comp_a gt late_a)
let late_a = late_a + (late_vcmo_a - late_a) * (late_vcmo_a gt late_a)
let late_b = event_b
let late_b = late_b + (late_ota_b - late_b) * (late_ota_b gt late_b)
let late_b = late_b + (late_cmfb_b - late_b) * (late_cmfb_b gt late_b)
let late_b = late_b + (late_comp_b - late_b) * (late_comp_b gt late_b)
let late_b = late_b + (late_vcmo_b - late_b) * (late_vcmo_b gt late_b)

* A bias that never started (ib_ota under 1 uA or vcmo under 0.5 V at the end)
* is charged the rest of the window, so the figure exists and fails.
let settle_ramp_us = 1e6 * (alive_a * (late_a - event_a) + (1 - alive_a) * (t_end - event_a))
let settle_pd_us = 1e6 * (alive_b * (late_b - event_b) + (1 - alive_b) * (t_end - event_b))
let settle_us = settle_ramp_us + (settle_pd_us - settle_ramp_us) * (settle_pd_us gt settle_ramp_us)

* final values of case b, and its whole supply current in power-down
let ib_ota_ua = i(vsense_ota_b)[last] * 1e6
let ib_cmfb_ua = i(vsense_cmfb_b)[last] * 1e6
let ib_comp_ua = i(vsense_comp_b)[last] * 1e6
let vcmo_v = v(vcmo_b)[last]
let port_ota_v = v(load_ota_b)[last]
let idd_core_ua = -i(vsupply_b)[last] * 1e6 - ib_ota_ua - ib_cmfb_ua - ib_comp_ua
let pd_window = (time ge 1.5u) and (time le 1.95u)
let idd_pd_na = -mean(i(vsupply_b) * pd_window) / mean(pd_window) * 1e9

echo settle_us = $&settle_us
echo settle_ramp_us = $&settle_ramp_us
echo settle_pd_us = $&settle_pd_us
echo ib_ota_ua = $&ib_ota_ua
echo ib_cmfb_ua = $&ib_cmfb_ua
echo ib_comp_ua = $&ib_comp_ua
echo vcmo_v = $&vcmo_v
echo port_ota_v = $&port_ota_v
echo idd_core_ua = $&idd_core_ua
echo idd_pd_na = $&idd_pd_na
.endc
.end
