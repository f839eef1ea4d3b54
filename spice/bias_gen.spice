.subckt bias_gen IBIAS IB_OTA IB_MIR IB_CMP IB_DAC IREF2 IREF2_EN VDDA VSS VHI VDDL VDDL_LOST

* REFERENCE DIODE
* the bench's reference pulls IBIAS (1 uA) out of this diode; long L for matching
XPD IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOURCED OUTPUTS
XPOTA IB_OTA IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* read mirror and comparator take about 200 nA (0.42/2 of the diode's width)
XPMIR IB_MIR IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCMP IB_CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* IREF2 SINK
* VREF sits 4 V above the diode, so a plain mirror sinks 12% too much; the
* output is cascoded from a stacked diode pair fed by its own 1 uA
XPR2 NREF IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND NREF NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 NCAS IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCD NCAS NCAS NSTK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSD NSTK NSTK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC2 IREF2 NCAS NSNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2 NSNK NREF NEN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IREF2 ENABLE
* The sink runs only while the well is on VPP. Otherwise its 1 uA would flow
* through the VDDA well switch in verify and mission, whose on-resistance
* follows VHI, so IOUT would move when VPP is removed.
XNEN NEN IREF2_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at VHI, drop under 10 mV

* DAC CASCODE SINK
* about 100 nA out of the DAC's bias diode, a tenth of the reference diode
XNDAC IB_DAC NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VDDL MONITOR
* VDDL_LOST rises to VHI when the logic supply goes, and every level shifter
* then pulls its OUT low, so no switch can stay in the program state. It runs
* on VHI, which is up whenever VPP or VDDA is.
* The pull-up gates sit on VDDL, so the stack is weak while VDDL is present
* (27 nA at 3.3 V, 0.44 uA at 5.25 V, tt) and fully on once VDDL is gone.
XPMON1 MON1 VDDL VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPMON2 MON2 VDDL MON1 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPMON3 MON3 VDDL MON2 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPMON4 MON VDDL MON3 VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* trips near VDDL = 0.8 V (tt), well under the 1.62 V of the logic's range
XNMON MON VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first inverter skewed low so a small rise of MON trips it
XPMI1 MONB MON VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNMI1 MONB MON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak on purpose. With a 2/0.5 pFET every switch was released in one 3 ns
* time step, which the solver accepted with VHI at 7 V and the FG 0.2 V off.
XPMI2 VDDL_LOST MONB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNMI2 VDDL_LOST MONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
CWIRE_IBIAS IBIAS VSS 5f
CWIRE_NREF NREF VSS 3f
CWIRE_NCAS NCAS VSS 3f
CWIRE_MON MON VSS 2f
CWIRE_MONB MONB VSS 2f
.ends bias_gen
