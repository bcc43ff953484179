Comparator decision time, kickback and supply current testbench

vdd_comp vdd 0 {vdd}

* Integrator-like inputs: 2 pF on each side, 0.85 V through 1 Gohm, and the
* differential stepped in through the capacitors. +1 mV at the first strobe,
* -1 mV at the second.
vcm cm 0 0.85
rbias_p inp cm 1g
rbias_n inn cm 1g
cint_p inp step_p 2p
cint_n inn step_n 2p
vstep_p step_p 0 pwl(0 0 100n 0 110n 0.5m 1500n 0.5m 1510n -0.5m)
vstep_n step_n 0 pwl(0 0 100n 0 110n -0.5m 1500n -0.5m 1510n 0.5m)

* controller flops, 1 ns edges
vpd pd 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vstrobe strobe 0 pulse(0 {vdd} 1000n 1n 1n 124n 1000n)
ibias ib 0 1u
* controller input and wire estimate
cload comp 0 10f

xcomp vdd 0 pd inp inn strobe comp ib comparator

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(comp) v(strobe) i(vdd_comp)
* The latch resolves in about 100 ps and a coarser step can misjudge it.
tran 0.1n 2200n 0 20p
let v_sup = v(vdd)[0]
let h = v_sup/2
let t_pos = -1
let t_neg = -1
let c_pos = -1
let c_pos_held = -1
let c_neg = -1
let c_neg_held = -1
meas tran s1 when v(strobe)=h rise=1
meas tran s2 when v(strobe)=h rise=2
meas tran c_pos find v(comp) at=1125n
meas tran c_pos_held find v(comp) at=1990n
meas tran c_neg find v(comp) at=2125n
meas tran c_neg_held find v(comp) at=2190n
let hi = 0.9*v_sup
let lo = 0.1*v_sup
meas tran t_pos when v(comp)=hi rise=1 td=1000n
meas tran t_neg when v(comp)=lo fall=1 td=2000n

* decisions, held through the input reversal
if c_pos > hi & c_pos_held > hi & c_neg < lo & c_neg_held < lo & t_pos > 0 & t_neg > 0
  let decisions_ok = 1
else
  let decisions_ok = 0
end
let t_decide_ns = max(t_pos - s1, t_neg - s2)/1n
if t_pos < 0 | t_neg < 0
  let t_decide_ns = 1000
end

* kickback, from just before each strobe to 30 ns after it falls
let kick = 0
meas tran before_p1 find v(inp) at=998n
meas tran top_p1 max v(inp) from=998n to=1155n
meas tran bottom_p1 min v(inp) from=998n to=1155n
let kick = max(kick, max(top_p1 - before_p1, before_p1 - bottom_p1))
meas tran before_n1 find v(inn) at=998n
meas tran top_n1 max v(inn) from=998n to=1155n
meas tran bottom_n1 min v(inn) from=998n to=1155n
let kick = max(kick, max(top_n1 - before_n1, before_n1 - bottom_n1))
meas tran before_p2 find v(inp) at=1998n
meas tran top_p2 max v(inp) from=1998n to=2155n
meas tran bottom_p2 min v(inp) from=1998n to=2155n
let kick = max(kick, max(top_p2 - before_p2, before_p2 - bottom_p2))
meas tran before_n2 find v(inn) at=1998n
meas tran top_n2 max v(inn) from=1998n to=2155n
meas tran bottom_n2 min v(inn) from=1998n to=2155n
let kick = max(kick, max(top_n2 - before_n2, before_n2 - bottom_n2))
let kick_mv = kick/1m

* one whole period, strobe included
meas tran i_avg avg i(vdd_comp) from=1190n to=2190n
let idd_comp_ua = -i_avg/1u

echo "t_decide_ns = $&t_decide_ns"
echo "decisions_ok = $&decisions_ok"
echo "kick_mv = $&kick_mv"
echo "idd_comp_ua = $&idd_comp_ua"
.endc
.end
