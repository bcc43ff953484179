Dem crossing: make-before-break overlap of the core's sink and source switches

vdd vdd 0 {vdd}
vpd pd 0 0
iota ib_ota 0 2u
icmfb ib_cmfb 0 1u
vcmo vcmo 0 0.85
vcmi otap 0 0.4
vcmin otan 0 0.4
vchop chop 0 0

* dem from a controller flop: 1 ns edges through 500 ohm, high at 50 ns, low at 150 ns
vdem dem_q 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0)
rdem dem_q dem 500

xcore vdd 0 pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo core

.control
set num_threads=1
tran 10p 250n
let h = v(vdd)/2

* The sink switches are nfets on straight and crossed, the source switches pfets on
* straight_b and crossed_b. A pair overlaps from the mid-supply crossing of the new
* switch's gate to that of the old one's.
meas tran sink_on_rise when v(xcore.xota.xdem.crossed)=h rise=1
meas tran sink_off_rise when v(xcore.xota.xdem.straight)=h fall=1
meas tran source_on_rise when v(xcore.xota.xdem.crossed_b)=h fall=1
meas tran source_off_rise when v(xcore.xota.xdem.straight_b)=h rise=1
meas tran sink_on_fall when v(xcore.xota.xdem.straight)=h rise=1 td=100n
meas tran sink_off_fall when v(xcore.xota.xdem.crossed)=h fall=1 td=100n
meas tran source_on_fall when v(xcore.xota.xdem.straight_b)=h fall=1 td=100n
meas tran source_off_fall when v(xcore.xota.xdem.crossed_b)=h rise=1 td=100n
let sink_rise_ns = 1e9*(sink_off_rise - sink_on_rise)
let source_rise_ns = 1e9*(source_off_rise - source_on_rise)
let sink_fall_ns = 1e9*(sink_off_fall - sink_on_fall)
let source_fall_ns = 1e9*(source_off_fall - source_on_fall)
let overlap_min_ns = min(min(sink_rise_ns, sink_fall_ns), min(source_rise_ns, source_fall_ns))
let overlap_max_ns = max(max(sink_rise_ns, sink_fall_ns), max(source_rise_ns, source_fall_ns))
echo "sink_rise_ns = $&sink_rise_ns"
echo "sink_fall_ns = $&sink_fall_ns"
echo "source_rise_ns = $&source_rise_ns"
echo "source_fall_ns = $&source_fall_ns"
echo "overlap_min_ns = $&overlap_min_ns"
echo "overlap_max_ns = $&overlap_max_ns"
.endc
.end
