fgtrim_seq co-simulation smoke test
.param vddl=1.8
.param seq_vvp="fgtrim_seq.vvp"
.include $ROOT/benches/seq_cosim.spice

* SUPPLY AND TIES
vddl vddl 0 {vddl}
rten test_en vddl 10k
rc0 code0 0 10k
rc1 code1 vddl 10k
rc2 code2 vddl 10k
rc3 code3 0 10k
rc4 code4 vddl 10k
rti0 ti0 vddl 10k
rti1 ti1 0 10k
rti2 ti2 0 10k
rti3 ti3 0 10k
rti4 ti4 0 10k
rti5 ti5 0 10k
rti6 ti6 0 10k
rti7 ti7 0 10k
rtv0 tv0 0 10k
rtv1 tv1 0 10k
rtv2 tv2 vddl 10k
rtv3 tv3 0 10k
rtv4 tv4 0 10k
rtv5 tv5 0 10k
rtv6 tv6 0 10k
rtv7 tv7 0 10k

* TESTER CLOCK, RESET AND START
vclkctl clk_control 0 0
aclk clk_control clk tester_clock
.model tester_clock d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
vrst rst_src 0 pwl(0 0 8u 0 8.01u {vddl})
rrst rst_src rst_n 1k
crst rst_n 0 50f
vstart start_src 0 pulse(0 {vddl} 14.2u 10n 10n 5u 1)
rstart start_src start 1k
cstart start 0 50f

* CELL STAND-IN
* With p_id at 1.8 V, cacc gains 18 mV for each cycle of injection, and the
* flip threshold is 0.1 V a DAC step plus 5 mV. Code 22 takes one coarse
* pulse of 64 cycles (1.152 V against 0.505 V), 6 medium pulses of 8 cycles
* (2.016 V against 1.905 V) and 11 fine pulses (2.214 V against 2.205 V).
gacc 0 acc p_id 0 1u
cacc acc 0 100p
racc acc 0 1t
bdac dac_level 0 v = 0.1*(v(dac0) + 2*v(dac1) + 4*v(dac2) + 8*v(dac3) + 16*v(dac4))/{vddl}
bcmp cmp_src 0 v = {vddl/2}*(1 + tanh((v(acc) - v(dac_level) - 0.005)/0.001))
rcmp cmp_src cmp_out 1k
ccmp cmp_out 0 50f
rsupply supply_ok vddl 10k

xseq clk rst_n test_en start code0 code1 code2 code3 code4
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 tv0 tv1 tv2 tv3 tv4 tv5 tv6 tv7 cmp_out supply_ok
+ done fail stage0 stage1 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 dac0 dac1 dac2 dac3 dac4
+ p_rd p_cg p_wp p_bd p_id cmp_rst cmp_clk test seq_cosim

.control
set num_threads=1
* d_cosim opens the image from the working folder when the run starts
shell ln -sf "$ROOT/build/fgtrim_seq.vvp" fgtrim_seq.vvp
save vddl done fail stage0 stage1 test p_id cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 dac0 dac1 dac2 dac3 dac4
tran 20n 1200u
meas tran v_done find v(done) at=1190u
meas tran v_fail find v(fail) at=1190u
meas tran v_test find v(test) at=1190u
meas tran b0 find v(cnt0) at=1190u
meas tran b1 find v(cnt1) at=1190u
meas tran b2 find v(cnt2) at=1190u
meas tran b3 find v(cnt3) at=1190u
meas tran b4 find v(cnt4) at=1190u
meas tran b5 find v(cnt5) at=1190u
meas tran b6 find v(cnt6) at=1190u
meas tran b7 find v(cnt7) at=1190u
meas tran d0 find v(dac0) at=1190u
meas tran d1 find v(dac1) at=1190u
meas tran d2 find v(dac2) at=1190u
meas tran d3 find v(dac3) at=1190u
meas tran d4 find v(dac4) at=1190u
meas tran s0 find v(stage0) at=1190u
meas tran s1 find v(stage1) at=1190u
meas tran v_vddl find v(vddl) at=1190u
let half = v_vddl/2
let done_value = v_done gt half
let fail_value = v_fail gt half
let test_value = v_test gt half
let pulses_value = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half)
let stage_value = (s0 gt half) + 2*(s1 gt half)
let code_value = (d0 gt half) + 2*(d1 gt half) + 4*(d2 gt half) + 8*(d3 gt half) + 16*(d4 gt half)
echo "done = $&done_value"
echo "fail = $&fail_value"
echo "test = $&test_value"
echo "pulses = $&pulses_value"
echo "code = $&code_value"
echo "stage = $&stage_value"
.endc
.end
