* Krummenacher linearized PMOS-input transconductor with folded cascode output
.subckt ota vdd vss pd dem inp inn outp outn cmc ib

* Mirrors are built from identical 1 uA units repeated as separate instances (PMOS 8/8 um for
* the bias and tails, PMOS 24/12 and 12/6 um for the output sources, NMOS 8/16 um for the
* sinks). Ratios set by width alone came out 10 to 20 % off, more than the common-mode loop
* can absorb.

* Every current error at the fold nodes is divided by a Gm of only 3.2 uS, so these units
* are as large as the headroom and the CMFB pole on cmc allow, and regular-Vt where the gate
* voltage allows (about half the Vth mismatch of low-Vt for the same area).

* power-down inverter
* minimum size, logic only
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size, logic only
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode for ib_ota, two PMOS units at 1 uA
* regular Vt, gm/ID about 10, Vsd of the tails above 0.25 V at ss_cold
xmpba ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpbb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold sink bias, one unit leg into one NMOS unit diode
* PMOS unit, 1 uA
xmpn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS unit diode, 8/16 um for matching within the 0.23 V that the sinks keep
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascode bias
* PMOS unit, 1 uA
xmpnc vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow diode sets vbnc so that the fold nodes sit near 0.35 V
xmnbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascode bias
* NMOS unit, 1 uA
xmnpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow diode sets vbpc so that the output sources keep about 0.3 V of Vsd
xmpbc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed half of the output sources
* NMOS unit, 1 uA
xmnbt vbt vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode matching the fixed output source units
xmpbt vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58

* tail sources, three PMOS units (3 uA) each
xmt1a s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt1b s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt1c s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2a s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2b s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2c s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pairs, each in its own well tied to its source
* W/L 2.9 keeps the source at most vdd - 0.27 V at ss_cold with 0.5 V on the gate,
* 23/8 um for 0.8 mV of Vth mismatch
xm1 f1 inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=23 l=8 ad=6.67 as=6.67 pd=46.58 ps=46.58
* matches xm1
xm2 f2 inn s2 s2 sky130_fd_pr__pfet_01v8_lvt w=23 l=8 ad=6.67 as=6.67 pd=46.58 ps=46.58

* degeneration in triode, gates on the inputs, shared well on the midpoint
* W/L ratio of about 2.9 to xm1 sets Gm, together with the opposing cell below.
* Each device is four 1.34/1.35 um units, two in series by two in parallel. As a single unit
* its Vth mismatch left Vnull alone but tilted Gm between positive and negative inputs, so
* the reference half of a conversion saw a different offset. The short units sit 50 to
* 65 mV below xm1 in Vth, which sets how the cubic term of this cell moves over the
* corners. Keep L inside the 1 to 1.5 um model bin. The short L also keeps the gate area
* on the midpoint x small (see xmc3 below).
xm3a1 d3a1 inp s1 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xm3a2 x inp d3a1 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xm3b1 d3b1 inp s1 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xm3b2 x inp d3b1 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
* matches xm3
xm4a1 d4a1 inn s2 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xm4a2 x inn d4a1 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xm4b1 d4b1 inn s2 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xm4b2 x inn d4b1 x sky130_fd_pr__pfet_01v8_lvt w=1.34 l=1.35 ad=0.3886 as=0.3886 pd=3.26 ps=3.26

* A Krummenacher cell compresses as vid^2/(8 Vov^2), and the headroom allows only about
* 0.25 V of overdrive. A second, weaker cell at a third of the tail current is therefore
* connected with its outputs crossed. It compresses sooner, so its subtracted current cancels
* most of the cubic term of the main cell (odd-part Gm linearity 0.05 to 0.21 % instead of
* 1.5 to 3.7 %).

* opposing cell tails, one PMOS unit (1 uA) each
xmtc1 sc1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc2 sc2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* opposing cell pair, drains crossed onto the fold nodes
* W/L 1.75 at 1 uA gives the lower overdrive that sets the cancelling cubic term,
* 14/8 um for 1 mV of Vth mismatch
xmc1 f2 inp sc1 sc1 sky130_fd_pr__pfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
* matches xmc1
xmc2 f1 inn sc2 sc2 sky130_fd_pr__pfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58

