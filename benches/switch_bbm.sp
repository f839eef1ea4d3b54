Break-before-make of the phase-switch pairs

.param vdd=3.3 vpp=5.25
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/fg_switches.spice

* One copy of the switches for each pair. Every port sits on its own source, so
* the two switches of the pair under test are the only paths into two of them.
* VHI is held at VPP. STEP moves the pair's controls from the verify state (0)
* to the program state (1), through 1k as level-shifter outputs would.
.subckt bbm_copy STEP vwp={vdd} di={vdd} db={vdd} ns={vdd} dr={vdd} rdc={vdd} cg={vdd} cgo={vdd}
+ wp=0 id=0 bd=0 rd=0 cgs=0
VVPP VPP 0 {vpp}
VVHI VHI 0 {vpp}
VVDDA VDDA 0 {vdd}
VVWP VWP 0 {vwp}
VDI DI 0 {di}
VDB DB 0 {db}
VNS NS 0 {ns}
VDR DR 0 {dr}
VRDC RDC 0 {rdc}
VCG CG 0 {cg}
VCGO CGO 0 {cgo}
BWP WP_S 0 V={vpp*wp}*v(STEP)
BWPB WPB_S 0 V={vpp}*(1 - {wp}*v(STEP))
BIDB IDB_S 0 V={vpp}*(1 - {id}*v(STEP))
BBD BD_S 0 V={vpp}*(1 - {bd}*v(STEP))
BBDB BDB_S 0 V={vpp*bd}*v(STEP)
BRD RD_S 0 V={vpp*rd}*v(STEP)
BRDB RDB_S 0 V={vpp}*(1 - {rd}*v(STEP))
BCGS CGS_S 0 V={vpp*cgs}*v(STEP)
BCGSB CGSB_S 0 V={vpp}*(1 - {cgs}*v(STEP))
RWP WP_S WP 1k
RWPB WPB_S WPB 1k
RIDB IDB_S IDB 1k
RID ID 0 1k
RBD BD_S BD 1k
RBDB BDB_S BDB 1k
RRD RD_S RD 1k
RRDB RDB_S RDB 1k
RCGS CGS_S CGS 1k
RCGSB CGSB_S CGSB 1k
XSW VPP VDDA VHI 0 VWP DI DB NS DR RDC CG CGO RD RDB CGS CGSB WP WPB BD BDB ID IDB fg_switches
.ends bbm_copy

* STEP
* to the program state at 1 us and back at 3 us, 10 ns edges
VSTEP step 0 dc 0 pwl(0 0 1u 0 1.01u 1 3u 1 3.01u 0)

* PAIRS
* Each common node sits between the pair's two outer nodes, 0.5 V from each,
* and every other switch has its two terminals on equal voltages.
XWP step bbm_copy vwp={(vpp+vdd)/2} di={(vpp+vdd)/2} dr={(vpp+vdd)/2} rdc={(vpp+vdd)/2} wp=1
XID step bbm_copy di={vdd-0.5} id=1
XBD step bbm_copy db={vdd+0.5} ns={vdd+1} bd=1
XRD step bbm_copy dr={vdd-0.5} rdc={vdd-1} rd=1
XCG step bbm_copy cg={vdd+0.5} cgo={vdd+1} cgs=1

.control
set num_threads=1

* SWITCHING LEVELS
* A switch counts as on above 1% of its own on current. The gate voltage at that
* current comes from a DC sweep of the controls, so the capacitive currents of
* the transient do not count as conduction. Switch a closes in the program
* state, switch b in the verify state.
dc vstep 0 1 0.001
let last = length(v(step)) - 1
let wp_a = abs(i(v.xwp.vvpp))
let wp_b = abs(i(v.xwp.vvdda))
let id_a = abs(i(v.xid.vdi) + i(v.xid.vvwp))
let id_b = abs(i(v.xid.vvwp))
let bd_a = abs(i(v.xbd.vns))
let bd_b = abs(i(v.xbd.vvdda))
let rd_a = abs(i(v.xrd.vvwp))
let rd_b = abs(i(v.xrd.vrdc))
let cg_a = abs(i(v.xcg.vcgo))
let cg_b = abs(i(v.xcg.vvdda))

let edge_a = 0.01*wp_a[last]
let edge_b = 0.01*wp_b[0]
meas dc step_a when wp_a=edge_a
meas dc step_b when wp_b=edge_b
meas dc wp_level_a find v(xwp.xsw.gwp1) at=$&step_a
meas dc wp_level_b find v(xwp.xsw.gwp2) at=$&step_b

