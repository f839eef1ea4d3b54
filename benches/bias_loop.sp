Program-bias loop gain with the loop broken at the OTA output

.param vdd=3.3 vpp=5.25 vddl=1.8
.param k=0.9 qct=-1.15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/fg_cell.spice
.include spice/prog_bias.spice
.include spice/ota.spice

* SUPPLIES
* The well VWP is on VPP and the bias drain on VDDA, as while programming.
VPP vpp 0 {vpp}
VDDA vdda 0 {vdd}
VBIASDRAIN db vdda 0

* BIAS CURRENTS
IBIAS pbias 0 1u
XMPDIODE pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOUT ib pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IREF2 vdda ncascode 1u
XMNCASDIODE ncascode ncascode nbias 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDIODE nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCASCODE vref ncascode nsink 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOUT nsink nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SERVO STATE
VTRACK trackin 0 0
RTRACK trackin track 1k
VTRACKB trackbin 0 {vpp}
RTRACKB trackbin trackb 1k

* LOOP
XCELL fg cg vpp ns vpp vpp ns db vpp vpp 0 fg_cell
XBIAS vpp ns vref 0 prog_bias
XOTA vref ns out track trackb ib vpp vpp 0 ota
XSWCG cg 0 cgsw vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; CG switch, held on

* FLOATING GATE RETURN
* Open at every AC frequency but holds the charge Q/CT at DC, so the loop closes in the operating point.
BFGREF fgref 0 V = {k}*v(cg) + (1-{k})*v(vpp) + {qct}
LFG fg fgref 1T

* LOOP BREAK
LBREAK out cgsw 1T
CBREAK cgsw inject 1T
VINJECT inject 0 dc 0 ac 1

.control
set num_threads=1
op
let cg_op_v = v(cg)
let ns_op_v = v(ns)
let ib_ua = i(vbiasdrain)*1e6
print cg_op_v ns_op_v ib_ua

ac dec 40 0.1 1G
let loop = -v(out)/v(cgsw)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
print dc_gain_db
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
print pm_deg
.endc

.end
