* Integrator core: chopped transconductor, common-mode feedback and MIM integrating capacitors
.include ota.spice
.include cmfb.spice
.include chop.spice
.include dem.spice

.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo

xota vdd vss pd dem gp gn op on cmc ib_ota ota
xchop vdd vss chop otap otan gp gn op on intp intn chop
xcmfb vdd vss pd intp intn vcmo cmc ib_cmfb cmfb

* integrating capacitors, 4 x 0.5 pF a side
* 15.8 um square units, 0.5 pF each at 2 fF/um2
xcp1 intp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcp2 intp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcp3 intp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcp4 intp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn1 intn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn2 intn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn3 intn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn4 intn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends core
