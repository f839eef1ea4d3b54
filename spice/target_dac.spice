.subckt target_dac IREF B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN IB VDDA VSS

* CASCODE BIAS
* IB (100 nA) is sunk out of the pin
XGB IB IB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leaves about 0.5 V across each stack

* REFERENCE DIODE
* IREF (100 nA at code 16) is pulled out of the pin, which is also the gate line
XREF IREF IREF IB VDDA target_dac_stack w=6.72 nf=16 $ equal to bit 4, so code 16 matches by construction

* BIT STACKS
* Bit k is one stack of 2^k fingers of the bit-0 width. The models shift Vth
* at a corner by the instance's total width, not the finger width, so bit 0
* reads +3.6% at ss, -40 C and -2.9% at ff, 85 C against its share, which
* silicon will not show. Only code 16, where the reference and bit 4 are the
* same stack, is free of it; figures at other codes come from target_dac_unit.
XB0 D0 IREF IB VDDA target_dac_stack w=0.42 nf=1 $ 6.25 nA, narrowest finger
XB1 D1 IREF IB VDDA target_dac_stack w=0.84 nf=2
XB2 D2 IREF IB VDDA target_dac_stack w=1.68 nf=4
XB3 D3 IREF IB VDDA target_dac_stack w=3.36 nf=8
XB4 D4 IREF IB VDDA target_dac_stack w=6.72 nf=16

XSTEER D0 D1 D2 D3 D4 B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB OUT MIN VSS target_dac_steering
XASSIST IREF VDDA VSS target_dac_assist

* WIRE LOADS
CWIRE_IREF IREF VSS 20f
CWIRE_IB IB VSS 5f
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

.subckt target_dac_assist LINE VDDA VSS

* START-UP ASSIST
* The gate line couples up with VDDA at power-up and the reference alone
* would slew it down for over 100 us. The assist acts only while the line
* falls, so it is off whenever the line stands still, whatever the reference.
* A falling line pulls SLEW down through XCS, and XSLD's current, four times
* over in XSLM, raises KICK against a copy of the line's own current, so XPD
* pulls the line down harder until that copy wins. CSLEW holds SLEW below
* VDDA through the supply ramp, which starts the kick at power-up.
XCS SLEW LINE sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF
XCSL SLEW VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
XSLD SLEW SLEW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ no current with the line at rest
XSLM KICK SLEW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSEN DETECT LINE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a tenth of the L of a stack, so 0.62 IREF
XDIO DETECT DETECT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIR KICK DETECT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=4 ad=0.731 as=0.731 pd=5.58 ps=5.58 $ six times XDIO
XPD LINE KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off leakage about 10 pA at 85 C

* WIRE LOADS
CWIRE_DETECT DETECT VSS 2f
CWIRE_KICK KICK VSS 2f
CWIRE_SLEW SLEW VSS 2f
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
