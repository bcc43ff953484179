Monitor ADC conversion at n = bits, 6 unless set
.include ../cells/adc.spice
.include controller.inc
.param vin_mv = 0
.param vin_cm = 0.4

* resolution: n pins, periods, stop time and ideal code follow it
.param bits = 6
.param periods = {pow(2, bits)}
.csparam periods = {periods}
.csparam stop_us = {periods + 12}

vdd vdd 0 {vdd}

* input, reference and common mode, each through 1 kohm
vinp_source vinp_s 0 {vin_cm + vin_mv/2000}
vinn_source vinn_s 0 {vin_cm - vin_mv/2000}
vrefp_source refp_s 0 0.5
vrefn_source refn_s 0 0.3
vvcm_source vcm_s 0 0.4
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm vcm_s vcm 1k


* host: reset, then enable with a start during wake-up, n = bits
* rst_n falls once after time zero, so that Icarus sees the edge
vrst rst_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 0.2u 0 0.201u {vdd})
venable enable 0 pwl(0 0 0.3u 0 0.301u {vdd})
vstart start 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.62u {vdd} 0.621u 0)
vn3 n3 0 {vdd*floor(bits/8)}
vn2 n2 0 {vdd*(floor(bits/4) - 2*floor(bits/8))}
vn1 n1 0 {vdd*(floor(bits/2) - 2*floor(bits/4))}
vn0 n0 0 {vdd*(bits - 2*floor(bits/2))}
vtest test 0 0
vchop_en chop_en 0 {vdd}

xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop dem strobe comp adc

.control
save v(vinp_s) v(vinn_s) v(done) v(strobe) v(comp) v(chop) v(xadc.intp) v(xadc.intn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
* The stop time is substituted in microseconds (76u at n = 6), because 7.6E-05
* in seconds parses one bit away from 76u.
set micro = u
tran 5n $&stop_us$micro 0 10n
wrdata state.txt v(xadc.intp) v(xadc.intn) v(comp) v(strobe) v(chop)

* code at the end, only if the conversion finished
let last = length(time) - 1
let finished = vecmax(v(done)) gt 0.5
let code = (v(code0)[last] gt 0.5) + 2*(v(code1)[last] gt 0.5) + 4*(v(code2)[last] gt 0.5)
let code = code + 8*(v(code3)[last] gt 0.5) + 16*(v(code4)[last] gt 0.5) + 32*(v(code5)[last] gt 0.5)
let code = code + 64*(v(code6)[last] gt 0.5) + 128*(v(code7)[last] gt 0.5) + 256*(v(code8)[last] gt 0.5)
let code = code + 512*(v(code9)[last] gt 0.5) + 1024*(v(code10)[last] gt 0.5) + 2048*(v(code11)[last] gt 0.5)

* ideal code of the bench input
let vin_mv = 1000*(v(vinp_s)[0] - v(vinn_s)[0])
let wanted = floor((vin_mv + 200)/(400/periods))
let code_error_lsb = abs(code - wanted)
if finished = 0
  let code_error_lsb = periods
end

* peak integrator state during the conversion
let converting = time gt 11u
let peak_diff_mv = 1000*vecmax(converting*abs(v(xadc.intp) - v(xadc.intn)))

* decisions against the sign of the state at each strobe, where it is over 2 mV;
* a conversion that did not finish counts every decision as wrong
let state = v(xadc.intp) - v(xadc.intn)
let wrong_decisions = periods + 1
let strobes = 0
if finished = 1
  let wrong_decisions = 0
  let edge = 1
  while edge le periods + 1
    meas tran t_strobe when v(strobe)=0.8 rise=$&edge td=10.5u
    meas tran state_strobe find state at=t_strobe
    meas tran comp_after find v(comp) at=t_strobe+100n
    if abs(state_strobe) gt 2m
      let strobes = strobes + 1
      let wrong_decisions = wrong_decisions + ((state_strobe gt 0) ne (comp_after gt 0.8))
    end
    let edge = edge + 1
  end
end

echo "vin_mv = $&vin_mv"
echo "code = $&code"
echo "wanted_code = $&wanted"
echo "code_error_lsb = $&code_error_lsb"
echo "peak_diff_mv = $&peak_diff_mv"
echo "wrong_decisions = $&wrong_decisions"
echo "decisions_checked = $&strobes"
.endc
.end
