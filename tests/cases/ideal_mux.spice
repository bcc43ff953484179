* Ideal stand-in for the mux, for the mux testbench: ideal switches of r_path (r_zero for
* the zero path) whose enables fall with their select and rise once an RC copy of it
* (tau_in, tau_refd, tau_refx, tau_zero) passes mid-supply, both behind a 0.2 ns lag, and a reset switch of r_reset
* that leaves r_leak across intp and intn when open

.subckt mux vdd vss vinp vinn refp refn vcm sel_in sel_refd sel_refx sel_zero int_reset otap otan intp intn
xin vdd vss sel_in vinp vinn otap otan mux_path tau={tau_in} ron={r_path}
xrefd vdd vss sel_refd refp refn otap otan mux_path tau={tau_refd} ron={r_path}
xrefx vdd vss sel_refx refn refp otap otan mux_path tau={tau_refx} ron={r_path}
xzero vdd vss sel_zero vcm vcm otap otan mux_path tau={tau_zero} ron={r_zero}
s9 intp intn int_reset vss reset
.model reset sw vt={vdd/2} ron={r_reset} roff={r_leak}
.ends

.subckt mux_path vdd vss sel srcp srcn otap otan tau=1n ron=1k
rdelay sel delayed {tau/1p}
cdelay delayed vss 1p
ben raw vss v = (v(sel) > v(vdd)/2) && (v(delayed) > v(vdd)/2) ? v(vdd) : 0
* the same 0.2 ns lag on both edges, so that turn-off follows the select as in a driver
rlag raw en 200
clag en vss 1p
benb enb vss v = v(vdd) - v(en)
s1 srcp otap en vss path
s2 srcn otan en vss path
.model path sw vt={vdd/2} ron={ron} roff=1e15
.ends
