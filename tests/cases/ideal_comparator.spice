* Ideal stand-in for the comparator, for the comparator testbench: a master that tracks
* the sign while strobe is low, a slave that takes it while strobe is high, an output
* that rises through r_up and falls through r_down (on 1 pF), kick_p and kick_n from
* strobe onto the inputs, and a 450 kohm supply load (4 uA at 1.8 V)

.subckt comparator vdd vss pd inp inn strobe comp ib
bsign sign vss v = {sign}*(v(inp) - v(inn)) > 0 ? v(vdd) : 0
smaster sign master vss strobe track
cmaster master vss 10f
ebuffer buffered vss master vss 1
sslave buffered slave strobe vss take
cslave slave vss 10f
bdrive vss comp i = v(slave) > v(comp) ? (v(slave) - v(comp))/{r_up} : (v(slave) - v(comp))/{r_down}
coutput comp vss 1p
ckick_p strobe inp {kick_p}
ckick_n strobe inn {kick_n}
rsupply vdd vss 450k
.model track sw vt={-vdd/2} ron=1 roff=1e15
.model take sw vt={vdd/2} ron=1 roff=1e15
.ends
