.subckt target_dac IREF B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN IB EN ENB VDDA VSS

* CASCODE BIAS
* IB (100 nA) is sunk out of the pin
XGB IB IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leaves about 0.5 V across each stack
XGBOFF IB ENL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ every cascode off in mission, so no stack draws current through IREF

* LOCAL ENABLE
* The mission-state pull-ups take their gate from ENB through this inverter,
* not from EN. With EN they were on while ngspice stepped towards the
* operating point, and at ss_cold it often found none.
XENP ENL ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENN ENL ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE DIODE
* IREF (100 nA at code 16) is pulled out of the pin, which is also the gate line
XREF IREF IREF IB VDDA target_dac_stack w=6.72 nf=16 $ equal to bit 4, so code 16 matches by construction

* BIT STACKS
* Bit k is one stack of 2^k fingers of the bit-0 width. The models shift Vth
* at a corner by the instance's total width, not the finger width, so bit 0
* reads +3.6% at ss, -40 C and -2.9% at ff, 85 C against its share, which
* silicon will not show. Only code 16, where the reference and bit 4 are the
* same stack, is free of it; figures at other codes come from target_dac_unit.
XB0 D0 LINE IB VDDA target_dac_stack w=0.42 nf=1 $ 6.25 nA, narrowest finger
XB1 D1 LINE IB VDDA target_dac_stack w=0.84 nf=2
XB2 D2 LINE IB VDDA target_dac_stack w=1.68 nf=4
XB3 D3 LINE IB VDDA target_dac_stack w=3.36 nf=8
XB4 D4 LINE IB VDDA target_dac_stack w=6.72 nf=16

XSTEER D0 D1 D2 D3 D4 B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN VSS target_dac_steering
XASSIST IREF LINE IB ENL ENB VDDA VSS target_dac_assist

* WIRE LOADS
CWIRE_IREF IREF VSS 20f
CWIRE_LINE LINE VSS 15f
CWIRE_IB IB VSS 5f
CWIRE_ENL ENL VSS 2f
.ends target_dac

.subckt target_dac_steering D0 D1 D2 D3 D4 B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN VSS

* BIT STEERING
* nFETs pass both SUM (about 1.1 V) and MIN. L=4 because the four off
* switches of the dumped bits leaked 46 pA out of DOUT at 85 C with L=1,
* -4.6% of code 16 at a 1 nA reference.
XS0O DOUT B0 D0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0D VSS B0B D0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1O DOUT B1 D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1D VSS B1B D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2O DOUT B2 D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2D VSS B2B D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3O DOUT B3 D3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3D VSS B3B D3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4O DOUT B4 D4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4D VSS B4B D4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT STEERING
XPO OUT PARKB DOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPM MIN PARK DOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
CWIRE_D0 D0 VSS 2f
CWIRE_D1 D1 VSS 4f
CWIRE_D2 D2 VSS 6f
CWIRE_D3 D3 VSS 8f
CWIRE_D4 D4 VSS 10f
CWIRE_DOUT DOUT VSS 5f
.ends target_dac_steering

.subckt target_dac_assist PIN LINE IB EN ENB VDDA VSS

* START-UP BUFFER
* The reference diode on PIN carries a third of the gate capacitance, so on
* its own it settles three times faster than the whole line (tau about 17 us
* at 10 nA against 50 us). For a window after EN rises the bit stacks' line
* is opened from PIN and a unity-gain buffer drives it to PIN, then the two
* are joined again. Nothing pulls on the reference itself, so its end point
* stays exact.

* WINDOW TIMER
* TIME charges from a quarter of the cascode bias current once EN rises, and
* the window (WIN high) lasts until it passes XIP/XIN's threshold.
XT1 T1 IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2 T2 IB T1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3 T3 IB T2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4 TIME IB T3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCT TIME VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, a window of 110 to 130 us
XTR TIME ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTUP TIME TIMEL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds TIME at VDDA once the window is over, weaker than XTR
XIP TIMEB TIME VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L against the crowbar current of a slow input
XIN TIMEB TIME VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XILP TIMEL TIME VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pFET, weak nFET: trips near 2.3 V
XILN TIMEL TIME VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNP1 WINB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNP2 WINB TIMEB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNN1 WINB EN NAND VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNN2 NAND TIMEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWP WIN WINB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWN WIN WINB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PIN HOLD
* The pin's gate capacitance couples it to VDDA, so a supply ramp that is
* still running when EN rises leaves it above its settling point, from where
* only IREF pulls it down. The pin is therefore held at VSS in mission and for
* about 6 us after EN rises, and always settles from below.
XHC1 HM IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHC2 HOLD IB HM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF
XHR HOLD ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHIP HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHIN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD PIN HOLDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L, a few pA at 85 C from the reference

* LINE SWITCH
XS1P LINE WIN PIN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1N LINE WINB PIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BUFFER BIAS
* The buffer stays biased for the whole test mode. With its tail cut at the
* end of the window, its sources rose and coupled 2 to 4 mV onto the line.
XBS BS IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ten times the cascode bias diode, about 1 uA
XBE BT ENB BS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD BT BT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOFF BT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTAIL TAIL BT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER
* The pair's offset moves LINE while the window is open and so the DAC
* current at the first strobe. Measured at 10 nA over 8 mismatch samples:
* at w=1 l=2 a sigma of 12.5 to 13.9%, at 16/16 2.8 to 3.1% (three corners),
* with about 0.3 pF more on PIN and LINE.
XM1 MD PIN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 OX LINE TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 MD MD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vsg puts MD near the line, offset under 0.5 mV at 10 nA
XM4 OX MD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOFF MD EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P LINE WINB OX VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* After the window the buffer runs open loop. Its output is parked at VDDA,
* else ngspice finds no operating point and falls back on a transient one
* that leaves the window open. The park waits for a second, higher threshold
* on TIME, long after XS2P has opened: parked at once, it lifted the line by
* 13 mV at ff_hot.
XOXUP OX TIMEL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOXM OX EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
CWIRE_TIME TIME VSS 2f
CWIRE_TIMEL TIMEL VSS 2f
CWIRE_HOLDB HOLDB VSS 2f
CWIRE_OX OX VSS 2f
CWIRE_MD MD VSS 2f
CWIRE_WIN WIN VSS 2f
CWIRE_WINB WINB VSS 2f
.ends target_dac_assist

.subckt target_dac_stack D G GC VDDA w=0.42 nf=1

* CURRENT SOURCE STACK
* Ten devices of L=20 in series act as one of L=200, ten times the longest L
* that the models bin, for gm/I near 4/V at the bit-0 current density.
XM1 N1 G VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM2 N2 G N1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM3 N3 G N2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM4 N4 G N3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM5 N5 G N4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM6 N6 G N5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM7 N7 G N6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM8 N8 G N7 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM9 N9 G N8 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XM10 S G N9 VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=20 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* CASCODE
XMC D GC S VDDA sky130_fd_pr__pfet_g5v0d10v5 w={w} l=1 nf={nf} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} $ scaled with its stack, so every stack sees the same Vsd
.ends target_dac_stack
