* Controller in Icarus through d_cosim, with its logic bridges

* 8 MHz clock, made on the logic side with rising edges at 62.5 ns + k x 125 ns. An
* analog pulse source sets four breakpoints a clock, and those cost a third of
* the iterations of a conversion (doc/notes/cpu-time.md); the clock reaches
* only the controller, so nothing analog is lost. A bench holds start high
* across one rising edge, at least 50 ns before and after it.
vclk_rate clk_rate 0 1
aclk clk_rate clk_d clock_8mhz
.model clock_8mhz d_osc cntl_array=[0 2] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=0

* logic inputs
abridge_in [rst_n enable start n3 n2 n1 n0 test chop_en dem_en comp]
+ [rst_n_d enable_d start_d n3_d n2_d n1_d n0_d test_d chop_en_d dem_en_d comp_d] logic_in
* one threshold, so that a slow analog edge never reads as unknown
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
ccomp_load comp 0 5f

acontroller [clk_d rst_n_d enable_d start_d n3_d n2_d n1_d n0_d test_d chop_en_d dem_en_d comp_d]
+ [pd_d sel_in_d sel_refd_d sel_refx_d sel_zero_d int_reset_d strobe_d chop_d dem_d ready_d busy_d done_d sdo_d
+  code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]

* flop outputs with 1 ns edges and the drive of a small flop
abridge_out [pd_d sel_in_d sel_refd_d sel_refx_d sel_zero_d int_reset_d strobe_d chop_d dem_d]
+ [pd_q sel_in_q sel_refd_q sel_refx_q sel_zero_q int_reset_q strobe_q chop_q dem_q] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=1n t_fall=1n
rpd pd_q pd 500
rsel_in sel_in_q sel_in 500
rsel_refd sel_refd_q sel_refd 500
rsel_refx sel_refx_q sel_refx 500
rsel_zero sel_zero_q sel_zero 500
rint_reset int_reset_q int_reset 500
rstrobe strobe_q strobe 500
rchop chop_q chop 500
rdem dem_q dem 500

* status and code, read by the bench only
abridge_status [ready_d busy_d done_d sdo_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [ready busy done sdo code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_status
.model logic_status dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
