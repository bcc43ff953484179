* Monitor ADC analog top
* The leaves (core, mux, comparator, bias) are supplied by name. The core comes
* first, so that a deck that places the core alone draws the same mismatch.
.subckt adc vdd vss vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop dem strobe comp
xcore vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo core
xmux vdd vss vinp vinn refp refn vcm sel_in sel_refd sel_refx sel_zero int_reset otap otan intp intn mux
xcomparator vdd vss pd intp intn strobe comp ib_comp comparator
xbias vdd vss pd ib_ota ib_cmfb ib_comp vcmo bias

* wire estimates between blocks
cw_otap otap vss 10f
cw_otan otan vss 10f
cw_intp intp vss 15f
cw_intn intn vss 15f
cw_ib_ota ib_ota vss 20f
cw_ib_cmfb ib_cmfb vss 20f
cw_ib_comp ib_comp vss 20f
cw_vcmo vcmo vss 20f
.ends adc
