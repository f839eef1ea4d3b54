# The width table read a 70x injection rate at 5.5 V and 85 C

The first width table gave 5.5 mV of FG shift a cycle at VPP 5.5 V and 85 C, against 25 uV at 5.25 V and 25 C.

Cause: the operating point at t = 0 was false. The well VWP sat at 6.9 V and NS at 9.6 V with VDDA at 3.3 V, so the first switching steps moved the FG by over 100 mV. The xhigh_po resistor model, with its voltage-dependent body, let Newton settle there.

Fix: every bench that instantiates the top level gives .nodeset values for VWP, NS, VREF and VHI, and checks that VWP is within 50 mV of VDDA 0.5 us into the run. A bench that finds it elsewhere fails with "false operating point". The table entry at 5.5 V and 85 C is now 80 uV a cycle and 4 cycles.
