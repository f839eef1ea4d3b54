kud-fgtrim supply monitor: VDDL and VDDA trip points, VDDL_LOST delay, SUPPLY_OK and mission current

.param vdd=3.3 vpp=5.25 vddl=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/level_shifter.spice
.include spice/supply_monitor.spice

* SUPPLIES
* Each run sets its own case. The sweeps move VDDL from 1.6 V to 1.1 V and
* VDDA from 2.8 V to 1.8 V in 1 ms each way, slowly enough that the
* comparators' delay moves the trip by only a few mV. In the loss runs VDDA or
* VDDL falls at 1 V/us from 20 us. At power-up VDDA rises in 10 us with VDDL
* absent (1) or held at 1.0 V (2). VPP is at the corner's level (case 0),
* absent (1), at 5.5 V (2) or tied to VDDA (3).
.param case_vpp=0 vdda_3v0=0 sweep_vddl=0 sweep_vdda=0 fast_vdda=0 fast_vddl=0 powerup=0
.param corner_vdda={vdd}
.param pin_vdda={vdda_3v0 ? 3.0 : corner_vdda}
.param corner_vpp={vpp}
.param pin_vpp={case_vpp == 1 ? 0 : case_vpp == 2 ? 5.5 : case_vpp == 3 ? pin_vdda : corner_vpp}
.param corner_vddl={vddl}
.param pin_vddl={sweep_vddl ? 1.98 : powerup == 1 ? 0 : powerup == 2 ? 1.0 : corner_vddl}
VVPP vpp 0 {pin_vpp}
VVDDA vdda vdda_step pwl(0 0 20u 0 40u {sweep_vdda*(2.8 - pin_vdda)} 1040u {sweep_vdda*(1.8 - pin_vdda)}
+ 1060u {sweep_vdda*(1.5 - pin_vdda)} 1100u {sweep_vdda*(1.5 - pin_vdda)} 1120u {sweep_vdda*(1.8 - pin_vdda)}
+ 2120u {sweep_vdda*(2.8 - pin_vdda)} 2140u 0)
VVDDASTEP vdda_step vdda_level pwl(0 {-(powerup > 0)*pin_vdda} 10u 0 20u 0 {20u + pin_vdda*1u} {-fast_vdda*pin_vdda})
VVDDALEVEL vdda_level 0 {pin_vdda}
VVDDL vddl vddl_step pwl(0 0 20u 0 40u {sweep_vddl*(1.6 - 1.98)} 1040u {sweep_vddl*(1.1 - 1.98)}
+ 1060u {-sweep_vddl*1.98} 1100u {-sweep_vddl*1.98} 1120u {sweep_vddl*(1.1 - 1.98)} 2120u {sweep_vddl*(1.6 - 1.98)} 2140u 0)
VVDDLSTEP vddl_step vddl_level pwl(0 0 20u 0 {20u + pin_vddl*1u} {-fast_vddl*pin_vddl})
VVDDLLEVEL vddl_level 0 {pin_vddl}

* DEVICE UNDER TEST
* Pin currents are read through 0 V sources, so the shifters' own supply
* current is not counted.
VIVDDA vdda vdda_pin 0
VIVDDL vddl vddl_pin 0
XDUT vpp vdda_pin vddl_pin 0 vhi lost supply_ok supply_monitor
CSUPPLYOK supply_ok 0 5f
CWIRE lost 0 30f

* LEVEL SHIFTERS ON VDDL_LOST
* five on VHI and ten on VDDA, as at the top level, inputs low
XLS1 0 out1 outb1 vddl vhi 0 lost level_shifter
XLS2 0 out2 outb2 vddl vhi 0 lost level_shifter
XLS3 0 out3 outb3 vddl vhi 0 lost level_shifter
XLS4 0 out4 outb4 vddl vhi 0 lost level_shifter
XLS5 0 out5 outb5 vddl vhi 0 lost level_shifter
XLS6 0 out6 outb6 vddl vdda 0 lost level_shifter
XLS7 0 out7 outb7 vddl vdda 0 lost level_shifter
XLS8 0 out8 outb8 vddl vdda 0 lost level_shifter
XLS9 0 out9 outb9 vddl vdda 0 lost level_shifter
XLS10 0 out10 outb10 vddl vdda 0 lost level_shifter
XLS11 0 out11 outb11 vddl vdda 0 lost level_shifter
XLS12 0 out12 outb12 vddl vdda 0 lost level_shifter
XLS13 0 out13 outb13 vddl vdda 0 lost level_shifter
XLS14 0 out14 outb14 vddl vdda 0 lost level_shifter
XLS15 0 out15 outb15 vddl vdda 0 lost level_shifter

.option num_threads=1
* No floating gate here, so the default accuracy will do.
.option reltol=1e-4 chgtol=1e-14
.control
save v(vpp) v(vdda) v(vddl) v(vhi) v(lost) v(supply_ok) i(vivdda) i(vivddl) i(vvpp)

