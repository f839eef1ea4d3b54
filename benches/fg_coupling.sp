Floating-gate coupling ratio and capacitance to VSS

.param vdd=3.3
.param qct=-1.15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/fg_cell.spice

* The FG moves by under a millivolt on the VSS step, so the Newton tolerances are
* tightened well below that.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

* TERMINALS
* Verify state: every terminal at VDDA, the read drain on its cascode 0.3 V below.
VDDA vdda 0 {vdd}
RVWP vdda vwp 1k
RNS vdda ns 1k
RSI vdda si 1k
RDI vdda di 1k
RSB vdda sb 1k
RDB vdda db 1k
RSR vdda sr 1k
VDR drsrc 0 {vdd-0.3}
RDR drsrc dr 1k

* STEPS
* charge 20 nA for 1 us at 2 us, CG up 50 mV at 5 us, VSS down 1 V at 8 us
ICHARGE 0 qin pwl(0 0 2u 0 2.01u 20n 3u 20n 3.01u 0)
VQ qin fg 0
VCG cgsrc 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd+0.05})
RCG cgsrc cg 1k
VSS vsssrc 0 pwl(0 0 8u 0 8.01u -1)
RVSS vsssrc vss 1k

XCELL fg cg vwp ns si di sb db sr dr vss fg_cell

.ic v(fg)={vdd+qct}

.control
set num_threads=1
save v(fg) v(cg) v(vss) i(vq)
tran 2n 10u

meas tran q_in integ i(vq) from=1.5u to=4.5u
meas tran fg0 find v(fg) at=1.9u
meas tran fg1 find v(fg) at=4.5u
meas tran cg1 find v(cg) at=4.9u
meas tran fg2 find v(fg) at=4.9u
meas tran cg2 find v(cg) at=7.5u
meas tran fg3 find v(fg) at=7.5u
meas tran vss3 find v(vss) at=7.9u
meas tran fg4 find v(fg) at=7.9u
meas tran vss4 find v(vss) at=10u
meas tran fg5 find v(fg) at=10u

let ct = q_in/(fg1 - fg0)
let k = (fg3 - fg2)/(cg2 - cg1)
let ct_ff = ct*1e15
let c_fg_cg_ff = k*ct*1e15
let c_fg_vss_ff = ct*(fg5 - fg4)/(vss4 - vss3)*1e15
print ct_ff k c_fg_cg_ff c_fg_vss_ff
.endc

.end
