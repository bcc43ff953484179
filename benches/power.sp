Monitor ADC power-down, wake-up and active current
.include ../cells/adc.spice
.include controller.inc
.param vin_cm = 0.4

* Gear integration: during wake-up no breakpoint falls for microseconds, and the
* trapezoidal rule then rings point to point by 5 uA in the supply current,
* which the 2 % settling test would read as unsettled (doc/notes/cpu-time.md)
.options method=gear

vdd vdd 0 {vdd}

* input at +110 mV, which leaves a residue, reference and common mode, each through 1 kohm
vinp_source vinp_s 0 {vin_cm + 0.055}
vinn_source vinn_s 0 {vin_cm - 0.055}
vrefp_source refp_s 0 0.5
vrefn_source refn_s 0 0.3
vvcm_source vcm_s 0 0.4
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm vcm_s vcm 1k


* host: reset, power-down until 3 us, enable, one start at 25 us, n = 6
vrst rst_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 0.2u 0 0.201u {vdd})
venable enable 0 pwl(0 0 3u 0 3.001u {vdd})
vstart start 0 pwl(0 0 25u 0 25.001u {vdd} 25.12u {vdd} 25.121u 0)
vn3 n3 0 0
vn2 n2 0 {vdd}
vn1 n1 0 {vdd}
vn0 n0 0 0
vtest test 0 0
vchop_en chop_en 0 {vdd}

xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop dem strobe comp adc

* a residue of 150 mV left on the integrator; the reset during wake-up must clear it
.ic v(xadc.intp)=0.925 v(xadc.intn)=0.775

.control
save v(pd) v(ready) v(done) v(xadc.intp) v(xadc.intn) i(vdd)
tran 5n 92u 0 10n

let idd = -i(vdd)
let cm = (v(xadc.intp) + v(xadc.intn))/2

* power-down current, logic settled
meas tran idd_pd avg idd from=1.5u to=2.5u
let idd_pd_ua = 1e6*idd_pd

* wake-up: supply current within 2 % and output common mode within 5 mV of their idle values
meas tran t_pd when v(pd)=0.8 fall=1
meas tran t_ready when v(ready)=0.5 rise=1 td=3u
meas tran idd_idle avg idd from=23u to=24u
meas tran cm_idle avg cm from=23u to=24u
let awake = (time gt t_pd) * (time lt 24u)
let idd_out = awake * (abs(idd - idd_idle) gt 0.02*idd_idle)
let cm_out = awake * (abs(cm - cm_idle) gt 5m)
let t_idd = vecmax(idd_out*time)
let t_cm = vecmax(cm_out*time)
let bias_settle_us = 0
let cm_settle_us = 0
if t_idd > t_pd
  let bias_settle_us = 1e6*(t_idd - t_pd)
end
if t_cm > t_pd
  let cm_settle_us = 1e6*(t_cm - t_pd)
end
let wakeup_us = bias_settle_us
if cm_settle_us > bias_settle_us
  let wakeup_us = cm_settle_us
end

* reset residue at ready, and one period after the conversion, which ends near full
* scale; the second is the one that the next conversion would start from
let state = v(xadc.intp) - v(xadc.intn)
meas tran residue find state at=t_ready
let residue_mv = 1000*abs(residue)
let ready_us = 1e6*(t_ready - t_pd)
meas tran t_done when v(done)=0.5 rise=1
meas tran state_done find state at=t_done-10n
meas tran residue_clear find state at=t_done+1u
let state_done_mv = 1000*abs(state_done)
let residue_clear_mv = 1000*abs(residue_clear)

* active current over the conversion
meas tran idd_active avg idd from=27u to=89u
let idd_active_ua = 1e6*idd_active
let idd_idle_ua = 1e6*idd_idle

echo "wakeup_us = $&wakeup_us"
echo "bias_settle_us = $&bias_settle_us"
echo "cm_settle_us = $&cm_settle_us"
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_active_ua = $&idd_active_ua"
echo "ready_us = $&ready_us"
echo "residue_mv = $&residue_mv"
echo "state_done_mv = $&state_done_mv"
echo "residue_clear_mv = $&residue_clear_mv"
echo "cm_idle_v = $&cm_idle"
.endc
.end
