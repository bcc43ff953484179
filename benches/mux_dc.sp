Mux switch resistance, reset leakage and break-before-make testbench

vdd vdd 0 {vdd}

* path resistance
* One mux per select, with that select tied high. Inputs sit at vx and the
* outputs 10 mV (otap) and 20 mV (otan) above it, so the input currents also
* tell which input reaches which output.
vx x 0 0.4

vin_vinp in_vinp x 0
vin_vinn in_vinn x 0
vin_refp in_refp x 0
vin_refn in_refn x 0
vin_vcm in_vcm x 0
vin_otap in_otap x 10m
vin_otan in_otan x 20m
xmux_in vdd 0 in_vinp in_vinn in_refp in_refn in_vcm vdd 0 0 0 0 in_otap in_otan in_intp in_intn mux

vrefd_vinp refd_vinp x 0
vrefd_vinn refd_vinn x 0
vrefd_refp refd_refp x 0
vrefd_refn refd_refn x 0
vrefd_vcm refd_vcm x 0
vrefd_otap refd_otap x 10m
vrefd_otan refd_otan x 20m
xmux_refd vdd 0 refd_vinp refd_vinn refd_refp refd_refn refd_vcm 0 vdd 0 0 0 refd_otap refd_otan refd_intp refd_intn mux

vrefx_vinp refx_vinp x 0
vrefx_vinn refx_vinn x 0
vrefx_refp refx_refp x 0
vrefx_refn refx_refn x 0
vrefx_vcm refx_vcm x 0
vrefx_otap refx_otap x 10m
vrefx_otan refx_otan x 20m
xmux_refx vdd 0 refx_vinp refx_vinn refx_refp refx_refn refx_vcm 0 0 vdd 0 0 refx_otap refx_otan refx_intp refx_intn mux

vzero_vinp zero_vinp x 0
vzero_vinn zero_vinn x 0
vzero_refp zero_refp x 0
vzero_refn zero_refn x 0
vzero_vcm zero_vcm x 0
vzero_otap zero_otap x 10m
vzero_otan zero_otan x 20m
xmux_zero vdd 0 zero_vinp zero_vinn zero_refp zero_refn zero_vcm 0 0 0 vdd 0 zero_otap zero_otan zero_intp zero_intn mux

vpark park 0 0.4
vint_mid int_mid 0 0.85
rin_intp in_intp int_mid 1meg
rin_intn in_intn int_mid 1meg
rrefd_intp refd_intp int_mid 1meg
rrefd_intn refd_intn int_mid 1meg
rrefx_intp refx_intp int_mid 1meg
rrefx_intn refx_intn int_mid 1meg
rzero_intp zero_intp int_mid 1meg
rzero_intn zero_intn int_mid 1meg

* reset switch resistance
* intn follows vx 0.45 V higher, so 0.75 to 0.95 V over the same sweep.
vrst_intn rst_intn x 0.45
vrst_intp rst_intp rst_intn 10m
xmux_rst vdd 0 park park park park park 0 0 0 vdd vdd park park rst_intp rst_intn mux

* reset switch leakage, 450 mV across, both orders
vlk1_intp lk1_intp 0 1.075
vlk1_intn lk1_intn 0 0.625
xmux_lk1 vdd 0 park park park park park 0 0 0 vdd 0 park park lk1_intp lk1_intn mux
vlk2_intp lk2_intp 0 0.625
vlk2_intn lk2_intn 0 1.075
xmux_lk2 vdd 0 park park park park park 0 0 0 vdd 0 park park lk2_intp lk2_intn mux

* break-before-make
* Selects from flops with 1 ns edges: zero, then input at 20 ns, crossed
* reference at 60 ns, direct reference at 100 ns and zero again at 140 ns.
vsel_zero g_zero 0 pwl(0 {vdd} 20n {vdd} 21n 0 140n 0 141n {vdd})
vsel_in g_in 0 pwl(0 0 20n 0 21n {vdd} 60n {vdd} 61n 0)
vsel_refx g_refx 0 pwl(0 0 60n 0 61n {vdd} 100n {vdd} 101n 0)
vsel_refd g_refd 0 pwl(0 0 100n 0 101n {vdd} 140n {vdd} 141n 0)
vg_vinp g_vinp_src 0 0.5
vg_vinn g_vinn_src 0 0.3
vg_refp g_refp_src 0 0.5
vg_refn g_refn_src 0 0.3
rg_vinp g_vinp_src g_vinp 1k
rg_vinn g_vinn_src g_vinn 1k
rg_refp g_refp_src g_refp 1k
rg_refn g_refn_src g_refn 1k
rg_vcm park g_vcm 1k
* OTA gate load estimate
cg_otap g_otap 0 50f
cg_otan g_otan 0 50f
xmux_gap vdd 0 g_vinp g_vinn g_refp g_refn g_vcm g_in g_refd g_refx g_zero 0 g_otap g_otan g_intp g_intn mux
rg_intp g_intp int_mid 1meg
rg_intn g_intn int_mid 1meg

.control
set num_threads=1

