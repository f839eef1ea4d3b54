.subckt bias_gen IBIAS IB_OTA IB_MIR IB_CMP IB_DAC IREF2 IREF2_EN EN ENB VDDA VSS

* REFERENCE DIODE
* the bench's reference pulls IBIAS (1 uA) out of this diode; long L for matching
XPD IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOURCED OUTPUTS
* IB_MIR stays on in mission, where it and the read mirror's copy of it are
* most of the idle current, so it runs at about 140 nA (L=8). The comparator
* takes about 250 nA.
XPMIR IB_MIR IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOTA NOTA IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCMP NCMP IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TEST-MODE SWITCHES
* in the drains, where the drop costs the mirrors nothing
XSOTA IB_OTA ENB NOTA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCMP IB_CMP ENB NCMP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSC2 NCAS ENB NPC2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* IREF2 SINK
* VREF sits 4 V above the diode, so a plain mirror sinks 12% too much; the
* output is cascoded from a stacked diode pair fed by its own 1 uA
XPR2 NREF IBIAS NSR2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2 NSR2 ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the source and wide: in the drain it left ss_cold without an operating point
XND NREF NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 NPC2 IBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* WIRE LOADS
CWIRE_IBIAS IBIAS VSS 5f
CWIRE_NREF NREF VSS 3f
CWIRE_NCAS NCAS VSS 3f
.ends bias_gen
