kud-fgtrim VHI and the supply pin currents on fast VPP edges in mission mode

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
IIREF iref 0 100n
IIBIAS ibias 0 1u
VIOUT iout_load 0 1.5
RIOUT iout iout_load 10k
CCMPOUT cmp_out 0 5f

* VPP EDGES
* A tester's VPP edge, 4 V/us, up from 0 V to 5.5 V and back down.
VVPP vpp 0 pwl(0 0 5u 0 6.375u 5.5 30u 5.5 31.375u 0 40u 0)

* CONTROLS IN THE MISSION STATE
RP_RD p_rd 0 1k
RP_CG p_cg 0 1k
RP_WP p_wp 0 1k
RP_BD p_bd 0 1k
RP_ID p_id 0 1k
RCMP_RST cmp_rst 0 1k
RCMP_CLK cmp_clk 0 1k
RTEST test 0 1k
RC0 c0 0 10k
RC1 c1 0 10k
RC2 c2 0 10k
RC3 c3 0 10k
RC4 c4 vddl 10k

XTOP vpp vdda vddl 0 iref ibias iout c0 c1 c2 c3 c4 p_rd p_cg p_wp p_bd p_id cmp_rst cmp_clk test cmp_out fgtrim
.nodeset v(xtop.vwp)={vdd} v(xtop.ns)={vdd} v(xtop.vref)={vdd-0.2} v(xtop.vhi)={vdd} v(xtop.cgo)={vdd-0.2}
* The comparator's output latch holds whatever state the operating point
* gives it, and at ff_hot that can be its middle with 60 uA through it, so it
* starts from the state the sequencer would leave.
.ic v(xtop.fg)={vdd - vsg_100n} v(xtop.xcmp.qh)=0 v(xtop.xcmp.ql)={vdd}

* Gear integration avoids the trapezoidal ringing of pin currents at each
* selector step.
.option num_threads=1 method=gear
.control
save v(vpp) v(vdda) v(xtop.vhi) i(vvpp) i(vdda)
tran 1n 40u 0 5n

* VHI BELOW max(VPP, VDDA)
let top = 0.5*(v(vpp) + v(vdda) + abs(v(vpp) - v(vdda)))
let vhi_low = top - v(xtop.vhi)
meas tran vhi_low_rise max vhi_low from=5u to=20u
meas tran vhi_low_fall max vhi_low from=30u to=40u
let vhi_low_rise_mv = 1000*vhi_low_rise
let vhi_low_fall_mv = 1000*vhi_low_fall

* PIN CURRENTS, positive into the part
let ivpp = -i(vvpp)
let ivdda = -i(vdda)
meas tran ivpp_in_rise max ivpp from=5u to=20u
meas tran ivdda_out_rise min ivdda from=5u to=20u
meas tran ivpp_out_fall min ivpp from=30u to=40u
meas tran ivdda_in_fall max ivdda from=30u to=40u
meas tran ivdda_rest avg ivdda from=25u to=29u
let ivpp_in_rise_ua = 1e6*ivpp_in_rise
let ivdda_out_rise_ua = -1e6*ivdda_out_rise
let ivpp_out_fall_ua = -1e6*ivpp_out_fall
let ivdda_in_fall_ua = 1e6*ivdda_in_fall
let ivdda_rest_ua = 1e6*ivdda_rest

print vhi_low_rise_mv vhi_low_fall_mv
print ivpp_in_rise_ua ivdda_out_rise_ua ivpp_out_fall_ua ivdda_in_fall_ua ivdda_rest_ua
.endc

.end
