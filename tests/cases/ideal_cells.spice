* Ideal stand-ins for the four leaves, with known answers for the bench measurements

* integrator with K = 0.75 and no leak worth counting
.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo
gp vcmo intp otap otan {gm_sign*1.5u}
gn vcmo intn otan otap {gm_sign*1.5u}
cp intp vss 2p
cn intn vss 2p
rp intp vcmo {rout}
rn intn vcmo {rout}
.ends

.subckt mux vdd vss vinp vinn refp refn vcm sel_in sel_refd sel_refx sel_zero int_reset otap otan intp intn
s1 vinp otap sel_in vss switch
s2 vinn otan sel_in vss switch
s3 refp otap sel_refd vss switch
s4 refn otan sel_refd vss switch
s5 refn otap sel_refx vss switch
s6 refp otan sel_refx vss switch
s7 vcm otap sel_zero vss switch
s8 vcm otan sel_zero vss switch
s9 intp intn int_reset vss switch
.model switch sw vt=0.9 ron=1k roff=1e13
.ends

* follows the sign while strobe is high, holds while it is low
.subckt comparator vdd vss pd inp inn strobe comp ib
bdecision decision vss v = comp_sign*(v(inp) - v(inn)) > 0 ? v(vdd) : 0
s1 decision comp strobe vss switch
c1 comp vss 100f
.model switch sw vt=0.9 ron=1k roff=1e13
.ends

* vcmo at 0.85 V; 1 uA into a resistor while pd is high, and an awake load
* of 10 uA that settles with a 1 us time constant after pd falls
.subckt bias vdd vss pd ib_ota ib_cmfb ib_comp vcmo
vreference vcmo vss 0.85
bpd_load vdd vss i = v(pd) > 0.9 ? v(vdd)/1.8meg : 0
bawake awake_drive vss v = v(pd) > 0.9 ? 0 : 1
rawake awake_drive awake 1meg
cawake awake vss 1p
bawake_load vdd vss i = 10u*v(awake)
sdischarge awake vss pd vss switch
* the bias outputs carry no current here; tie them so that the operating point solves
rib_ota ib_ota vss 1g
rib_cmfb ib_cmfb vss 1g
rib_comp ib_comp vss 1g
.model switch sw vt=0.9 ron=1k roff=1e13
.ends
