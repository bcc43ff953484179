* Continuous-time common-mode feedback, two degenerated NMOS pairs against vcmo
.subckt cmfb vdd vss pd intp intn vcmo cmc ib

* power-down inverter
* minimum size, logic only
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size, logic only
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode for ib_cmfb
* PMOS unit of the OTA, 1 uA
xmcb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS unit, 1 uA into the NMOS diode
xmcp vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two NMOS units, 0.5 uA each
xmcna vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split tails, one NMOS unit (0.5 uA) per transistor
xmta1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each pair is degenerated so that it stays linear over the full +-250 mV swing of its
* output. An undegenerated pair saturates at about 100 mV, and the sum of the two pairs
* then loses the common mode near full scale.

* sensing pairs, gates only on intp and intn
* wide low-Vt devices keep the tails in saturation with intn at 0.6 V
xma1 a intp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches xma1
xma2 cmc vcmo sa2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches xma1
xmb1 a intn sb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches xma1
xmb2 cmc vcmo sb2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, about 1.4 Mohm so 0.5 uA spans 0.7 V
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=240
* matches xra
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=240

* load diodes, 1 uA each at balance
* dummy side, matches xmlb
xmla a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* matches the controlled output source units of the OTA, so each takes 1 uA
xmlb cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* slew assist
* The outputs leave power-down at vss, and the loop alone raises them with one unit
* current a side, because only half of the output sources is controlled. While the dummy
* load carries less than about 0.2 uA (common mode well below vcmo), kb pulls cmc down by
* a few uA, so the controlled sources run at several times their nominal current.
* The comparator never trips in normal operation.

* bleed, 0.1 uA
* Node a then follows the common mode at once instead of first discharging from vdd,
* which had let the outputs overshoot by 0.3 V.
xas_b a vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L of xmla, 1 uA at balance
xas_s ka a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/5 of a tail unit, 0.2 uA
xas_r ka vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter, minimum size, logic only
xas_p kb ka vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xas_q kb ka vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down, two 0.5/20 um in series, a few uA out of xmlb
* A stronger pull-down overshoots the common mode. W=0.42 um at this L falls in an ss
* model bin that ngspice rejects (negative pclm).
xas_d1 cmc kb das vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xas_d2 das kb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down clamps
* pulls the bias diode gate to vdd
xpdb ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls the dummy load gate to vdd
xpda a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls cmc to vdd, turning off the OTA output sources
xpdc cmc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls the tail gates to vss
xpdn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slew assist off
xpdka ka pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdkb kb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cmfb
