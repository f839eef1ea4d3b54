.subckt supply_monitor VPP VDDA VDDL VSS VHI VDDL_LOST SUPPLY_OK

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


* REFERENCE
* VREF is two thick-oxide Vgs fed with a fifth of the leakage of a native
* device at zero gate bias. That current rises with temperature and falls with
* the thresholds about as fast as the two Vgs would move at a fixed current,
* so VREF stays within 1.26 to 1.39 V over the corners and VHI from 3.0 to
* 5.5 V. The stack carries only a few pA at ss -40 C (a few nA at ff 85 C),
* and pA of drain leakage at VHI 5.5 V are what is left of the VHI dependence.
* A VHI step still moves VREF by up to 50 mV, which then settles for ms at
* ss_cold.
* Under gmin stepping VREF rises to about 1.56 V at ss_cold, close to the
* lowest VDDL. The wide stack (lower VREF) and the 5:1 mirror keep that
* margin, and the top level's operating point failed at ss_cold without them.
XREFN REFN VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ width sets the current, and with it the TC
XREFC REFP BIAS REFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small drain, so REFP follows VHI
XREFPD REFP REFP VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five times XREFPM
XREFPM VREF REFP VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ area for mirror matching at pA
XREFD1 VREF VREF REFMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density sets the level
XREFD2 REFMID REFMID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ halves the kick of a VPP edge

* start-up
* XSTARTF feeds VREF a few nA whenever it is below about 0.8 V, then XSTARTN
* pulls START low and XSTARTF is held off with its gate 1.4 V below its
* source. Without it the top level's operating point failed gmin and source
* stepping at ss_cold, since VREF has no other path that is not pA. XSTARTI
* limits the current, so VREF does not overshoot while VHI rises.
XSTARTN START VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTARTP START PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 nA
XSTARTI STARTD PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTARTF STARTD START VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator bias, 5 to 18 nA in mission mode
XPBN PBIAS BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBP PBIAS PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDDL MONITOR
* The pFET pair lets LOUT rest at VSS while VDDL is good, so the second stage
* draws nothing then. XLDEF makes LOUT high when both inputs are off, as at
* power-up with VDDL absent, and puts the trip a few tens of mV above VREF.
* At power-up LOUT starts near VHI and falls at the tail current less XLDEF's,
* which sets how long VDDL_LOST outlasts the supplies' ramp: 25 us at ss_cold
* with a tail of 2/2, which ate into the DAC's settling before the first
* strobe, and 15 us with 4/2.
* There is no hysteresis on purpose. With a latch here the top level's
* operating point failed every stepping method in some boot decks.
XLTAIL LTAIL PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see the power-up delay above
XLINA LOUT VDDL LTAIL LTAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for offset, wide for a low Vsg at VHI 3.0 V
XLINB LMIR VREF LTAIL LTAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLMIRD LMIR LMIR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XLMIRO LOUT LMIR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDEF LOUT PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=3 let VDDL_LOST drop for 1 us at power-up with VDDL absent
XLOKN VDDL_OK LOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, so a small rise of LOUT trips it
XLOKP VDDL_OK PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDDA MONITOR
* VDDA_SHIFT sits one Vsg below VDDA and is compared with VREF. XASINK copies
* the selector's bias, so the trip falls with VHI, from about 2.5 V with VPP
* held to about 2.3 V with VPP absent (tt).
XASHIFT VDDA_SHIFT VDDA_SHIFT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ density sets the trip
XASINK VDDA_SHIFT BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XATAIL ATAIL PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAINA AOUT VDDA_SHIFT ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAINB AMIR VREF ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAMIRD AMIR AMIR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAMIRO AOUT AMIR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XADEF AOUT PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than XLDEF, so VDDA at 3.0 V still reads good at VHI 3.0 V
XAOKN VDDA_OK AOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAOKP VDDA_OK PBIAS VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The OK nodes are slowed down with their own capacitors, so that at power-up
* LOUT and AOUT settle first and VDDL_LOST does not drop before VREF is up.
XCLOK VDDL_OK VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCAOK VDDA_OK VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* VDDL_LOST
XNANDP1 LOSTH VDDL_OK VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNANDP2 LOSTH VDDA_OK VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNANDN1 LOSTH VDDL_OK NANDMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNANDN2 NANDMID VDDA_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLOSTBP LOSTB LOSTH VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLOSTBN LOSTB LOSTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Weak on purpose. With a 2/0.5 pFET every switch was released in one 3 ns
* time step, which the solver accepted with VHI at 7 V and the FG 0.2 V off.
XLOSTP VDDL_LOST LOSTB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLOSTN VDDL_LOST LOSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY_OK ON VDDL
* The first inverter is thick-oxide because its gate sees VHI. SUPPLY_OK
* follows LOSTB, high only while both monitors read good, so the sequencer
* ends its run whenever VDDL_LOST has forced the core into the mission state,
* and SUPPLY_OK is low whenever VHI is gone.
XSOKP1 SUPPLY_OKB LOSTB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide against 1.62 V gate drive at ss_cold
XSOKN1 SUPPLY_OKB LOSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSOKP2 SUPPLY_OK SUPPLY_OKB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSOKN2 SUPPLY_OK SUPPLY_OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
CWIRE_VREF VREF VSS 3f
CWIRE_REFP REFP VSS 2f
CWIRE_REFN REFN VSS 1f
CWIRE_REFMID REFMID VSS 1f
CWIRE_START START VSS 1f
CWIRE_STARTD STARTD VSS 0.5f
CWIRE_PBIAS PBIAS VSS 4f
CWIRE_LTAIL LTAIL VSS 1f
CWIRE_LMIR LMIR VSS 1f
CWIRE_LOUT LOUT VSS 1f
CWIRE_VDDL_OK VDDL_OK VSS 2f
CWIRE_VDDA_SHIFT VDDA_SHIFT VSS 1f
CWIRE_ATAIL ATAIL VSS 1f
CWIRE_AMIR AMIR VSS 1f
CWIRE_AOUT AOUT VSS 1f
CWIRE_VDDA_OK VDDA_OK VSS 3f
CWIRE_NANDMID NANDMID VSS 0.5f
CWIRE_LOSTH LOSTH VSS 1f
CWIRE_LOSTB LOSTB VSS 1f
CWIRE_SUPPLY_OKB SUPPLY_OKB VSS 1f
.ends supply_monitor
