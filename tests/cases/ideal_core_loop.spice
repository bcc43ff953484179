* Ideal stand-ins for the transconductor and the CMFB inside a core, for the common-mode loop bench.
* Loop gain T(s) = g_out * g_sense * r_sense / (s * c_out * (1 + s * r_sense * c_sense)) with
* g_out = 1 mS into c_out = 2 nF a side, g_sense * r_sense = 10 and r_sense * c_sense = 0.2 us,
* so the phase margin is about 52 degrees.

.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo
xota vdd vss pd otap otan intp intn cmc ib_ota ota
xcmfb vdd vss pd intp intn vcmo cmc ib_cmfb cmfb
.ends

.subckt ota vdd vss pd inp inn outp outn cmc ib
vtop top vss 1.0
goutp vss outp top cmc 1m
goutn vss outn top cmc 1m
coutp outp vss 2n
coutn outn vss 2n
routp outp vss 1g
routn outn vss 1g
.ends

.subckt cmfb vdd vss pd intp intn vcmo cmc ib
bsense sense vss v = (v(intp) + v(intn))/2
vreference reference vss 1.0
gsense vss control sense vcmo 10u
rsense control reference 1meg
csense control vss {c_sense}
ebuffer cmc vss control vss 1
.ends
