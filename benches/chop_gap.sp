Chop crossings: break-before-make gap of the core's crossing drivers

vdd vdd 0 {vdd}
vpd pd 0 0
iota ib_ota 0 2u
icmfb ib_cmfb 0 1u
vcmo vcmo 0 0.85
vcmi otap 0 0.4
vcmin otan 0 0.4

* chop from a controller flop: 1 ns edges through 500 ohm, high at 50 ns, low at 150 ns
vchop chop_q 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0)
rchop chop_q chop 500

vdem dem 0 0

xcore vdd 0 pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo core

.control
set num_threads=1
tran 20p 250n
let h = v(vdd)/2

* A crossing is off once both of its gates have crossed mid-supply, and on as soon
* as either has. The gap is the first turn-on less the last turn-off.
meas tran d_off_n when v(xcore.xchop.d_en)=h fall=1
meas tran d_off_p when v(xcore.xchop.d_enb)=h rise=1
meas tran x_on_n when v(xcore.xchop.x_en)=h rise=1
meas tran x_on_p when v(xcore.xchop.x_enb)=h fall=1
meas tran x_off_n when v(xcore.xchop.x_en)=h fall=1
meas tran x_off_p when v(xcore.xchop.x_enb)=h rise=1
meas tran d_on_n when v(xcore.xchop.d_en)=h rise=1 td=100n
meas tran d_on_p when v(xcore.xchop.d_enb)=h fall=1 td=100n
let gap_rise_ns = 1e9*(min(x_on_n, x_on_p) - max(d_off_n, d_off_p))
let gap_fall_ns = 1e9*(min(d_on_n, d_on_p) - max(x_off_n, x_off_p))
let gap_min_ns = min(gap_rise_ns, gap_fall_ns)
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_min_ns = $&gap_min_ns"
.endc
.end
