.subckt target_dac_unit IREF B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN IB EN ENB VDDA VSS

* CASCODE BIAS
XGB IB IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGBOFF IB ENL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENP ENL ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENN ENL ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE DIODE
* Block benches only: every stack here is one finger, so every unit gets the
* same corner shift and codes away from 16 read as silicon would.
XREF1 IREF IREF IB VDDA target_dac_stack
XREF2 IREF IREF IB VDDA target_dac_stack
XREF3 IREF IREF IB VDDA target_dac_stack
XREF4 IREF IREF IB VDDA target_dac_stack
XREF5 IREF IREF IB VDDA target_dac_stack
XREF6 IREF IREF IB VDDA target_dac_stack
XREF7 IREF IREF IB VDDA target_dac_stack
XREF8 IREF IREF IB VDDA target_dac_stack
XREF9 IREF IREF IB VDDA target_dac_stack
XREF10 IREF IREF IB VDDA target_dac_stack
XREF11 IREF IREF IB VDDA target_dac_stack
XREF12 IREF IREF IB VDDA target_dac_stack
XREF13 IREF IREF IB VDDA target_dac_stack
XREF14 IREF IREF IB VDDA target_dac_stack
XREF15 IREF IREF IB VDDA target_dac_stack
XREF16 IREF IREF IB VDDA target_dac_stack

* BIT STACKS
XB0 D0 LINE IB VDDA target_dac_stack
XB1A D1 LINE IB VDDA target_dac_stack
XB1B D1 LINE IB VDDA target_dac_stack
XB2A D2 LINE IB VDDA target_dac_stack
XB2B D2 LINE IB VDDA target_dac_stack
XB2C D2 LINE IB VDDA target_dac_stack
XB2D D2 LINE IB VDDA target_dac_stack
XB3A D3 LINE IB VDDA target_dac_stack
XB3B D3 LINE IB VDDA target_dac_stack
XB3C D3 LINE IB VDDA target_dac_stack
XB3D D3 LINE IB VDDA target_dac_stack
XB3E D3 LINE IB VDDA target_dac_stack
XB3F D3 LINE IB VDDA target_dac_stack
XB3G D3 LINE IB VDDA target_dac_stack
XB3H D3 LINE IB VDDA target_dac_stack
XB4A D4 LINE IB VDDA target_dac_stack
XB4B D4 LINE IB VDDA target_dac_stack
XB4C D4 LINE IB VDDA target_dac_stack
XB4D D4 LINE IB VDDA target_dac_stack
XB4E D4 LINE IB VDDA target_dac_stack
XB4F D4 LINE IB VDDA target_dac_stack
XB4G D4 LINE IB VDDA target_dac_stack
XB4H D4 LINE IB VDDA target_dac_stack
XB4I D4 LINE IB VDDA target_dac_stack
XB4J D4 LINE IB VDDA target_dac_stack
XB4K D4 LINE IB VDDA target_dac_stack
XB4L D4 LINE IB VDDA target_dac_stack
XB4M D4 LINE IB VDDA target_dac_stack
XB4N D4 LINE IB VDDA target_dac_stack
XB4O D4 LINE IB VDDA target_dac_stack
XB4P D4 LINE IB VDDA target_dac_stack

XSTEER D0 D1 D2 D3 D4 B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN VSS target_dac_steering
XASSIST IREF LINE IB ENL ENB VDDA VSS target_dac_assist

* WIRE LOADS
CWIRE_IREF IREF VSS 20f
CWIRE_LINE LINE VSS 15f
CWIRE_IB IB VSS 5f
CWIRE_ENL ENL VSS 2f
.ends target_dac_unit
