.subckt target_dac IREF B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN IB VDDA VSS

* CASCODE BIAS
* IB (100 nA) is sunk out of the pin
XGB IB IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leaves about 0.5 V across each unit stack at 100 nA

* REFERENCE DIODE
* IREF (100 nA at code 16) is pulled out of the pin, which is also the gate line
XR0 IREF IREF IB VDDA target_dac_unit
XR1 IREF IREF IB VDDA target_dac_unit
XR2 IREF IREF IB VDDA target_dac_unit
XR3 IREF IREF IB VDDA target_dac_unit
XR4 IREF IREF IB VDDA target_dac_unit
XR5 IREF IREF IB VDDA target_dac_unit
XR6 IREF IREF IB VDDA target_dac_unit
XR7 IREF IREF IB VDDA target_dac_unit
XR8 IREF IREF IB VDDA target_dac_unit
XR9 IREF IREF IB VDDA target_dac_unit
XR10 IREF IREF IB VDDA target_dac_unit
XR11 IREF IREF IB VDDA target_dac_unit
XR12 IREF IREF IB VDDA target_dac_unit
XR13 IREF IREF IB VDDA target_dac_unit
XR14 IREF IREF IB VDDA target_dac_unit
XR15 IREF IREF IB VDDA target_dac_unit

* BIT 0
XB0U0 D0 IREF IB VDDA target_dac_unit

* BIT 1
XB1U0 D1 IREF IB VDDA target_dac_unit
XB1U1 D1 IREF IB VDDA target_dac_unit

* BIT 2
XB2U0 D2 IREF IB VDDA target_dac_unit
XB2U1 D2 IREF IB VDDA target_dac_unit
XB2U2 D2 IREF IB VDDA target_dac_unit
XB2U3 D2 IREF IB VDDA target_dac_unit

* BIT 3
XB3U0 D3 IREF IB VDDA target_dac_unit
XB3U1 D3 IREF IB VDDA target_dac_unit
XB3U2 D3 IREF IB VDDA target_dac_unit
XB3U3 D3 IREF IB VDDA target_dac_unit
XB3U4 D3 IREF IB VDDA target_dac_unit
XB3U5 D3 IREF IB VDDA target_dac_unit
XB3U6 D3 IREF IB VDDA target_dac_unit
XB3U7 D3 IREF IB VDDA target_dac_unit

* BIT 4
XB4U0 D4 IREF IB VDDA target_dac_unit
XB4U1 D4 IREF IB VDDA target_dac_unit
XB4U2 D4 IREF IB VDDA target_dac_unit
XB4U3 D4 IREF IB VDDA target_dac_unit
XB4U4 D4 IREF IB VDDA target_dac_unit
XB4U5 D4 IREF IB VDDA target_dac_unit
XB4U6 D4 IREF IB VDDA target_dac_unit
XB4U7 D4 IREF IB VDDA target_dac_unit
XB4U8 D4 IREF IB VDDA target_dac_unit
XB4U9 D4 IREF IB VDDA target_dac_unit
XB4U10 D4 IREF IB VDDA target_dac_unit
XB4U11 D4 IREF IB VDDA target_dac_unit
XB4U12 D4 IREF IB VDDA target_dac_unit
XB4U13 D4 IREF IB VDDA target_dac_unit
XB4U14 D4 IREF IB VDDA target_dac_unit
XB4U15 D4 IREF IB VDDA target_dac_unit

* BIT STEERING
* nFETs pass both SUM (about 1.1 V) and MIN, and L=1 keeps the off leakage
* of the dump side far below 1 nA of output
XS0O DOUT B0 D0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0D VSS B0B D0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1O DOUT B1 D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1D VSS B1B D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2O DOUT B2 D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2D VSS B2B D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3O DOUT B3 D3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3D VSS B3B D3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4O DOUT B4 D4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4D VSS B4B D4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT STEERING
XPO OUT PARKB DOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPM MIN PARK DOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
CWIRE_IREF IREF VSS 20f
CWIRE_IB IB VSS 5f
CWIRE_D0 D0 VSS 2f
CWIRE_D1 D1 VSS 4f
CWIRE_D2 D2 VSS 6f
CWIRE_D3 D3 VSS 8f
CWIRE_D4 D4 VSS 10f
CWIRE_DOUT DOUT VSS 5f
.ends target_dac

.subckt target_dac_unit D G GC VDDA

* CURRENT SOURCE STACK
* Ten 0.42/20 devices in series act as one 0.42/200 device, ten times the
* longest L that the models bin. That gives gm/I about 4/V at 6.25 nA and
* enough gate area for the code 16 match.
XM1 N1 G VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 N2 G N1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3 N3 G N2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 N4 G N3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5 N5 G N4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 N6 G N5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 N7 G N6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 N8 G N7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 N9 G N8 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 S G N9 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASCODE
XMC D GC S VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends target_dac_unit
