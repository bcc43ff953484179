Core DC bench: integrator step, Gm and its linearity, output resistance, Vnull, common mode, current

.param vcm_in = 0.4

vdd vdd 0 {vdd}
vpd pd 0 dc 0 pwl(0 0 3u 0 3.001u {vdd})

* bias currents, switched off with pd as the bias block does
iota ib_ota 0 dc 2u pwl(0 2u 3u 2u 3.001u 0)
icmfb ib_cmfb 0 dc 1u pwl(0 1u 3u 1u 3.001u 0)
vcmo vcmo 0 0.85

* differential input around 0.4 V, 200 mV step at 2 us
vid vid 0 dc 0 pwl(0 0 2u 0 2.001u 0.2)
vcmi cmi 0 {vcm_in}
eotap otap cmi vid 0 0.5
eotan otan cmi vid 0 -0.5

* chop state of the crossings, 0 or 1
.param chop_state = 0
vchop chop 0 {chop_state*vdd}

* dem state of the sink and source crossing, 0 or 1
.param dem_state = 0
vdem dem 0 {dem_state*vdd}
xcore vdd 0 pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo core

* Output clamp: vout sets intp - intn and carries (Iop - Ion)/2 while the CMFB keeps
* the common mode. The switch opens at 1.999 us so that the integrator runs free.
vout intp mid dc 0
srst mid intn rst 0 swreset
vrst rst 0 dc 1 pwl(0 1 1.999u 1 1.9995u 0)
.model swreset sw vt=0.5 vh=0 ron=1 roff=1e18

* one side of the integrating capacitor alone, for C
vcap ctop 0 dc 0.85 ac 1
xc1 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc3 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc4 ctop 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.options abstol=1e-15 reltol=1e-5

.control
set num_threads=1

* capacitance per side
ac lin 1 1meg 1meg
let cside = abs(imag(i(vcap)))/(2*pi*1meg)
let cside_pf = cside*1e12
print cside_pf

* common mode at balance
op
let vocm_v = (v(intp) + v(intn))/2
print vocm_v

* Gm, Vnull and linearity, outputs held at the common mode
dc vid -0.2 0.2 0.005
let idiff = 2*i(vout)
meas dc vnull_v find v(vid) when idiff=0
meas dc i0 find idiff at=0
meas dc ip find idiff at=0.2
let vnull_mv = vnull_v*1e3
let gm_us = (ip - i0)/0.2*1e6
let dev = (idiff - i0)/(ip - i0) - v(vid)/0.2
let gm_lin_pct = vecmax(abs(dev))*100
let vsweep = v(vid)
print gm_us vnull_mv gm_lin_pct

* odd part of the curve, (I(v) - I(-v))/2, from the same sweep run backwards;
* the chop cancels the even part, not this one
dc vid 0.2 -0.2 -0.005
let iodd = (dc1.idiff - 2*i(vout))/2
let last = length(iodd) - 1
let odd_dev = iodd/iodd[last] - dc1.vsweep/0.2
let gm_odd_lin_pct = vecmax(abs(odd_dev))*100
print gm_odd_lin_pct

* output resistance per side over +-250 mV a side (+-500 mV differential), CMFB closed
dc vout -0.5 0.5 0.01
let gdiff = deriv(i(vout))
let rside = -1/(2*gdiff)
let routc = rside*ac1.cside*1e6
meas dc rout_c_us find routc at=0
let rout_c_min_us = vecmin(routc)
print rout_c_us rout_c_min_us

* integrator step over 500 ns from the middle of the input edge, supply current
tran 1n 5u
let vd = v(intp) - v(intn)
meas tran d0 find vd at=2u
meas tran d1 find vd at=2.5005u
let k = (d1 - d0)/0.2
meas tran iact avg i(vdd) from=1.5u to=1.9u
meas tran ipd avg i(vdd) from=4.5u to=5u
let idd_core_ua = -iact*1e6
let idd_pd_ua = -ipd*1e6
print k idd_core_ua idd_pd_ua
.endc

.end
