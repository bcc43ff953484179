* Dynamic element matching: fold sinks and output sources swapped between the sides
.subckt dem vdd vss dem sink1 sink2 g1 g2 source1 source2 t1 t2

* With dem low sink1 feeds g1 and source1 feeds t1. With dem high the sides swap.
* straight = NOT(dem AND late) and crossed = dem OR late, so at either edge the new
* connection closes one delay before the old one opens and no drain of a current
* source ever floats. The overlap shorts t1 to t2, which leaks charge between the
* outputs in proportion to the state, so it is kept under about a nanosecond by
* minimum delay stages and drivers sized for the wire.
* Logic pfets are 0.25 um long to keep the ff_hot leakage of the static gates low.

* delay
xdly1n dem_b dem vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the two stages set the overlap
xdly1p dem_b dem vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the two stages set the overlap
xdly2n late dem_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the two stages set the overlap
xdly2p late dem_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the two stages set the overlap

* straight enable, NAND
xsnand_n1 straight dem s_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the inverter's nfet
xsnand_n2 s_stack late vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the inverter's nfet
xsnand_p1 straight dem vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four switch gates and about 20 fF of wire
xsnand_p2 straight late vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four switch gates and about 20 fF of wire
xsinv_n straight_b straight vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four switch gates and about 20 fF of wire
xsinv_p straight_b straight vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet

* crossed enable, NOR
xxnor_n1 crossed_b dem vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four switch gates and about 25 fF of wire
xxnor_n2 crossed_b late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four switch gates and about 25 fF of wire
xxnor_p1 x_stack dem vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, twice the inverter's pfet
xxnor_p2 crossed_b late x_stack vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ series pair, twice the inverter's pfet
xxinv_n crossed crossed_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four switch gates and about 20 fF of wire
xxinv_p crossed crossed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet

* sink crossing at about 0.23 V
* Each of g1 and g2 sees one straight and one crossed switch, so the charge of the
* opening switch and of the closing one cancel on every node.
xsink_s1 sink1 straight g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 mV at 6 uA at ss_cold
xsink_s2 sink2 straight g2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsink_s1
xsink_x1 sink1 crossed g2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsink_s1
xsink_x2 sink2 crossed g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsink_s1

* source crossing at about vdd - 0.3 V
* Small switches, because their capacitance on source1 and source2 carries charge
* from t1 to t2 at every swap.
xsource_s1 source1 straight_b t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 18 mV at 2 uA at ss_cold
xsource_s2 source2 straight_b t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsource_s1
xsource_x1 source1 crossed_b t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsource_s1
xsource_x2 source2 crossed_b t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsource_s1

.ends dem
