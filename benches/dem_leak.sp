Core leak with dem toggling: drift of the held state at zero input, against dem held low

vdd vdd 0 {vdd}
vpd pd 0 0
iota ib_ota 0 2u
icmfb ib_cmfb 0 1u
vcmo vcmo 0 0.85
vcmi otap 0 0.4
vcmin otan 0 0.4
vchop chop 0 0

* dem from a controller flop: 1 ns edges through 500 ohm, toggling every 1 us
.param dem_toggles = 1
vdem dem_q 0 pulse(0 {vdd*dem_toggles} 1u 1n 1n 999n 2u)
rdem dem_q dem 500

xcore vdd 0 pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo core

* The clamp holds intp - intn at the state until 2.9 us, so that the common mode
* and the inner nodes settle first, and then opens.
vstate intp mid dc 0
srelease mid intn hold 0 swrelease
vhold hold 0 pwl(0 1 2.9u 1 2.9005u 0)
.model swrelease sw vt=0.5 vh=0 ron=1 roff=1e18

* one side of the integrating capacitor alone, for C
vcap ctop 0 dc 0.85 ac 1
xc1 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc3 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc4 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.options abstol=1e-15 reltol=1e-5 vntol=1e-8

.control
set num_threads=1

* capacitance per side
ac lin 1 1meg 1meg
let cside = abs(imag(i(vcap)))/(2*pi*1meg)
let cside_pf = cside*1e12
print cside_pf

save intp intn

* Drift over four dem cycles, read in the middle of a period so that the swap
* ripple is the same at both ends. The zero state runs first, because its drift is
* an offset and not a leak, and the other states are read against it. Rout*C is the
* mean state over its rate of decay, and the leak is C times half that rate, per side.
set index = 0
foreach state 0 -0.5 -0.4 -0.2 0.2 0.4 0.5
  alter vstate dc = $state
  tran 1n 12.6u 0 2n
  let vd = v(intp) - v(intn)
  meas tran early find vd at=4.5u
  meas tran late find vd at=12.5u
  let rate = (late - early)/8e-6
  let mean = (late + early)/2
  if $index eq 0
    let offset_leak_na = ac1.cside*rate/2*1e9
    echo "offset_leak_na = $&offset_leak_na"
    set offset_rate = "$&rate"
    set offset_mean = "$&mean"
  else
    let decay = rate - ($offset_rate)
    let state_mv = mean*1e3
    let leak_na = ac1.cside*decay/2*1e9
    let rout_c_us = -(mean - ($offset_mean))/decay*1e6
    echo "state_mv_$index = $&state_mv"
    echo "leak_na_$index = $&leak_na"
    echo "rout_c_us_$index = $&rout_c_us"
    if $index eq 1
      set rout_c_min = "$&rout_c_us"
    end
    let lowest = min(($rout_c_min), rout_c_us)
    set rout_c_min = "$&lowest"
  end
  let next = $index + 1
  set index = "$&next"
end
echo "rout_c_min_us = $rout_c_min"
.endc
.end