* opposing cell degeneration, two 1.42/3 um units in parallel each
* W/L ratio of about 1.85 to xmc1. The units in the 2 to 4 um bin sit 42 to 46 mV below
* xmc1 in Vth at every corner, against 50 to 65 mV in xm3, which keeps the cancellation
* from ss_cold to ff_hot (see doc/notes/core-linearity.md). Keep L inside the 2 to 4 um
* model bin. The cancellation moves by about 0.1 % of Gm linearity for 2 % of W.
* Keep the gate area small. The midpoint xc moves at every window edge, because its DC
* voltage is an even function of the input, and the charge that moves it made most of the
* bow of the edges with four times this area (doc/notes/degeneration-midpoint.md).
xmc3a xc inp sc1 xc sky130_fd_pr__pfet_01v8_lvt w=1.42 l=3 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmc3b xc inp sc1 xc sky130_fd_pr__pfet_01v8_lvt w=1.42 l=3 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
* matches xmc3
xmc4a xc inn sc2 xc sky130_fd_pr__pfet_01v8_lvt w=1.42 l=3 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xmc4b xc inn sc2 xc sky130_fd_pr__pfet_01v8_lvt w=1.42 l=3 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* fold sinks, six NMOS units (6 uA) each: 3 uA and 1 uA from the two cells, 2 uA output branch
* They reach g1 and g2, and the output sources reach t1 and t2, through the dem crossing.
xmn1a sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1b sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1c sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1d sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1e sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1f sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2a sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2b sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2e sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2f sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink cascodes, on the same gate as the output cascodes
* The sinks alone gave only about 600 Mohm with one cascode, because their gds hardly
* falls with L here. The regular-Vt device sits about 0.12 V below the low-Vt output
* cascode on the shared gate, so the sinks keep about 0.23 V.
* wide and short, in weak inversion so that it needs little Vds
xmnl1 f1 vbnc g1 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matches xmnl1
xmnl2 f2 vbnc g2 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* output NMOS cascodes
* wide low-Vt device keeps 0.25 V of Vds at 0.6 V out, gm*ro gain for Rout
xmnc1 outn vbnc f1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matches xmnc1
xmnc2 outp vbnc f2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS cascodes
* low-Vt for swing up to 1.1 V at ss_cold, long L for gm*ro gain
xmpc1 outn vbpc t1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matches xmpc1
xmpc2 outp vbpc t2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output sources, one fixed and one common-mode controlled unit (1 uA each) a side
* The fixed units are 24/12 um for matching. The controlled units stay 12/6 um because
* their gates set the second pole of the common-mode loop.
xmp1a source1 vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp1b source1 cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2a source2 vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp2b source2 cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wake-up boosts
* The sink gates (about 10 pF), vbt and vbpc would otherwise be charged by a single
* 1 uA unit after power-down. Each boost compares a copy of the node's diode with a
* reference of about 0.1 uA and drives the node through a follower until the copy wins,
* a few tens of mV from the operating point. The follower is then reverse biased.

* 1/8 of a PMOS unit, 0.12 uA
xsu_nu kn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L of the sink unit, 1 uA at the operating point
xsu_ns kn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* follower from vdd, tens of uA into the sink gates
xsu_nb vdd kn vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1/10 of an NMOS unit, 0.1 uA
xsu_td kt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* quarter of the W/L of xmpbt, 0.25 uA at the operating point
xsu_ts kt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-Vt follower, still strong near 0.85 V at ss_cold
xsu_tb sd kt vbt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1/10 of an NMOS unit, 0.1 uA
xsu_pd kp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmpbc, 1 uA at the operating point
xsu_ps kp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low-Vt follower, as xsu_tb
xsu_pb sd kp vbpc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Both followers return to vss through a regular-Vt switch that is open in power-down,
* because the low-Vt devices alone leaked 0.14 uA there at ff_hot.
* Ron far below that of the followers
xsu_sw sd pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* pulls the PMOS mirror gates to vdd
xpdb ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls the fixed output source gate to vdd
xpdt vbt pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls the PMOS cascode gate to vdd
xpdpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls the fold sink gates to vss
xpdn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls the NMOS cascode gate to vss
xpdnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long L keeps the off leakage far below the Rout budget
xpdop outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matches xpdop
xpdon outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boost comparators, followers off
xpdkn kn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdkt kt pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdkp kp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dem crossing
xdem vdd vss dem sink1 sink2 g1 g2 source1 source2 t1 t2 dem

.ends ota
