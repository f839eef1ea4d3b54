# Release of every switch in one time step

The first vddl_loss run at tt read an FG shift of 747 fine steps, with the FG 0.2 V above the reference in the mission state. The record showed VHI jumping from 5.25 to 7.0 V in a single 3.4 ns step at the moment the VDDL monitor fired, and staying near 7.9 V, since VHI is only ever charged by the selector. Nothing in the circuit can lift VHI above VPP, so the step was a wrong solution that the solver accepted.

Cause: the monitor's output inverter (2/0.5 pFET) released all 14 level shifters and ten gate drivers within about 2 ns, and the solver took that whole event in one step after a quiet stretch of the injection.

Fix: the output pFET is 0.42/4, so VDDL_LOST rises more slowly, and the bench fails any record in which VHI rises more than 50 mV above max(VPP, VDDA) as a solver failure. The same run then read 0.05 fine steps. VHI still sags by about 1 V for some 30 ns when every switch is released at once, which the selector and the VHI capacitor supply.
