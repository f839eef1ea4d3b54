kud-fgtrim VHI and the supply pin currents on VPP ramps through VDDA in mission mode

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

* VPP RAMPS
* From 0 V fast to 0.3 V under VDDA, then at the rate under test up to
* VDDA + 1 V and back, with 5 us holds between. The rate is in V/s.
.param rate=4e6 below={vdd - 0.3} above={vdd + 1} span={1.3/rate}
.param t_up=10u t_top={10u + span + 5u} t_down={t_top + span + 5u}
VVPP vpp 0 pwl(0 0 5u 0 6u {below} {t_up} {below} {t_up + span} {above} {t_top} {above}
+ {t_top + span} {below} {t_down} {below})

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
save v(vpp) v(vdda) v(xtop.vhi) i(vvpp) i(vdda)
foreach rate 1e3 1e4 1e5 1e6 4e6
  alterparam rate = $rate
  reset
  * a time step of about 5 mV of VPP, within 5 ns and 20 ns; with steps of
  * up to 1 us the 1 mV/us ramp stepped across the selector's change of side
  * and gave a false VHI of 5.8 V and 1.3 mA at the pins, and with up to
  * 100 ns the 10 mV/us ramp at ff_hot gave VHI 3.3 V above the supplies
  let span = 1.3 / $rate
  let tmax = 5e-3 / $rate
  if tmax < 5e-9
    let tmax = 5e-9
  end
  if tmax > 2e-8
    let tmax = 2e-8
  end
  let t_up = 10e-6
  let t_top = t_up + span + 5e-6
  let t_down = t_top + span + 5e-6
  let t_stop = t_down + 2e-6
  tran 1n $&t_stop 0 $&tmax

  * VHI BELOW max(VPP, VDDA)
  let top = 0.5*(v(vpp) + v(vdda) + abs(v(vpp) - v(vdda)))
  let vhi_low = top - v(xtop.vhi)
  meas tran vhi_low_rise max vhi_low from=$&t_up to=$&t_top
  meas tran vhi_low_fall max vhi_low from=$&t_top to=$&t_down
  * VHI above max(VPP, VDDA) would show a step the solver took wrongly
  let vhi_high = v(xtop.vhi) - top
  meas tran vhi_high_max max vhi_high from=$&t_up to=$&t_down

  * PIN CURRENTS, positive into the part
  * The VDDA pin is taken against its own rest with VPP below VDDA, since it
  * also carries IBIAS, IOUT's mirror bias and the monitors.
  let ivpp = -i(vvpp)
  let ivdda = -i(vdda)
  let t_rest = t_up - 2e-6
  meas tran ivdda_rest avg ivdda from=7e-6 to=$&t_rest
  let ivdda_shift = ivdda - ivdda_rest
  let ivpp_size = abs(ivpp)
  let ivdda_size = abs(ivdda_shift)
  meas tran ivpp_max max ivpp_size from=$&t_up to=$&t_down
  meas tran ivdda_max max ivdda_size from=$&t_up to=$&t_down

  let vhi_low_mv = 1000 * max(vhi_low_rise, vhi_low_fall)
  let ivpp_ua = 1e6 * ivpp_max
  let ivdda_ua = 1e6 * ivdda_max
  let vhi_high_mv = 1000 * vhi_high_max
  echo "vhi_low_mv_$rate = $&vhi_low_mv"
  echo "vhi_high_mv_$rate = $&vhi_high_mv"
  echo "ivpp_ua_$rate = $&ivpp_ua"
  echo "ivdda_shift_ua_$rate = $&ivdda_ua"
end
.endc

.end
