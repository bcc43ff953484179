* Bias: PTAT beta multiplier, held current for the transconductor, vcmo reference
.subckt bias vdd vss pd ib_ota ib_cmfb ib_comp vcmo

* power-down inverter
* minimum size, drives the clamp gates only
xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pmos mirror, 1 uA a branch
* W/L 4/4 at gm/ID 10, strong enough inversion for matching, L=4 for output resistance
xm3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair, 1:8, cascoded
* Unit W/L 32/1 keeps both sides deep in weak inversion, because the moderate-inversion
* part of the drop across R1 grows with the current and made the PTAT voltage across R3
* follow the resistor corner by 3 %. The cascodes hold both drains near 0.3 V, which took
* the supply sensitivity of the branch current from 4 % to 0.4 % over 1.62 to 1.98 V.
xcas1 vbn vcmo n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcas2 vbp vcmo n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight separate unit copies, each with its own mismatch draw
xm2a n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2b n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2c n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2d n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2e n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2f n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2g n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2h n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* about 66 kohm, sets 1 uA a branch at tt
xr1 src vss vss sky130_fd_pr__res_high_po_0p35 l=66

* vcmo stack
* same pmos unit as the mirror, 1 uA
xm5p vcmo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 110 kohm, 1.67 times R1, adds a PTAT 0.11 V
xr2 vcmo vdiode vss sky130_fd_pr__res_high_po_0p35 l=110
* W/L 1/4 at gm/ID 10, Vgs 0.74 V; its drift over the corners cancels that of I*R2
xm5 vdiode vdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT mirror reference
* The cascodes take their gate from vcmo, so the mirror drains sit at 0.26 to
* 0.37 V on both sides and no extra bias branch is needed.
* same pmos unit as the mirror, 1 uA
xm6p vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-Vt cascode at gm/ID 23, Vgs 0.47 V at tt, for headroom under the mirror device
xm6c vbo vcmo nref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror unit W/L 1/4 at gm/ID 10 for current matching
xm6 nref vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator output, PTAT
xo4c ib_comp vcmo no4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo4 no4 vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held current
* vbh is the diode stack ha, which carries the held current itself, plus the PTAT
* drop across R3. R3 sits between a PTAT source and an equal sink, so its drop is a
* ratio of resistors and follows no resistor corner.

* PTAT current through R3
* same pmos unit as the mirror, 1 uA
xhs vbh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 265 kohm, 0.26 V at tt
xr3 vbh ha vss sky130_fd_pr__res_high_po_0p35 l=265
* sink, a copy of the PTAT mirror unit
xhsc ha vcmo nhs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhsm nhs vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 0.5/20, about 0.05 uA, always more than the source and sink mismatch, so the
* stack never sits at zero current and the held loop starts with the PTAT branch.
* W=0.42 at this L falls in an ss model bin that ngspice rejects (negative pclm).
xht ha vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* diode stack, weak inversion
* 17 regular-Vt and 6 low-Vt fingers, each separate for its own mismatch draw.
* L=1.9 for both kinds, so that their short-channel shifts in sf and fs stay alike.
xha1 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha2 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha3 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha4 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha5 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha6 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha7 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha8 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha9 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha10 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha11 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha12 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha13 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha14 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha15 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha16 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xha17 ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhl1 ha ha vss vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=1.9 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xhl2 ha ha vss vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=1.9 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xhl3 ha ha vss vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=1.9 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xhl4 ha ha vss vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=1.9 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xhl5 ha ha vss vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=1.9 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xhl6 ha ha vss vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=1.9 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* held reference, cascoded like the outputs
xhc vhp vcmo nh vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh nh vbh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos diode and the unit that returns the held current to the stack
xhp vhp vhp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhk ha vhp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* held outputs, one unit per uA
* cascode and output unit as in the held reference
xo1c ib_ota vcmo no1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1 no1 vbh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2c ib_ota vcmo no2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2 no2 vbh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3c ib_cmfb vcmo no3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3 no3 vbh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The pull-up of kick is gated by vcmo, so it is strong from the zero state and
* nearly off once vcmo is at 0.85 V. The sense device then holds kick low.
* W/L 0.5/20, two in series, 0.2 to 0.5 uA with vcmo low. W=0.42 at this L
* falls in an ss model bin that ngspice rejects (negative pclm).
xsu_p1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu_p2 kick vcmo su1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W/L 4/2 sinks about 0.1 uA at vbn, several times the pull-up once vcmo is up
xsu_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L 1/1, far stronger than a 1 uA branch, pulls vbp down while kick is high
xsu vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* minimum size, they carry no current once the nodes are at the rail
xpd_vbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vhp vhp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vbo vbo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vcmo vcmo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_kick kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vbh vbh pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ha ha pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
