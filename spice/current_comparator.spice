.subckt current_comparator SUM RST RSTB CLK CLKB OUT IB EN ENB VDDA VDDL VSS

* VCMP REFERENCE
* IB (200 nA) is sourced into the pin
XV IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same diode as the mirror's cascode bias, so SUM tracks the mirror compliance
XCV IB VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds VCMP while the reset pulls SUM back from a rail

* INTEGRATOR
* The read and target currents meet at SUM between two cascoded sources, so
* their difference is integrated on SUM directly. A common-gate stage would
* need a bias current matched to a few pA, which no device pair here gives.
XCI SUM VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 140 fF with the DAC and mirror outputs, 0.2 nA gives 65 mV in 45 us

* REFERENCE HOLD
* REF is reset by an equal switch onto an equal capacitance, so reset charge
* and latch kickback land alike on both latch inputs. XCHL makes up for the
* DAC and mirror outputs that load SUM.
XCH REF VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCHL REF VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ stands for the DAC and mirror outputs on SUM, about 50 fF

* RESET SWITCHES
XRSN SUM RST IB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRSP SUM RSTB IB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRHN REF RST IB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRHP REF RSTB IB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STRONGARM LATCH
* Q1 falls when SUM is above REF, that is when the target exceeds the read current
XT T CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1 P1 SUM T VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x1 um keeps the offset near 8 mV
XI2 P2 REF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 Q1 Q2 P1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 Q2 Q1 P2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 Q1 Q2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Q2 Q1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR1 Q1 CLK VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR2 Q2 CLK VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR3 P1 CLK VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR4 P2 CLK VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECISION HOLD
* NAND set-reset latch keeps the decision while the StrongARM precharges
XSA1 QH Q2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2 QH QL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA3 QH Q2 SA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA4 SA QL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1 QL Q1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB2 QL QH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB3 QL Q1 SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB4 SB QH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* In mission the hold latch is forced to "below", so it can never rest at its
* metastable point and draw a crowbar current.
XQOFF QH ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins over XSA2 whatever the latch held

* OUTPUT BUFFER ON VDDL
* The first inverter is thick-oxide because its gate sees VDDA
XOP1 OB QH VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide against 1.62 V gate drive at ss_cold
XON1 OB QH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOP2 OUT OB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XON2 OUT OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
CWIRE_SUM SUM VSS 10f
CWIRE_REF REF VSS 10f
CWIRE_Q1 Q1 VSS 2f
CWIRE_Q2 Q2 VSS 2f
CWIRE_OUT OUT VSS 3f
.ends current_comparator
