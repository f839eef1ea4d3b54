# Transient operating points after the supply monitor came in

Once the benches rejected a run whose operating point fell back on a transient one, the new supply benches failed at one corner or another: boot_10n at ss_cold, and vddl_brownout's reference at ss_cold and ff_hot. Gmin stepping stalled near a gmin of 2e-10 S, and ngspice then ran its transient operating point, which ignores the FG's .ic (the FG started at 2.75 V against 1.91 V) and left the DAC's start-up window open. Changing the nodesets, the level shifters or the DAC's timer nodes moved the failure from deck to deck without removing it. Nodesets on the program-bias string even gave a false point in one crossing corner (VWP at 5.61 V with VPP at 5.5 V), so they were dropped again.

Cause: the supply monitor works at a few nA, so under gmin stepping its comparators tip, VDDL_LOST rises and all fifteen level shifters change state in one step, which the homotopy cannot follow. With VDDL_LOST held low by a 0 V source every failing deck converged.

Fix: every bench with good supplies at t = 0 gives VDDL_LOST an initial condition of 0 V beside the FG's. It holds the node only for the operating point. In the six decks that failed, the monitor's own nodes came out in the good state (LOSTB, VDDL_OK and VDDA_OK at VHI) and VDDL_LOST stayed below 10 nV after release.
