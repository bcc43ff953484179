* Constant-gm bias, output mirrors and vcmo reference
.subckt bias vdd vss pd ib_ota ib_cmfb ib_comp vcmo

* power-down inverter
* minimum size, drives five clamp gates only
xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pmos mirror, 1 uA a branch
* W/L 4/4 at gm/ID 10, strong enough inversion for matching, L=4 for output resistance
xm3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair, 1:8
* unit W/L 4/2 in weak inversion (gm/ID 20 at 1 uA), so I*R1 = n*VT*ln(8), about 75 mV
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight separate unit copies, each with its own mismatch draw
xm2a vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2e vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2f vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2g vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2h vbp vbn src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 75 kohm, sets 1 uA a branch at tt
xr1 src vss vss sky130_fd_pr__res_high_po_0p35 l=75

* vcmo stack
* same pmos unit as the mirror, 1 uA
xm5p vcmo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 110 kohm, 1.45 times R1, adds a PTAT 0.11 V
xr2 vcmo vdiode vss sky130_fd_pr__res_high_po_0p35 l=110
* W/L 1/4 at gm/ID 10, Vgs 0.74 V; its drift over the corners cancels that of I*R2
xm5 vdiode vdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirror reference
* The cascodes take their gate from vcmo, so the mirror drains sit at 0.26 to
* 0.37 V on both sides and no extra bias branch is needed.
* same pmos unit as the mirror, 1 uA
xm6p vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-Vt cascode at gm/ID 23, Vgs 0.47 V at tt, for headroom under the mirror device
xm6c vbo vcmo nref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror unit W/L 1/4 at gm/ID 10 for current matching
xm6 nref vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, one unit per uA
* cascode and mirror units as in the reference branch
xo1c ib_ota vcmo no1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1 no1 vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2c ib_ota vcmo no2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2 no2 vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3c ib_cmfb vcmo no3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3 no3 vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4c ib_comp vcmo no4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo4 no4 vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* The pull-up of kick is gated by vcmo, so it is strong from the zero state and
* nearly off once vcmo is at 0.85 V. The sense device then holds kick low.
* W/L 0.5/20, two in series, 0.2 to 0.5 uA with vcmo low. W=0.42 at this L
* falls in an ss model bin that ngspice rejects (negative pclm).
xsu_p1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu_p2 kick vcmo su1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* copy of M1, can sink about 1 uA and overpowers the pull-up
xsu_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L 1/1, far stronger than a 1 uA branch, pulls vbp down while kick is high
xsu vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* minimum size, they carry no current once the nodes are at the rail
xpd_vbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vbo vbo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vcmo vcmo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_kick kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
