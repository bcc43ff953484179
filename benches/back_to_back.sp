Monitor ADC back-to-back conversions with enable held high
.include ../cells/adc.spice
.include controller.inc
.param vin_cm = 0.4

vdd vdd 0 {vdd}

* +220 mV (over range) for the first conversion, 0 mV for the second
vinp_source vinp_s 0 pwl(0 {vin_cm + 0.11} 75.8u {vin_cm + 0.11} 75.9u {vin_cm})
vinn_source vinn_s 0 pwl(0 {vin_cm - 0.11} 75.8u {vin_cm - 0.11} 75.9u {vin_cm})
vrefp_source refp_s 0 0.5
vrefn_source refn_s 0 0.3
vvcm_source vcm_s 0 0.4
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm vcm_s vcm 1k


* starts at 0.5 us (during wake-up) and at 76 us, n = 6
vrst rst_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 0.2u 0 0.201u {vdd})
venable enable 0 pwl(0 0 0.3u 0 0.301u {vdd})
vstart start 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.62u {vdd} 0.621u 0 76u 0 76.001u {vdd} 76.12u {vdd} 76.121u 0)
vn3 n3 0 0
vn2 n2 0 {vdd}
vn1 n1 0 {vdd}
vn0 n0 0 0
vtest test 0 0
vchop_en chop_en 0 {vdd}

xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop dem strobe comp adc

.control
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 5n 142u 0 10n

* codes just before the second start and at the end
meas tran b0_first find v(code0) at=75.95u
meas tran b1_first find v(code1) at=75.95u
meas tran b2_first find v(code2) at=75.95u
meas tran b3_first find v(code3) at=75.95u
meas tran b4_first find v(code4) at=75.95u
meas tran b5_first find v(code5) at=75.95u
meas tran b0_second find v(code0) at=141.9u
meas tran b1_second find v(code1) at=141.9u
meas tran b2_second find v(code2) at=141.9u
meas tran b3_second find v(code3) at=141.9u
meas tran b4_second find v(code4) at=141.9u
meas tran b5_second find v(code5) at=141.9u
meas tran done_count integ v(done) from=0 to=141.9u
let conversions = floor(done_count/125n + 0.5)
let first_code = (b0_first gt 0.5) + 2*(b1_first gt 0.5) + 4*(b2_first gt 0.5) + 8*(b3_first gt 0.5) + 16*(b4_first gt 0.5) + 32*(b5_first gt 0.5)
let second_code = (b0_second gt 0.5) + 2*(b1_second gt 0.5) + 4*(b2_second gt 0.5) + 8*(b3_second gt 0.5) + 16*(b4_second gt 0.5) + 32*(b5_second gt 0.5)
echo "conversions = $&conversions"
echo "first_code = $&first_code"
echo "second_code = $&second_code"
.endc
.end
