.subckt fg_switches VPP VDDA VHI VSS VWP DI DB NS DR RDC CG CGO
+ RD RDB CGS CGSB WP WPB BD BDB ID IDB

* GATE DRIVERS
* Each switch has its own inverter. A pFET switch's driver pulls up hard and
* down weakly (long L), so it turns off fast and on slowly; an nFET switch's
* driver is skewed the other way. That gives break-before-make within a pair.
XDWP1P GWP1 WP VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWP1N GWP1 WP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDWP2P GWP2 WPB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWP2N GWP2 WPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

XDID1P GID1 IDB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDID1N GID1 IDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDID2P GID2 IDB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDID2N GID2 IDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

XDBD1P GBD1 BD VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDBD1N GBD1 BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBD2P GBD2 BDB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDBD2N GBD2 BDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

XDRD1P GRD1 RD VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRD1N GRD1 RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRD2P GRD2 RDB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRD2N GRD2 RDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

XDCG1P GCG1 CGS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCG1N GCG1 CGS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDCG2P GCG2 CGSB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCG2N GCG2 CGSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WELL SWITCH
* The VPP side carries the injector and bias currents, about 15 uA. The VDDA
* side carries only the read current, and its on-resistance moves with its
* well (VHI), so it is wide to keep VWP within about 0.1 mV of VDDA at 100 nA.
XSWP1 VWP GWP1 VPP VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWP2 VWP GWP2 VDDA VHI sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INJECTOR DRAIN
* the VSS side must stand the full VPP, so thick-oxide nFET; drop under 50 mV at 12 uA
XSID1 DI GID1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSID2 DI GID2 VWP VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS DRAIN
XSBD1 DB GBD1 VDDA VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBD2 DB GBD2 NS VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READ DRAIN
* minimum width on the RDC side keeps its leakage far below 1 nA while parked
XSRD1 DR GRD1 VWP VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSRD2 DR GRD2 RDC VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CONTROL GATE
XSCG1 CG GCG1 CGO VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCG2 CG GCG2 VDDA VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fg_switches