* VDDL SWEEPS
* at the corner's VPP, at VHI 3.0 V (VPP absent, VDDA 3.0 V) and at VPP 5.5 V
alterparam sweep_vddl = 1
reset
tran 100n 2200u
let half = v(vhi)/2
meas tran vddl_trip_fall_v find v(vddl) when v(lost)=half rise=1
meas tran vddl_trip_rise_v find v(vddl) when v(lost)=half fall=1
meas tran lost_good_max_v max v(lost) from=0 to=40u
meas tran lost_absent avg v(lost) from=1070u to=1100u
meas tran vhi_absent avg v(vhi) from=1070u to=1100u
let lost_absent_drop_v = vhi_absent - lost_absent
print vddl_trip_fall_v vddl_trip_rise_v lost_good_max_v lost_absent_drop_v
set vddl_trip = "$&vddl_trip_fall_v"

alterparam case_vpp = 1
alterparam vdda_3v0 = 1
reset
tran 100n 2200u
let half = v(vhi)/2
meas tran vddl_trip_fall_3v0_v find v(vddl) when v(lost)=half rise=1
meas tran vddl_trip_rise_3v0_v find v(vddl) when v(lost)=half fall=1
meas tran lost_good_max_3v0_v max v(lost) from=0 to=40u
print vddl_trip_fall_3v0_v vddl_trip_rise_3v0_v lost_good_max_3v0_v

alterparam case_vpp = 2
alterparam vdda_3v0 = 0
reset
tran 100n 2200u
let half = v(vhi)/2
meas tran vddl_trip_fall_5v5_v find v(vddl) when v(lost)=half rise=1
meas tran vddl_trip_rise_5v5_v find v(vddl) when v(lost)=half fall=1
print vddl_trip_fall_5v5_v vddl_trip_rise_5v5_v

* VDDA SWEEPS
* with VPP held at the corner's level, then with VPP absent (VHI follows VDDA)
alterparam sweep_vddl = 0
alterparam sweep_vdda = 1
alterparam case_vpp = 0
reset
tran 100n 2200u
let half = v(vhi)/2
meas tran vdda_trip_v find v(vdda) when v(lost)=half rise=1
meas tran vdda_trip_rise_v find v(vdda) when v(lost)=half fall=1
meas tran supply_ok_high_v avg v(supply_ok) from=10u to=20u
meas tran supply_ok_low_v avg v(supply_ok) from=1070u to=1100u
print vdda_trip_v vdda_trip_rise_v supply_ok_high_v supply_ok_low_v

alterparam case_vpp = 1
reset
tran 100n 2200u
let half = v(vhi)/2
let half_vddl = v(vddl)/2
meas tran vdda_trip_vpp0_v find v(vdda) when v(lost)=half rise=1
meas tran vdda_trip_rise_vpp0_v find v(vdda) when v(lost)=half fall=1
meas tran supply_ok_trip_vpp0_v find v(vdda) when v(supply_ok)=half_vddl fall=1
print vdda_trip_vpp0_v vdda_trip_rise_vpp0_v supply_ok_trip_vpp0_v

* VDDA LOSS
* VDDA falls at 1 V/us with VPP and VDDL held
alterparam sweep_vdda = 0
alterparam fast_vdda = 1
alterparam case_vpp = 0
reset
tran 2n 30u 0 2n
meas tran vhi_held avg v(vhi) from=10u to=20u
let lost_half = vhi_held/2
meas tran vdda_lost_delay trig v(vdda) val=2.5 fall=1 targ v(lost) val=$&lost_half rise=1
let vdda_lost_delay_ns = 1e9*vdda_lost_delay
print vdda_lost_delay_ns

* VDDL LOSS
* VDDL falls at 1 V/us, timed from its own trip point
alterparam fast_vdda = 0
alterparam fast_vddl = 1
reset
tran 2n 30u 0 2n
meas tran vhi_held avg v(vhi) from=10u to=20u
let lost_half = vhi_held/2
meas tran vddl_lost_delay trig v(vddl) val=$vddl_trip fall=1 targ v(lost) val=$&lost_half rise=1
let vddl_lost_delay_ns = 1e9*vddl_lost_delay
print vddl_lost_delay_ns

* POWER-UP
* VPP absent while VDDA rises. With VDDL absent VDDL_LOST must follow VHI.
* With VDDL at 1.0 V the monitor reads it as good until VREF has passed
* 1.0 V, and that blind time is printed.
alterparam fast_vddl = 0
alterparam powerup = 1
alterparam case_vpp = 1
reset
tran 20n 100u
let lost_drop = v(vhi) - v(lost)
meas tran powerup_lost_drop_v max lost_drop from=8u to=100u
print powerup_lost_drop_v

alterparam powerup = 2
reset
tran 100n 3m 0 1u
let blind = v(lost) lt v(vhi)/2
meas tran powerup_blind integ blind from=12u to=3m
let powerup_blind_us = 1e6*powerup_blind
print powerup_blind_us

* MISSION CURRENT
* into the block's pins with VPP absent, then with VPP tied to VDDA
alterparam powerup = 0
alterparam case_vpp = 1
reset
tran 1u 400u
let ivdda = i(vivdda)
let ivddl = i(vivddl)
meas tran mission_vdda avg ivdda from=300u to=400u
meas tran mission_vddl avg ivddl from=300u to=400u
let mission_vdda_na = 1e9*mission_vdda
let mission_vddl_na = 1e9*mission_vddl
print mission_vdda_na mission_vddl_na

alterparam case_vpp = 3
reset
tran 1u 400u
let itied = i(vivdda) - i(vvpp)
meas tran mission_tied avg itied from=300u to=400u
let mission_tied_na = 1e9*mission_tied
print mission_tied_na
.endc

.end
