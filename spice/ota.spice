.subckt ota INP INN OUT TRACK TRACKB IB VPP VHI VSS

* BIAS MIRROR
XMBIAS IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; takes the 1 uA bias, long L for mirror accuracy
XMTAIL TAIL IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; 1 uA tail
XMSINK OUT IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; 2 uA second stage

* INPUT PAIR
* The sources sit near 3.5 V with the body on VSS, so Vgs is about 1.6 V.
* The NS side feeds the diode, which makes INN the inverting input of the loop.
XMINN DIODE INM TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; weak inversion at 0.5 uA for gm/I
XMINP FIRST INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOAD MIRROR
XMLOADD DIODE DIODE VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; Vsg near 1.1 V leaves the pair 0.7 V of Vds
XMLOADM FIRST DIODE VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
XMOUT OUT FIRST VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58    ; 4x the load at 2 uA, weak inversion for swing to VPP - 0.15 V

* MILLER COMPENSATION
XRZERO FIRST ZERO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8        ; 50 kohm, about 1.5/gm of XMOUT, zero in the left half plane
XCC ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16                   ; 0.5 pF, loop crossover near 1.7 MHz

* TRACKING SWITCHES
* Wells on VHI, not VPP: with VPP at 0 V a VPP well would forward-bias from
* NS and pull the bias FET's source and well down, moving the FG.
XSSERVO INM TRACK INN VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; minimum size, inputs sit near VPP
XSTRACK INM TRACKB OUT VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
CWIRE_FIRST FIRST VSS 3f
CWIRE_OUT OUT VSS 5f
CWIRE_INM INM VSS 2f
.ends ota
