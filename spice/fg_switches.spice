.subckt fg_switches VPP VDDA VHI VSS VWP DI DB NS DR RDC CG CGO
+ RD RDB CGS CGSB WP WPB BD BDB ID IDB

* VHI SELECTOR
* VHI = max(VPP, VDDA), so no switch well or VPP-rail shifter is fed from the
* program pin side while VPP is absent or ramping
XSEL1 VHI VDDA VPP VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSEL2 VHI VPP VDDA VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCHI VHI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 2 pF, holds VHI through the selector's change of side

* The cross-coupled pair is off within a threshold of VPP = VDDA, which the
* datasheet allows in mission mode. XSELP and XSELD close that gap, driven by a
* supply comparator that picks VDDA until VPP is about 20 mV above it.
XSELP VHI GSELP VPP VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSELD VHI GSELD VDDA VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator bias, 0.15 to 0.45 uA from VHI
* Three maximum-length pFETs in series stand in for a resistor of about 10 MOhm.
XBIAS1 BIAS1 BIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBIAS2 BIAS2 BIAS BIAS1 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBIAS3 BIAS BIAS BIAS2 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBIASN BIAS BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-gate comparator
* REF sits one Vsg below VDDA. CMP rises once XCMPP, with its source on VPP,
* carries more than XSINKP. XSINKP is 1.08 times XSINKD, and XSINKH adds a
* fifth more until VDDA is given up, so the comparator leaves VDDA near +21 mV
* and returns near +3 mV (sigma about 3.4 mV). The pair is long and narrow
* for matching with little drain overlap onto REF.
XCMPD REF REF VDDA VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMPP CMP REF VPP VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKD REF BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=16 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSINKP CMP BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.82 l=16 ad=0.528 as=0.528 pd=4.22 ps=4.22
XSINKH CMP BIAS HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHOLD HOLD PICKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Schmitt trigger
* CMP moves slowly, so the trigger gives the switch drivers one edge. CMP
* spends microseconds between the trip points, and the current the trigger
* draws then flows through the closed switch and lowers VHI. XSTARVE and
* XSTARVEP limit it to about 1 to 2 uA on each side.
XTRIGP1 TRIGP CMP STARVEP VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTRIGP2 PICKD CMP TRIGP VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTRIGP3 VSS PICKD TRIGP VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTRIGN1 TRIGN CMP STARVE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTRIGN2 PICKD CMP TRIGN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTRIGN3 VHI PICKD TRIGN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTARVEP STARVEP BIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ was 12 uA at ff_hot
XSTARVE STARVE BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ was 7 uA at ff_hot
* PICKP switches with PICKD still near 2.3 V, the NANDs near 1.3 V, so the
* incoming switch closes before the outgoing one opens. At the change of side
* the supplies differ by under 35 mV, and the overlap passes a few uA for
* tens of ns. A gap instead leaves VHI on the reservoir while the trigger and
* drivers draw from it. The long XPICKN limits the crowbar current.
XPICKP PICKP PICKD VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPICKN PICKP PICKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch drivers
* Each is a NAND of the pick and its own supply, so a switch never closes onto
* an absent supply. The pull-ups are as weak as the pull-downs, which puts the
* trip point low and lets the overrides win.
XDSELP1 GSELP PICKP VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSELP2 GSELP VPP VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSELP3 GSELP PICKP NSELP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSELP4 NSELP VPP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSELD1 GSELD PICKD VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSELD2 GSELD VDDA VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSELD3 GSELD PICKD NSELD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDSELD4 NSELD VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The comparator lags a fast VPP edge. Once either supply is a threshold below
* the other, these take its switch off at once, so no path opens through a
* cross-coupled device and the lagging switch while VPP is removed or applied.
XOVRP GSELP VPP VDDA VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOVRD GSELD VDDA VPP VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