let edge_a = 0.01*id_a[last]
let edge_b = 0.01*id_b[0]
meas dc step_a when id_a=edge_a
meas dc step_b when id_b=edge_b
meas dc id_level_a find v(xid.xsw.gid1) at=$&step_a
meas dc id_level_b find v(xid.xsw.gid2) at=$&step_b

let edge_a = 0.01*bd_a[last]
let edge_b = 0.01*bd_b[0]
meas dc step_a when bd_a=edge_a
meas dc step_b when bd_b=edge_b
meas dc bd_level_a find v(xbd.xsw.gbd2) at=$&step_a
meas dc bd_level_b find v(xbd.xsw.gbd1) at=$&step_b

let edge_a = 0.01*rd_a[last]
let edge_b = 0.01*rd_b[0]
meas dc step_a when rd_a=edge_a
meas dc step_b when rd_b=edge_b
meas dc rd_level_a find v(xrd.xsw.grd1) at=$&step_a
meas dc rd_level_b find v(xrd.xsw.grd2) at=$&step_b

let edge_a = 0.01*cg_a[last]
let edge_b = 0.01*cg_b[0]
meas dc step_a when cg_a=edge_a
meas dc step_b when cg_b=edge_b
meas dc cg_level_a find v(xcg.xsw.gcg1) at=$&step_a
meas dc cg_level_b find v(xcg.xsw.gcg2) at=$&step_b

* TRANSITIONS
* gaps in ns, to the program state at 1 us and back to verify at 3 us
tran 0.05n 4u 0 0.5n
let worst = 1000

let level = dc1.wp_level_a
meas tran make_program when v(xwp.xsw.gwp1)=$&level td=1u
meas tran break_verify when v(xwp.xsw.gwp1)=$&level td=3u
let level = dc1.wp_level_b
meas tran break_program when v(xwp.xsw.gwp2)=$&level td=1u
meas tran make_verify when v(xwp.xsw.gwp2)=$&level td=3u
let wp_gap_program = (make_program - break_program)/1n
let wp_gap_verify = (make_verify - break_verify)/1n
let worst = min(worst, min(wp_gap_program, wp_gap_verify))

let level = dc1.id_level_a
meas tran make_program when v(xid.xsw.gid1)=$&level td=1u
meas tran break_verify when v(xid.xsw.gid1)=$&level td=3u
let level = dc1.id_level_b
meas tran break_program when v(xid.xsw.gid2)=$&level td=1u
meas tran make_verify when v(xid.xsw.gid2)=$&level td=3u
let id_gap_program = (make_program - break_program)/1n
let id_gap_verify = (make_verify - break_verify)/1n
let worst = min(worst, min(id_gap_program, id_gap_verify))

let level = dc1.bd_level_a
meas tran make_program when v(xbd.xsw.gbd2)=$&level td=1u
meas tran break_verify when v(xbd.xsw.gbd2)=$&level td=3u
let level = dc1.bd_level_b
meas tran break_program when v(xbd.xsw.gbd1)=$&level td=1u
meas tran make_verify when v(xbd.xsw.gbd1)=$&level td=3u
let bd_gap_program = (make_program - break_program)/1n
let bd_gap_verify = (make_verify - break_verify)/1n
let worst = min(worst, min(bd_gap_program, bd_gap_verify))

let level = dc1.rd_level_a
meas tran make_program when v(xrd.xsw.grd1)=$&level td=1u
meas tran break_verify when v(xrd.xsw.grd1)=$&level td=3u
let level = dc1.rd_level_b
meas tran break_program when v(xrd.xsw.grd2)=$&level td=1u
meas tran make_verify when v(xrd.xsw.grd2)=$&level td=3u
let rd_gap_program = (make_program - break_program)/1n
let rd_gap_verify = (make_verify - break_verify)/1n
let worst = min(worst, min(rd_gap_program, rd_gap_verify))

let level = dc1.cg_level_a
meas tran make_program when v(xcg.xsw.gcg1)=$&level td=1u
meas tran break_verify when v(xcg.xsw.gcg1)=$&level td=3u
let level = dc1.cg_level_b
meas tran break_program when v(xcg.xsw.gcg2)=$&level td=1u
meas tran make_verify when v(xcg.xsw.gcg2)=$&level td=3u
let cg_gap_program = (make_program - break_program)/1n
let cg_gap_verify = (make_verify - break_verify)/1n
let worst = min(worst, min(cg_gap_program, cg_gap_verify))

let bbm_gap_ns = worst
print wp_gap_program wp_gap_verify id_gap_program id_gap_verify bd_gap_program bd_gap_verify
print rd_gap_program rd_gap_verify cg_gap_program cg_gap_verify
print bbm_gap_ns
.endc

.end
