* Ideal stand-in for the mux, for the mux testbench: ideal switches of r_path (r_zero for
* the zero path) whose enables fall with their select and rise once an RC copy of it
* (tau_in, tau_refd, tau_refx, tau_zero) passes mid-supply, both behind a 0.2 ns lag, and a reset switch of r_reset
* that leaves r_leak across intp and intn when open

.subckt mux vdd vss vinp vinn refp refn vcm sel_in sel_refd sel_refx sel_zero int_reset otap otan intp intn
xin sel_in in_en in_enb vdd vss enable tau={tau_in}
xrefd sel_refd refd_en refd_enb vdd vss enable tau={tau_refd}
xrefx sel_refx refx_en refx_enb vdd vss enable tau={tau_refx}
xzero sel_zero zero_en zero_enb vdd vss enable tau={tau_zero}

s1 vinp otap in_en vss path
s2 vinn otan in_en vss path
s3 refp otap refd_en vss path
s4 refn otan refd_en vss path
s5 refn otap refx_en vss path
s6 refp otan refx_en vss path
s7 vcm otap zero_en vss zero
s8 vcm otan zero_en vss zero
s9 intp intn int_reset vss reset
.model path sw vt={vdd/2} ron={r_path} roff=1e15
.model zero sw vt={vdd/2} ron={r_zero} roff=1e15
.model reset sw vt={vdd/2} ron={r_reset} roff={r_leak}
.ends

.subckt enable select en enb vdd vss tau=1n
rdelay select delayed {tau/1p}
cdelay delayed vss 1p
ben raw vss v = (v(select) > v(vdd)/2) && (v(delayed) > v(vdd)/2) ? v(vdd) : 0
* the same 0.2 ns lag on both edges, so that turn-off follows the select as in a driver
rlag raw en 200
clag en vss 1p
benb enb vss v = v(vdd) - v(en)
.ends
