* Input mux and integrator reset switch

* One select: a transmission gate from each source to its OTA input, and a driver
* that turns both off at once and on only after an RC delay, so two paths onto
* otap/otan never conduct together.
* The delay is read by an inverter with a wide nfet: it trips near Vtn on the
* falling RC node, which is early at the slow corner and late at the fast one
* and offsets most of the gate delay spread.
* Logic pfets are 0.25 um long, because at minimum length they leak 57 nA/um at
* ff_hot.
.subckt mux_path vdd vss sel srcp srcn otap otan

* driver
xinv1n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv1p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xres selb rc vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm, sets the gap with the cap; 2 ns at ss, 1.62 V, -40 C, low passives
xcap rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, sets the gap with the resistor
xinv2n sharp rc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, trips near Vtn, adds 30 fF to the RC node
xinv2p sharp rc vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast rising edge at ss_cold
xinv3n lateb sharp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv3p lateb sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xnor1n en selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, immediate turn-off
xnor2n en lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor1p en selb stack vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xnor2p stack lateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xinv4n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv4p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* switches
xotapn srcp en otap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xotapp srcp enb otap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough
xotann srcn en otan vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xotanp srcn enb otan vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough
.ends mux_path

.subckt mux vdd vss vinp vinn refp refn vcm sel_in sel_refd sel_refx sel_zero int_reset otap otan intp intn

* paths, each with its own driver and mismatch
xin vdd vss sel_in vinp vinn otap otan mux_path
xrefd vdd vss sel_refd refp refn otap otan mux_path
xrefx vdd vss sel_refx refn refp otap otan mux_path
xzero vdd vss sel_zero vcm vcm otap otan mux_path

* reset driver
xrst_inv1n rstb int_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrst_inv1p rstb int_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xrst_inv2n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrst_inv2p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* reset switch
* Low-Vt devices, because a regular nfet is off at mid-rail at ss_cold. When
* off, the gates sit at the rails, at least 0.5 V beyond the channel, so only
* junction leakage remains.
xrst_n intp rst intn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron with the pfet 37 kohm at ss_cold, long for leakage
xrst_p intp rstb intn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet, symmetric injection
.ends mux
