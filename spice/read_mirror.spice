.subckt read_mirror RDC MIN SUM IOUT TEST TESTB IB VDDA VSS

* BIAS
* IB (200 nA) is sourced into the pin
XNB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VCN about 1.05 V, cascode gate
XNC VCP IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XNB into the pFET diode
* XPB sets the read FET's Vsd, its own Vsg less the cascode's. At L=4 and
* the 140 nA bias of mission mode the read FET left saturation above about
* 200 nA and IOUT gave 54% of the FET's current at 1.15 uA; at L=8, 84%.
XPB VCP VCP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* READ CASCODE
* wide so its Vsg, and so the read FET's Vsd, moves little over 1 nA to 1 uA
XCAS MIN VCP RDC VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR BOTTOM ROW
* ABBA with end dummies, each half a unit of its own
XMA1 XIN MIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 XOUT MIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 XOUT MIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 XIN MIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR CASCODE ROW
XCA1 MIN IB XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB1 MOUT IB XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB2 MOUT IB XOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA2 MIN IB XIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STEERING
* SUM stays near 1.1 V, so an nFET alone passes it. IOUT can sit up to
* VDDA - 0.5 V, so that side is a full transmission gate.
XSS SUM TEST MOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=1 for low leakage when off
XSON IOUT TESTB MOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSOP IOUT TEST MOUT VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends read_mirror
