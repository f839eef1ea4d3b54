kud-fgtrim VHI and IOUT against VPP in mission mode, VPP from 0 to 5.5 V and back

.param vdd=3.3 vpp=5.25 vddl=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/fg_cell.spice
.include spice/fg_switches.spice
.include spice/prog_bias.spice
.include spice/ota.spice
.include spice/bias_gen.spice
.include spice/target_dac.spice
.include spice/read_mirror.spice
.include spice/current_comparator.spice
.include spice/level_shifter.spice
.include spice/supply_monitor.spice
.include models/fg_injection.spice
.include spice/fgtrim.spice

* FLOATING GATE
* Read FET Vsg for about 100 nA through the read mirror, as in the read-path
* deck. The corner is recognised by its supply (3.0 V ss_cold, 3.6 V ff_hot).
.param ss_corner={vdd < 3.15} ff_corner={vdd > 3.45}
.param vsg_100n={ss_corner ? 1.220958 : ff_corner ? 0.950100 : 1.081643}

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
BIIREF iref 0 i=100n*tanh(v(iref)/0.1)
BIIBIAS ibias 0 i=1u*tanh(v(ibias)/0.1)
VIOUT iout_load 0 1.5
RIOUT iout iout_load 10k
CCMPOUT cmp_out 0 5f
CSUPPLYOK supply_ok 0 5f

* VPP SWEEP
* About 10 mV/us away from VDDA and 0.5 mV/us within 100 mV of it, so the
* selector follows as it would a DC sweep. Plateaus at 0 V (to 40 us), at VDDA
* exactly (540 to 600 us), at 5.5 V (1040 to 1080 us) and at 0 V again (from
* 1820 us) give IOUT.
.param lo={vdd - 0.1} hi={vdd + 0.1}
VVPP vpp 0 pwl(0 0 40u 0 340u {lo} 540u {vdd} 600u {vdd} 800u {hi} 1040u 5.5 1080u 5.5
+ 1320u {hi} 1520u {lo} 1820u 0 1860u 0)

* CONTROLS IN THE MISSION STATE
RP_RD p_rd 0 1k
RP_CG p_cg 0 1k
RP_WP p_wp 0 1k
RP_BD p_bd 0 1k
RP_ID p_id 0 1k
RCMP_RST cmp_rst 0 1k
RCMP_CLK cmp_clk 0 1k
RTEST test 0 1k
RTEST_EN test_en 0 1k
RC0 c0 0 10k
RC1 c1 0 10k
RC2 c2 0 10k
RC3 c3 0 10k
RC4 c4 vddl 10k

XTOP vpp vdda vddl 0 iref ibias iout c0 c1 c2 c3 c4 p_rd p_cg p_wp p_bd p_id cmp_rst cmp_clk test cmp_out test_en supply_ok fgtrim
.nodeset v(xtop.vwp)={vdd} v(xtop.ns)={vdd} v(xtop.vref)={vdd-0.2} v(xtop.vhi)={vdd} v(xtop.cgo)={vdd-0.2}
* The comparator's output latch holds whatever state the operating point
* gives it, and at ff_hot that can be its middle with 60 uA through it, so it
* starts from the state the sequencer would leave.
.ic v(xtop.fg)={vdd - vsg_100n} v(xtop.xcmp.qh)=0 v(xtop.xcmp.ql)={vdd} v(xtop.vddl_lost)=0

* Gear integration avoids the trapezoidal ringing of pin currents at each
* selector step.
.option num_threads=1 method=gear
.control
save v(vpp) v(vdda) v(xtop.vhi) v(xtop.vwp) i(vvpp) i(vdda) i(viout)
* Steps of at most 20 ns: with up to 1 us one ss_cold run stepped across the
* selector's change of side and left VHI 2.2 V off and IOUT at 55 pA.
tran 20n 1860u 0 20n

* VHI against max(VPP, VDDA)
let top = 0.5*(v(vpp) + v(vdda) + abs(v(vpp) - v(vdda)))
let vhi_error = abs(v(xtop.vhi) - top)
meas tran vhi_error_max max vhi_error
let vhi_error_mv = 1000*vhi_error_max
meas tran vhi_tied avg v(xtop.vhi) from=580u to=600u
meas tran vdda_tied avg v(vdda) from=580u to=600u
let vhi_tied_mv = 1000*(vhi_tied - vdda_tied)

* PIN CURRENTS, positive into the part
let ivpp = -i(vvpp)
let ivdda = -i(vdda)
meas tran ivpp_in max ivpp
meas tran ivpp_out min ivpp
meas tran ivdda_in max ivdda
meas tran ivdda_out min ivdda
meas tran ivdda_zero avg ivdda from=30u to=40u
meas tran ivdda_tied avg ivdda from=580u to=600u
* out of the part is printed as a positive figure, zero if the pin never sources
let ivpp_in_ua = 1e6*ivpp_in
let ivpp_out_ua = 0.5e6*(abs(ivpp_out) - ivpp_out)
let ivdda_in_ua = 1e6*ivdda_in
let ivdda_out_ua = 0.5e6*(abs(ivdda_out) - ivdda_out)
let ivdda_zero_ua = 1e6*ivdda_zero
let ivdda_tied_ua = 1e6*ivdda_tied

* IOUT
let iout = -i(viout)
meas tran iout_zero avg iout from=30u to=40u
meas tran iout_tied avg iout from=580u to=600u
meas tran iout_high avg iout from=1060u to=1080u
meas tran iout_end avg iout from=1840u to=1860u
let iout_zero_na = 1e9*iout_zero
let iout_tied_na = 1e9*iout_tied
let iout_high_na = 1e9*iout_high
let vpp_tied_pct = 100*(iout_tied/iout_zero - 1)
let vpp_high_pct = 100*(iout_high/iout_zero - 1)
let vpp_return_pct = 100*(iout_end/iout_zero - 1)

print vhi_error_mv vhi_tied_mv
print ivpp_in_ua ivpp_out_ua ivdda_in_ua ivdda_out_ua ivdda_zero_ua ivdda_tied_ua
print iout_zero_na iout_tied_na iout_high_na vpp_tied_pct vpp_high_pct vpp_return_pct
.endc

.end
