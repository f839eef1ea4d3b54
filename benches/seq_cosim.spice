* The deck sets .param vddl and the string .param seq_vvp, the compiled
* fgtrim_seq image. ngspice lowercases the string, so give a name that is
* lowercase throughout (fgtrim_seq.vvp linked into the run folder works in any
* clone). A missing image is only reported as a warning and leaves every
* output at 0 V.
.subckt seq_cosim CLK RST_N TEST_EN START CODE0 CODE1 CODE2 CODE3 CODE4
+ TI0 TI1 TI2 TI3 TI4 TI5 TI6 TI7 TV0 TV1 TV2 TV3 TV4 TV5 TV6 TV7 CMP_OUT SUPPLY_OK
+ DONE FAIL STAGE0 STAGE1 CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 DAC0 DAC1 DAC2 DAC3 DAC4
+ P_RD P_CG P_WP P_BD P_ID CMP_RST CMP_CLK TEST

* INPUT BRIDGES
* CLK is a digital node: the tester clock drives the RTL alone, and an analog
* clock net would only add two breakpoints a microsecond to every transient.
aadc [RST_N TEST_EN START CODE4 CODE3 CODE2 CODE1 CODE0
+ TI7 TI6 TI5 TI4 TI3 TI2 TI1 TI0 TV7 TV6 TV5 TV4 TV3 TV2 TV1 TV0 CMP_OUT SUPPLY_OK]
+ [d_rst_n d_test_en d_start d_code4 d_code3 d_code2 d_code1 d_code0
+ d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0
+ d_tv7 d_tv6 d_tv5 d_tv4 d_tv3 d_tv2 d_tv1 d_tv0 d_cmp_out d_supply_ok] seq_adc
.model seq_adc adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n)

* SEQUENCER
* Icarus maps the vectors in port declaration order with each bus MSB first,
* so the buses are listed from bit 4 or bit 7 down.
aseq [CLK d_rst_n d_test_en d_start d_code4 d_code3 d_code2 d_code1 d_code0
+ d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0
+ d_tv7 d_tv6 d_tv5 d_tv4 d_tv3 d_tv2 d_tv1 d_tv0 d_cmp_out d_supply_ok]
+ [d_done d_fail d_stage1 d_stage0 d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0
+ d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_p_rd d_p_cg d_p_wp d_p_bd d_p_id d_cmp_rst d_cmp_clk d_test] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=[{seq_vvp}] delay=1n

* OUTPUT BRIDGES
adac [d_done d_fail d_stage1 d_stage0 d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0
+ d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_p_rd d_p_cg d_p_wp d_p_bd d_p_id d_cmp_rst d_cmp_clk d_test]
+ [DONE FAIL STAGE1 STAGE0 CNT7 CNT6 CNT5 CNT4 CNT3 CNT2 CNT1 CNT0 DAC4 DAC3 DAC2 DAC1 DAC0
+ P_RD P_CG P_WP P_BD P_ID CMP_RST CMP_CLK TEST] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=5n t_fall=5n)
.ends seq_cosim
