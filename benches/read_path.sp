kud-fgtrim read path: cell, read mirror, target DAC and current comparator

.param vdd=3.3 vpp=5.25 vddl=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/fg_cell.spice
.include spice/read_mirror.spice
.include spice/target_dac.spice
.include spice/current_comparator.spice

* FLOATING-GATE SETTINGS
* Read FET Vsg for 101, 99, 100, 10.2 and 9.8 nA, from a .dc sweep of the FG
* through the same cascode and mirror. The corner is recognised by its supply
* (3.0 V ss_cold, 3.6 V ff_hot), because Vsg for a given current moves about
* 0.14 V with the corner and 1% of current is only 0.9 mV of Vsg.
.param ss_corner={vdd < 3.15} ff_corner={vdd > 3.45}
.param vsg_101n={ss_corner ? 1.221756 : ff_corner ? 0.951044 : 1.082520}
.param vsg_99n={ss_corner ? 1.220156 : ff_corner ? 0.949149 : 1.080762}
.param vsg_100n={ss_corner ? 1.220958 : ff_corner ? 0.950100 : 1.081643}
.param vsg_10n2={ss_corner ? 1.088899 : ff_corner ? 0.781998 : 0.931249}
.param vsg_9n8={ss_corner ? 1.087071 : ff_corner ? 0.779486 : 0.929080}

.subckt read_copy FG SR RST RSTB CLK CLKB OUT IOUT VDDA VREF HI LO VDDL VSS iref=100n

* CELL AND READ SWITCH
XCELL FG VDDA VDDA VDDA VDDA VDDA VDDA VDDA SR DR VSS fg_cell
XSRD RDC GRD DR VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
RGRD GRD LO 1k

* BIAS MIRRORS
IBREF VREF NBD 200n
XNBD NBD NBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBP PBD NBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBC IBC NBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 100 nA sink for the DAC cascode
XPBD PBD PBD VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBM IBM PBD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBK IBK PBD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IREFSRC IREF VSS {iref}

* CONTROLS
RTEST TEST HI 1k
RTESTB TESTB LO 1k
RPARK PARK LO 1k
RPARKB PARKB HI 1k
RB0 B0 LO 1k
RB0B B0B HI 1k
RB1 B1 LO 1k
RB1B B1B HI 1k
RB2 B2 LO 1k
RB2B B2B HI 1k
RB3 B3 LO 1k
RB3B B3B HI 1k
RB4 B4 HI 1k
RB4B B4B LO 1k

* READ PATH
XMIR RDC MIN SUM IOUT TEST TESTB IBM VDDA VSS read_mirror
XDAC IREF B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB SUM MIN IBC HI LO VDDA VSS target_dac
XCMP SUM RST RSTB CLK CLKB OUT IBK HI LO VDDA VDDL VSS current_comparator
CBRIDGE OUT VSS 5f
.ends read_copy

.subckt mission_copy FG SR IOUT VDDA VREF HI LO VSS
XCELL FG VDDA VDDA VDDA VDDA VDDA VDDA VDDA SR DR VSS fg_cell
XSRD RDC GRD DR VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
RGRD GRD LO 1k
IBREF VREF NBD 200n
XNBD NBD NBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBP PBD NBD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBD PBD PBD VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBM IBM PBD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
RTEST TEST LO 1k
RTESTB TESTB HI 1k
XMIR RDC MIN SUM IOUT TEST TESTB IBM VDDA VSS read_mirror
* the comparator input that SUM would see in test mode
XCSUM SUM VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends mission_copy

* SUPPLIES
VDDA vdda 0 {vdd}
VREF vref 0 {vdd}
VDDL vddl 0 {vddl}
VSTAT_HI hi 0 {vdd}
VSTAT_LO lo 0 0
VIDD vdda vdda_a 0

* READ CURRENT PROBES
VSR_A vdda_a sr_a 0
VSR_B vdda sr_b 0
VSR_C vdda sr_c 0
VSR_D vdda sr_d 0
VSR_M vdda sr_m 0

* SEQUENCER TIMING
* 100 nA: two reads of reset 4 us, integrate 16 us and strobe 1 us
* 10 nA: reset 4 us, integrate 46 us, strobe at 50 us into the read phase
VRST1 rst1_s 0 PULSE({vdd} 0 4u 10n 10n 17.1u 21u)
VRSTB1 rstb1_s 0 PULSE(0 {vdd} 4u 10n 10n 17.1u 21u)
VCLK1 clk1_s 0 PULSE(0 {vdd} 20u 10n 10n 1u 21u)
VCLKB1 clkb1_s 0 PULSE({vdd} 0 20u 10n 10n 1u 21u)
VRST2 rst2_s 0 PULSE({vdd} 0 4u 10n 10n 1 2)
VRSTB2 rstb2_s 0 PULSE(0 {vdd} 4u 10n 10n 1 2)
VCLK2 clk2_s 0 PULSE(0 {vdd} 50u 10n 10n 1u 2)
VCLKB2 clkb2_s 0 PULSE({vdd} 0 50u 10n 10n 1u 2)
RRST1 rst1_s rst1 1k
RRSTB1 rstb1_s rstb1 1k
RCLK1 clk1_s clk1 1k
RCLKB1 clkb1_s clkb1 1k
RRST2 rst2_s rst2 1k
RRSTB2 rstb2_s rstb2 1k
RCLK2 clk2_s clk2 1k
RCLKB2 clkb2_s clkb2 1k

