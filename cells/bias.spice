* Bias: PTAT beta multiplier, held current for the transconductor, vcmo reference
* Parallel units on the same nodes are one instance with m = N, which multiplies the
* current, and mult = N, which divides the kit's mismatch draw by sqrt(N) as N separate
* units average it. One instance in place of N cuts the device evaluations of every
* transient of the converter by 58 of 422 (a conversion 9 % faster, same code and fraction).
.subckt bias vdd vss pd ib_ota ib_cmfb ib_comp vcmo

* power-down inverter
* minimum size, drives the clamp gates only
xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pmos mirror, 1 uA a branch
* Every pmos unit on vbp is self-cascoded: a 4/4 device at gm/ID 10 for matching under a
* low-Vt 4/1 on the same gate, which holds the lower drain and took the supply
* sensitivity of the PTAT current from 4 % to under 1 % without a separate cascode bias.
xm3k vbn vbp xm3_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 xm3_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4k vbp vbp xm4_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 xm4_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair, 1:8, self-cascoded
* unit W/L 32/2, deep in weak inversion so that I*R1 stays close to n*VT*ln(8) at both
* resistor corners. The low-Vt 32/1 cascodes sit on vbn too and keep the unit drains
* 0.1 V up whatever the supply.
xm1k vbn vbn n1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* eight units
xm2k vbp vbn n2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=8 mult=8
xm2 n2 vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=8 mult=8
* about 67 kohm, sets 1 uA a branch at tt
xr1 src vss vss sky130_fd_pr__res_high_po_0p35 l=67

* vcmo stack
xm5pk vcmo vbp xm5p_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5p xm5p_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 110 kohm, 1.6 times R1, adds a PTAT 0.11 V
xr2 vcmo vdiode vss sky130_fd_pr__res_high_po_0p35 l=110
* W/L 1/4 at gm/ID 10, Vgs 0.74 V; its drift over the corners cancels that of I*R2
xm5 vdiode vdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT mirror reference
* The cascodes take their gate from vcmo, so the mirror drains sit at 0.26 to
* 0.37 V on both sides and no extra bias branch is needed.
xm6pk vbo vbp xm6p_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6p xm6p_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-Vt cascode at gm/ID 23, Vgs 0.47 V at tt, for headroom under the mirror device
xm6c vbo vcmo nref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror unit W/L 1/4 at gm/ID 10 for current matching
xm6 nref vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator output, PTAT
xo4c ib_comp vcmo no4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo4 no4 vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held current, first stage
* vb1 is a diode stack (a1) at the PTAT current plus the PTAT drop across R4. Its unit
* current still follows the resistor corner through the stack, by several %, and only
* feeds the second stack.
xgsk vb1 vbp xgs_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgs xgs_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same ratio to R1 as R3
xr4 vb1 a1 vss sky130_fd_pr__res_high_po_0p35 l=214
* same stack as the second stage
xga a1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=17 mult=17
xgl a1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.51 l=2.4 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 m=6 mult=6
xgk vhp vb1 xg_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg xg_m vb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-Vt diode, so that vhp leaves the unit 0.8 V of drain at ss_cold
xhp vhp vhp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* three copies return about 3 uA into the second stack
xhk ha vhp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

* held current, second stage
* vbh is the stack ha plus the PTAT drop across R3, 0.21 V at tt, and sets the outputs
* by their square law. The stages form no loop, so every DC solve of the converter finds
* the bias by gmin stepping alone.
xhsk vbh vbp xhs_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhs xhs_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 214 kohm, 3.2 times R1, the PTAT share that cancels the drift of the stack
xr3 vbh ha vss sky130_fd_pr__res_high_po_0p35 l=214
* The sink takes the PTAT current of R3 back out of ha, so the stack carries only the
* returned current and the resistor corner reaches it through the first stage alone.
xhsink ha vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 17 regular-Vt and 6 low-Vt units in weak inversion. The mix sets the temperature slope of vbh, and both kinds have the
* same length so that their short-channel shifts in sf and fs stay alike.
xha ha ha vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=17 mult=17
xhl ha ha vss vss sky130_fd_pr__nfet_01v8_lvt w=0.51 l=2.4 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 m=6 mult=6

* held outputs, one unit per uA
* low-Vt W/L 2/20, about 0.3 V of overdrive at 1 uA, under a low-Vt 4/0.5 on the same
* gate. The self-cascode keeps the current within 1 to 2.6 % over 0.36 V of supply without a
* cascode bias, which broke the model bench's DC sweeps at ss_cold.
xo1k ib_ota vbh xo1_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1 xo1_m vbh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2k ib_ota vbh xo2_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2 xo2_m vbh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3k ib_cmfb vbh xo3_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3 xo3_m vbh vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The pull-up of kick is gated by vcmo, so it is strong from the zero state and
* nearly off once vcmo is at 0.85 V. The sense device then holds kick low.
* W/L 0.5/20, two in series, 0.2 to 0.5 uA with vcmo low. W=0.42 at this L
* falls in an ss model bin that ngspice rejects (negative pclm).
xsu_p1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu_p2 kick vcmo su1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* copy of M1, can sink about 1 uA and overpowers the pull-up
xsu_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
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
xpd_vb1 vb1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_a1 a1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vbh vbh pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ha ha pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
