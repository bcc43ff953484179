* Input mux and integrator reset switch
.subckt mux vdd vss vinp vinn refp refn vcm sel_in sel_refd sel_refx sel_zero int_reset otap otan intp intn

* A select turns its switches off at once through the NOR and on only after
* the RC delay, so two paths onto otap/otan never conduct together.
* The delay is read by an inverter with a wide nfet: it trips near Vtn on the
* falling RC node, which is early at the slow corner and late at the fast one
* and offsets most of the gate delay spread.
* Logic pfets are 0.25 um long, because at minimum length they leak 57 nA/um at
* ff_hot.

* input
xin_inv1n in_selb sel_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xin_inv1p in_selb sel_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xin_res in_selb in_rc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, sets the gap with the cap
xin_cap in_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, sets the gap with the resistor
xin_inv2n in_sharp in_rc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, trips near Vtn, adds 30 fF to the RC node
xin_inv2p in_sharp in_rc vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast rising edge at ss_cold
xin_inv3n in_lateb in_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xin_inv3p in_lateb in_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xin_nor1n in_en in_selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, immediate turn-off
xin_nor2n in_en in_lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xin_nor1p in_en in_selb in_stack vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xin_nor2p in_stack in_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xin_inv4n in_enb in_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xin_inv4p in_enb in_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xin_otapn vinp in_en otap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xin_otapp vinp in_enb otap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough
xin_otann vinn in_en otan vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xin_otanp vinn in_enb otan vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough

* reference direct
xrefd_inv1n refd_selb sel_refd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefd_inv1p refd_selb sel_refd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xrefd_res refd_selb refd_rc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, sets the gap with the cap
xrefd_cap refd_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, sets the gap with the resistor
xrefd_inv2n refd_sharp refd_rc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, trips near Vtn, adds 30 fF to the RC node
xrefd_inv2p refd_sharp refd_rc vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast rising edge at ss_cold
xrefd_inv3n refd_lateb refd_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefd_inv3p refd_lateb refd_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xrefd_nor1n refd_en refd_selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, immediate turn-off
xrefd_nor2n refd_en refd_lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefd_nor1p refd_en refd_selb refd_stack vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xrefd_nor2p refd_stack refd_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xrefd_inv4n refd_enb refd_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefd_inv4p refd_enb refd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xrefd_otapn refp refd_en otap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xrefd_otapp refp refd_enb otap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough
xrefd_otann refn refd_en otan vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xrefd_otanp refn refd_enb otan vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough

* reference crossed
xrefx_inv1n refx_selb sel_refx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefx_inv1p refx_selb sel_refx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xrefx_res refx_selb refx_rc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, sets the gap with the cap
xrefx_cap refx_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, sets the gap with the resistor
xrefx_inv2n refx_sharp refx_rc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, trips near Vtn, adds 30 fF to the RC node
xrefx_inv2p refx_sharp refx_rc vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast rising edge at ss_cold
xrefx_inv3n refx_lateb refx_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefx_inv3p refx_lateb refx_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xrefx_nor1n refx_en refx_selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, immediate turn-off
xrefx_nor2n refx_en refx_lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefx_nor1p refx_en refx_selb refx_stack vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xrefx_nor2p refx_stack refx_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xrefx_inv4n refx_enb refx_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrefx_inv4p refx_enb refx_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xrefx_otapn refn refx_en otap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xrefx_otapp refn refx_enb otap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough
xrefx_otann refp refx_en otan vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xrefx_otanp refp refx_enb otan vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough

* zero
xzero_inv1n zero_selb sel_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xzero_inv1p zero_selb sel_zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xzero_res zero_selb zero_rc vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, sets the gap with the cap
xzero_cap zero_rc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, sets the gap with the resistor
xzero_inv2n zero_sharp zero_rc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, trips near Vtn, adds 30 fF to the RC node
xzero_inv2p zero_sharp zero_rc vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast rising edge at ss_cold
xzero_inv3n zero_lateb zero_sharp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xzero_inv3p zero_lateb zero_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xzero_nor1n zero_en zero_selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, immediate turn-off
xzero_nor2n zero_en zero_lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xzero_nor1p zero_en zero_selb zero_stack vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xzero_nor2p zero_stack zero_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, fast rising edge at ss_cold
xzero_inv4n zero_enb zero_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xzero_inv4p zero_enb zero_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xzero_otapn vcm zero_en otap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xzero_otapp vcm zero_enb otap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough
xzero_otann vcm zero_en otan vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 2.7 kohm at 0.5 V, ss_cold
xzero_otanp vcm zero_enb otan vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet, cancels its feedthrough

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
