level shifter at ss, -40 C, VDDL 1.62 V, VH 5.0 and 5.5 V: power-up state and both edges
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $ROOT/spice/level_shifter.spice
.option num_threads=1
.temp -40
.param vhigh=5.0

* VH FIRST, VDDL LATER
vh vh 0 pwl(0 0 10u {vhigh})
vl vl 0 pwl(0 0 20u 0 30u 1.62)
vin in_src 0 pwl(0 0 50u 0 50.01u 1.62 60u 1.62 60.01u 0)
rin in_src in 1k
x1 in out outb vl vh 0 level_shifter
x2 0 out2 outb2 vl vh 0 level_shifter
cl1 out 0 5f
cl2 outb 0 5f

.control
foreach level 5.0 5.5
  alterparam vhigh = $level
  reset
  tran 10n 80u
  meas tran out_at_powerup find v(out) at=45u
  meas tran rise_s trig v(in) val=0.81 rise=1 targ v(out) val=2.5 rise=1
  meas tran fall_s trig v(in) val=0.81 fall=1 targ v(out) val=2.5 fall=1
end
.endc
.end
