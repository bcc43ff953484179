* Offset chop: input and output crossings of the transconductor, break-before-make
.subckt chop vdd vss chop otap otan gp gn op on intp intn

* With chop low otap drives gp and op drives intp. With chop high both crossings
* swap together, so the signal keeps its sign and the transconductor's offset
* reaches the capacitors with the opposite sign.

* Each enable comes from a NOR of the select and the other side's enable taken
* after two more inverters, so a crossing turns on only once the other is off.
* An overlap of the output crossing would short intp to intn through two switches.
* Logic pfets are 0.25 um long to keep the ff_hot leakage of the static gates low.

* select
xsel_n chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsel_p chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* direct enable, high while chop is low
xdnor_n1 d_nor chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdnor_n2 d_nor x_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdnor_p1 d_stack chop vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xdnor_p2 d_nor x_late d_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xd_inv1n d_enb d_nor vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pfet gates of four switches
xd_inv1p d_enb d_nor vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xd_inv2n d_en d_enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the nfet gates of four switches
xd_inv2p d_en d_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xd_dly1n d_mid d_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets most of the 4 to 8 ns gap
xd_dly1p d_mid d_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, sets most of the 4 to 8 ns gap
xd_dly2n d_late d_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets most of the 4 to 8 ns gap
xd_dly2p d_late d_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, sets most of the 4 to 8 ns gap

* crossed enable, high while chop is high
xxnor_n1 x_nor chopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xxnor_n2 x_nor d_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xxnor_p1 x_stack chopb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xxnor_p2 x_nor d_late x_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xx_inv1n x_enb x_nor vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pfet gates of four switches
xx_inv1p x_enb x_nor vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xx_inv2n x_en x_enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the nfet gates of four switches
xx_inv2p x_en x_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xx_dly1n x_mid x_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets most of the 4 to 8 ns gap
xx_dly1p x_mid x_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, sets most of the 4 to 8 ns gap
xx_dly2n x_late x_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets most of the 4 to 8 ns gap
xx_dly2p x_late x_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, sets most of the 4 to 8 ns gap

* input crossing, 0.3 to 0.5 V
* The nfet carries the current at this level, as in the mux, and the equal pfet
* cancels its feedthrough. Each gate of the transconductor sees two equal switches.
xin_dpn otap d_en gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the Ron of a mux path
xin_dpp otap d_enb gp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet
xin_dnn otan d_en gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the Ron of a mux path
xin_dnp otan d_enb gn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet
xin_xpn otap x_en gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the Ron of a mux path
xin_xpp otap x_enb gn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet
xin_xnn otan x_en gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the Ron of a mux path
xin_xnp otan x_enb gp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet

* output crossing, 0.6 to 1.1 V
* Low-Vt devices as in the reset switch, because a regular nfet is off at
* mid-rail at ss_cold. Ron only adds a drop in series with a current source.
* When off, the gates sit at the rails, so only junction leakage loads the
* integrator, in parallel with the reset switch.
xout_dpn op d_en intp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reset switch, long for leakage
xout_dpp op d_enb intp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet
xout_dnn on d_en intn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reset switch, long for leakage
xout_dnp on d_enb intn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet
xout_xpn op x_en intn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reset switch, long for leakage
xout_xpp op x_enb intn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet
xout_xnn on x_en intp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reset switch, long for leakage
xout_xnp on x_enb intp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nfet

.ends chop
