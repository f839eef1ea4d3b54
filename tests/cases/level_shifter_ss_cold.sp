level shifter at ss, -40 C, VDDL 1.62 V, VH 5.0 and 5.5 V: state with VDDL absent during a slow VH ramp, and both edges
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $ROOT/spice/level_shifter.spice
.include $ROOT/spice/supply_monitor.spice
.option num_threads=1
.temp -40
.param vhigh=5.0

* SUPPLIES
* VH and VDDA ramp slowly with VDDL absent, and VDDL comes up only after
* out_at_powerup has been taken.
vh vh 0 pwl(0 0 100u {vhigh})
vdda vdda 0 pwl(0 0 100u 3.0)
vl vl 0 pwl(0 0 120u 0 130u 1.62)
vin in_src 0 pwl(0 0 150u 0 150.01u 1.62 160u 1.62 160.01u 0)
rin in_src in 1k

* SUPPLY MONITOR
* vh stands for VPP, and the shifters run from the selector's VHI as at the
* top level
xsup vh vdda vl 0 vhi lost supply_ok supply_monitor
csupply_ok supply_ok 0 5f
clost lost 0 30f

* SHIFTERS
x1 in out outb vl vhi 0 lost level_shifter
x2 0 out2 outb2 vl vhi 0 lost level_shifter
x3 0 out3 outb3 vl vdda 0 lost level_shifter
cl1 out 0 5f
cl2 outb 0 5f
cl3 out3 0 5f

* GATE-DRIVER LOAD
* the well switch's two drivers, as in fg_switches
xdp1 g1 out vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 g1 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp2 g2 outb vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 g2 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp3 g3 out2 vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn3 g3 out2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
foreach level 5.0 5.5
  alterparam vhigh = $level
  reset
  tran 10n 170u
  * highest OUT of any shifter from the start of the ramp until VDDL starts
  meas tran out1_max max v(out) from=0 to=120u
  meas tran out2_max max v(out2) from=0 to=120u
  meas tran out3_max max v(out3) from=0 to=120u
  let out_at_powerup = out1_max
  if out2_max > out_at_powerup
    let out_at_powerup = out2_max
  end
  if out3_max > out_at_powerup
    let out_at_powerup = out3_max
  end
  print out_at_powerup
  meas tran rise_s trig v(in) val=0.81 rise=1 targ v(out) val=2.5 rise=1
  meas tran fall_s trig v(in) val=0.81 fall=1 targ v(out) val=2.5 fall=1
end
.endc
.end
