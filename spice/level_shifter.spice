.subckt level_shifter IN OUT OUTB VDDL VH VSS VDDL_LOST

* INPUT BUFFER ON VDDL
XPI1 INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI1 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2 INT INB VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNI2 INT INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CROSS-COUPLED LATCH ON VH
* pull-downs wide against 1.62 V gate drive at ss_cold
XNL1 OUTB INT HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL2 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads weak so the pull-downs win; XPL1 wider so OUTB rises first at power-up
XPL1 OUTB OUT VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL2 OUT OUTB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* MISSION STATE WITHOUT VDDL
* With VDDL absent both pull-downs are off and the latch alone holds its state,
* or floats near 1.5 V at power-up. The monitor's VDDL_LOST then pulls OUT low
* against XPL2, and the latch lifts OUTB.
XNLOST OUT VDDL_LOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* With VDDL still up (VDDA lost, or VDDL browning out) the input would hold
* OUTB low against XPL1, leaving both outputs low, so XNHOLD opens that pull-down.
XNHOLD HOLD LOSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB LOSTB VDDL_LOST VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNLB LOSTB VDDL_LOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Below about 1.3 V of VH nothing conducts and OUT follows VH through the
* driver's gate. 50 fF on OUT keeps it under 0.1 V there (0.23 V with 8 fF).
XCPU OUT VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CWIRE_OUT OUT VSS 2f
CWIRE_OUTB OUTB VSS 2f
.ends level_shifter
