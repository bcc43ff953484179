Monitor ADC test mode at n = 6, shorted and reference conversions with the serial stream
.include ../cells/adc.spice
.include controller.inc
.param vin_mv = 0
.param vin_cm = 0.4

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


* host: reset, then enable with a start in test mode during wake-up, n = 6
* rst_n falls once after time zero, so that Icarus sees the edge
vrst rst_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 0.2u 0 0.201u {vdd})
venable enable 0 pwl(0 0 0.3u 0 0.301u {vdd})
vstart start 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.62u {vdd} 0.621u 0)
vn3 n3 0 0
vn2 n2 0 {vdd}
vn1 n1 0 {vdd}
vn0 n0 0 0
vtest test 0 {vdd}
vchop_en chop_en 0 {vdd}

xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop dem strobe comp adc

.control
save v(done) v(sdo) v(int_reset) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
* the stream ends about 148 us after the start
tran 5n 149u 0 10n

* done pulses, from the rising edges of the sampled waveform
let done_high = v(done) gt 0.5
let last = length(time) - 1
let done_pulses = mean(done_high[1,last] gt done_high[0,last-1]) * last

* shorted code, read in the middle of the reset between the two conversions
meas tran t_gap when v(int_reset)=0.8 rise=2
let t_shorted = t_gap + 0.5u
let shorted_code = 0
let weight = 1
let bit = 0
while bit le 11
  meas tran code_bit find v(code$&bit) at=t_shorted
  let shorted_code = shorted_code + weight*(code_bit gt 0.5)
  let weight = 2*weight
  let bit = bit + 1
end

* code at the end, from the reference conversion
let code = (v(code0)[last] gt 0.5) + 2*(v(code1)[last] gt 0.5) + 4*(v(code2)[last] gt 0.5)
let code = code + 8*(v(code3)[last] gt 0.5) + 16*(v(code4)[last] gt 0.5) + 32*(v(code5)[last] gt 0.5)
let code = code + 64*(v(code6)[last] gt 0.5) + 128*(v(code7)[last] gt 0.5) + 256*(v(code8)[last] gt 0.5)
let code = code + 512*(v(code9)[last] gt 0.5) + 1024*(v(code10)[last] gt 0.5) + 2048*(v(code11)[last] gt 0.5)

* the 52 count bits fill the clocks before done, MSB first; each is read in the
* middle of its clock, as done rises just after a rising clock edge
meas tran t_done when v(done)=0.5 rise=1
let counts = vector(4) * 0
let bit = 0
while bit lt 52
  let t_bit = t_done - (52 - bit)*125n + 62.5n
  meas tran sdo_bit find v(sdo) at=t_bit
  let word = floor(bit/13)
  let counts[word] = 2*counts[word] + (sdo_bit gt 0.5)
  let bit = bit + 1
end
let up_shorted = counts[0]
let down_shorted = counts[1]
let up_reference = counts[2]
let down_reference = counts[3]

echo "shorted_code = $&shorted_code"
echo "code = $&code"
echo "up_shorted = $&up_shorted"
echo "down_shorted = $&down_shorted"
echo "up_reference = $&up_reference"
echo "down_reference = $&down_reference"
echo "done_pulses = $&done_pulses"
.endc
.end
