# Removing VPP after DONE pulled the floating gate down

The first program transient at tt reached DONE after 35 pulses with IOUT at 100.2 nA while VPP was still on. When the tester then took VPP to 0 V, the FG fell by 93 mV, IOUT rose to about 350 nA and VDDA current rose by 12 uA.

Cause: the OTA's two tracking switches (pFETs between its inverting input, NS and its output) had their wells on VPP. With VPP at 0 V, the servo switch's junction on NS forward-biased, so VDDA drove current through the well switch, R_deg and that diode into the program pin. NS and the bias FET's well fell towards 0.7 V and dragged the FG down through the bias FET's gate capacitance.

Fix: the tracking switches' wells sit on VHI = max(VPP, VDDA), like every other VPP-side switch. The OTA has a VHI port for them. The program bench keeps measuring IOUT only after VPP is removed, which is what exposed this.
