CMFB loop gain: core common-mode loop broken at cmc with its real loads
.include ../cells/ota.spice
.include ../cells/cmfb.spice

vdd vdd 0 {vdd}
vpd pd 0 0
iota ib_ota 0 2u
icmfb ib_cmfb 0 1u
vcmo vcmo 0 0.85
vcmi otap 0 0.4
vcmin otan 0 0.4

* transconductor, CMFB and integrating capacitors as placed in core
xota vdd 0 pd otap otan intp intn cmc_ota ib_ota ota
xcmfb vdd 0 pd intp intn vcmo cmc ib_cmfb cmfb
xcp1 intp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcp2 intp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcp3 intp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcp4 intp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn1 intn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn2 intn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn3 intn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn4 intn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* wire estimates, as in core
cwp intp 0 30f
cwn intn 0 30f
cwc cmc 0 10f

* real loads on intp and intn: the comparator inputs (strobe low) and the mux, whose reset
* switch is open and whose zero path holds the OTA inputs as in the idle state
icomp ib_comp 0 1u
vstrobe strobe 0 0
xcomparator vdd 0 pd intp intn strobe comp ib_comp comparator
vsel_off sel_off 0 0
vsel_on sel_on 0 {vdd}
xmux vdd 0 otap otan refp refn otap sel_off sel_off sel_off sel_on sel_off otap otan intp intn mux
vrefp refp 0 0.5
vrefn refn 0 0.3
* wire estimates between the blocks, as in adc
cw_intp intp 0 15f
cw_intn intn 0 15f

* Loop break: lbreak closes the loop at DC, cinj drives the OTA side in AC.
lbreak cmc cmc_ota 1e9
cinj cmc_ota inj 1
vinj inj 0 dc 0 ac 1

* The OTA output sources would load cmc from the far side of the break, so two copies of
* their unit hang on the CMFB side with drains on a stiff node near the cascode sources.
vrep rep 0 {vdd - 0.35}
xrep1 rep cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrep2 rep cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* holds the differential output at DC, open in AC
ldiff intp intn 1e9

.control
set num_threads=1
ac dec 20 10 1g
let loop = -v(cmc)/v(cmc_ota)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + phase_at_ugf
meas ac dc_gain_db find loop_db at=10
print ugf_mhz phase_margin_deg dc_gain_db
.endc

.end