* IOUT HELD BY THE USER
VIOUT iout_m 0 1.5
VIOUT_V iout_v 0 1.5

* COPIES
XA fg_a sr_a rst1 rstb1 clk1 clkb1 out_a iout_v vdda_a vref hi lo vddl 0 read_copy iref=100n
XB fg_b sr_b rst1 rstb1 clk1 clkb1 out_b iout_v vdda vref hi lo vddl 0 read_copy iref=100n
XC fg_c sr_c rst2 rstb2 clk2 clkb2 out_c iout_v vdda vref hi lo vddl 0 read_copy iref=10n
XD fg_d sr_d rst2 rstb2 clk2 clkb2 out_d iout_v vdda vref hi lo vddl 0 read_copy iref=10n
XM fg_m sr_m iout_m vdda vref hi lo 0 mission_copy

.ic v(fg_a)={vdd-vsg_101n} v(fg_b)={vdd-vsg_99n} v(fg_c)={vdd-vsg_10n2} v(fg_d)={vdd-vsg_9n8} v(fg_m)={vdd-vsg_100n}

* The decision latches have no preferred state, so the operating point is
* steered away from their metastable point.
.nodeset v(xa.xcmp.qh)=0 v(xa.xcmp.ql)={vdd} v(xb.xcmp.qh)=0 v(xb.xcmp.ql)={vdd}
.nodeset v(xc.xcmp.qh)=0 v(xc.xcmp.ql)={vdd} v(xd.xcmp.qh)=0 v(xd.xcmp.ql)={vdd}

.save v(vdda) v(vddl) v(fg_a) v(fg_b) v(fg_c) v(fg_d) v(fg_m) v(out_a) v(out_b) v(out_c) v(out_d)
.save v(xa.sum) v(xa.xcmp.ref) v(xc.sum) v(xc.xcmp.ref)
.save i(vidd) i(viout) i(vsr_a) i(vsr_b) i(vsr_c) i(vsr_d) i(vsr_m)

.control
set num_threads=1

* FG TRIM
* The .params above hold for 25 C. Two Newton steps on ln(I) correct them for
* the temperature and models of the run, from the operating point alone.
let step = 0
while step < 2
  tran 1n 2n
  let vd = v(vdda)[0]
  let ga = vd - v(fg_a)[0] + ln(101n/i(vsr_a)[0])/11.5
  let gb = vd - v(fg_b)[0] + ln(99n/i(vsr_b)[0])/11.5
  let gc = vd - v(fg_c)[0] + ln(10.2n/i(vsr_c)[0])/19
  let gd = vd - v(fg_d)[0] + ln(9.8n/i(vsr_d)[0])/19
  let gm = vd - v(fg_m)[0] + ln(100n/i(vsr_m)[0])/11.5
  alterparam vsg_101n = $&ga
  alterparam vsg_99n = $&gb
  alterparam vsg_10n2 = $&gc
  alterparam vsg_9n8 = $&gd
  alterparam vsg_100n = $&gm
  reset
  let step = step + 1
end

* READ CYCLES
tran 20n 51u
meas tran ira find i(vsr_a) at=19u
meas tran irb find i(vsr_b) at=19u
meas tran irc find i(vsr_c) at=49u
meas tran ird find i(vsr_d) at=49u
meas tran suma find v(xa.sum) at=19.9u
meas tran refa find v(xa.xcmp.ref) at=19.9u
meas tran sumc find v(xc.sum) at=49.9u
meas tran refc find v(xc.xcmp.ref) at=49.9u
meas tran oa1 find v(out_a) at=20.9u
meas tran ob1 find v(out_b) at=20.9u
meas tran oa2 find v(out_a) at=41.9u
meas tran ob2 find v(out_b) at=41.9u
meas tran oc find v(out_c) at=50.9u
meas tran od find v(out_d) at=50.9u
meas tran iout_avg avg i(viout) from=10u to=40u
meas tran idd_avg avg i(vidd) from=21.1u to=42.1u
let half = 0.5*v(vddl)[0]
let errors = (oa1 lt half) + (ob1 gt half) + (oa2 lt half) + (ob2 gt half) + (oc lt half) + (od gt half)
let iout_na = -iout_avg/1n
let idd_ua = idd_avg/1u
let read_101n_na = ira/1n
let read_99n_na = irb/1n
let read_10n2_na = irc/1n
let read_9n8_na = ird/1n
let swing_101n_mv = (suma - refa)*1000
let swing_10n2_mv = (sumc - refc)*1000
print errors iout_na idd_ua
print read_101n_na read_99n_na read_10n2_na read_9n8_na swing_101n_mv swing_10n2_mv
.endc
.end