* resistance sweep
dc vx 0.3 0.5 0.005
let r_in_p = -10m/i(vin_otap)
let r_in_n = -20m/i(vin_otan)
let r_refd_p = -10m/i(vrefd_otap)
let r_refd_n = -20m/i(vrefd_otan)
let r_refx_p = -10m/i(vrefx_otap)
let r_refx_n = -20m/i(vrefx_otan)
let r_zero_p = -10m/i(vzero_otap)
let r_zero_n = -20m/i(vzero_otan)
let r_all = vecmax(r_in_p)
let r_all = max(r_all, vecmax(r_in_n))
let r_all = max(r_all, vecmax(r_refd_p))
let r_all = max(r_all, vecmax(r_refd_n))
let r_all = max(r_all, vecmax(r_refx_p))
let r_all = max(r_all, vecmax(r_refx_n))
let r_all = max(r_all, vecmax(r_zero_p))
let r_all = max(r_all, vecmax(r_zero_n))
let ron_max_kohm = r_all/1k
let r_lo = vecmin(r_in_p)
let r_lo = min(r_lo, vecmin(r_in_n))
let r_lo = min(r_lo, vecmin(r_refd_p))
let r_lo = min(r_lo, vecmin(r_refd_n))
let r_lo = min(r_lo, vecmin(r_refx_p))
let r_lo = min(r_lo, vecmin(r_refx_n))
let r_lo = min(r_lo, vecmin(r_zero_p))
let r_lo = min(r_lo, vecmin(r_zero_n))

* routing: the expected input carries the output current
let e1 = abs(i(vin_vinp) + i(vin_otap)) + abs(i(vin_vinn) + i(vin_otan))
let e2 = abs(i(vrefd_refp) + i(vrefd_otap)) + abs(i(vrefd_refn) + i(vrefd_otan))
let e3 = abs(i(vrefx_refn) + i(vrefx_otap)) + abs(i(vrefx_refp) + i(vrefx_otan))
let e4 = abs(i(vzero_vcm) + i(vzero_otap) + i(vzero_otan))
let route_error = vecmax(e1 + e2 + e3 + e4)/vecmin(abs(i(vin_otap)))
if r_lo > 0 & route_error < 0.01
  let routing_ok = 1
else
  let routing_ok = 0
end

let r_rst = -10m/i(vrst_intp)
let ron_reset_kohm = vecmax(r_rst)/1k
let leak = max(abs(i(vlk1_intp)), abs(i(vlk1_intn)))
let leak = max(leak, abs(i(vlk2_intp)))
let leak = max(leak, abs(i(vlk2_intn)))
let leak_reset_pa = vecmax(leak)/1p
* A negative resistance means a swapped connection and fails the figure.
if vecmin(r_rst) <= 0
  let ron_reset_kohm = 1e6
end
if r_lo <= 0
  let ron_max_kohm = 1e6
end
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_reset_kohm = $&ron_reset_kohm"
echo "leak_reset_pa = $&leak_reset_pa"
echo "routing_ok = $&routing_ok"

* gap transient
tran 50p 170n
let h = v(vdd)[0]/2
meas tran e20 when v(g_in)=h rise=1
meas tran e60 when v(g_refx)=h rise=1
meas tran e100 when v(g_refd)=h rise=1
meas tran e140 when v(g_zero)=h rise=1
meas tran on_in_n when v(xmux_gap.xin.en)=h rise=1
meas tran on_in_p when v(xmux_gap.xin.enb)=h fall=1
meas tran off_in_n when v(xmux_gap.xin.en)=h fall=1
meas tran off_in_p when v(xmux_gap.xin.enb)=h rise=1
meas tran on_refx_n when v(xmux_gap.xrefx.en)=h rise=1
meas tran on_refx_p when v(xmux_gap.xrefx.enb)=h fall=1
meas tran off_refx_n when v(xmux_gap.xrefx.en)=h fall=1
meas tran off_refx_p when v(xmux_gap.xrefx.enb)=h rise=1
meas tran on_refd_n when v(xmux_gap.xrefd.en)=h rise=1
meas tran on_refd_p when v(xmux_gap.xrefd.enb)=h fall=1
meas tran off_refd_n when v(xmux_gap.xrefd.en)=h fall=1
meas tran off_refd_p when v(xmux_gap.xrefd.enb)=h rise=1
meas tran on_zero_n when v(xmux_gap.xzero.en)=h rise=1
meas tran on_zero_p when v(xmux_gap.xzero.enb)=h fall=1
meas tran off_zero_n when v(xmux_gap.xzero.en)=h fall=1
meas tran off_zero_p when v(xmux_gap.xzero.enb)=h rise=1

* A switch is on once either device is on, and off once both are off.
let on_in = min(on_in_n, on_in_p) - e20
let off_in = max(off_in_n, off_in_p) - e60
let on_refx = min(on_refx_n, on_refx_p) - e60
let off_refx = max(off_refx_n, off_refx_p) - e100
let on_refd = min(on_refd_n, on_refd_p) - e100
let off_refd = max(off_refd_n, off_refd_p) - e140
let on_zero = min(on_zero_n, on_zero_p) - e140
let off_zero = max(off_zero_n, off_zero_p) - e20
* Every path pair is a possible one-hot change, so the extremes pair the
* latest turn-off with the earliest turn-on and the other way round.
let on_first = min(min(on_in, on_refx), min(on_refd, on_zero))
let on_last = max(max(on_in, on_refx), max(on_refd, on_zero))
let off_first = min(min(off_in, off_refx), min(off_refd, off_zero))
let off_last = max(max(off_in, off_refx), max(off_refd, off_zero))
let gap_min_ns = (on_first - off_last)/1n
let gap_max_ns = (on_last - off_first)/1n
if off_first <= 0 | on_first <= 0
  echo "gap measurement failed"
  let gap_min_ns = -1000
  let gap_max_ns = 1000
end
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
.endc
.end
