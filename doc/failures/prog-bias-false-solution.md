# False solution of the program-bias string

The whole sign-off run after the selector's override pFETs went in failed vddl_loss at ss_cold with 2014 fine steps (459 mV of FG shift), where the run before it had read 0.0096 steps. tt and ff_hot read 0.023 and 0.26 steps.

Cause: a false solution of the solver, not of the circuit. After a 95 ns step on the 1 us VDDL fall, the next accepted point put the inner nodes of the xhigh_po resistors in prog_bias at -96 V and 14 kV, VREF at -1 V and VWP 2.8 V lower, with every switch still in its program state. The kit's xhigh_po model conducts less as the voltage across it grows large, so a series string has a second solution with its inner nodes far out either way, and Newton can land there after a long step. From there the well settled at -2.7 V against VDDA at 3.0 V, 0.9 mA flowed out of VDDA for the rest of the run, and the FG ended 0.49 V low. The bench checked VHI against its supplies but not the cell's nodes, so it reported the shift as a figure.

Fix in the vddl_loss bench: the VDDL fall is written with a breakpoint every 50 ns, so the solver crosses the collapse of the logic supply in steps no longer than that, and the bench rejects any record in which FG, CG or VWP leaves the supplies by more than 0.7 V, as the program bench does. vddl_loss then read 0.052 (tt), 0.011 (ss_cold) and 0.256 (ff_hot) fine steps, with the switches back in the mission state 0.59, 0.45 and 0.70 us after VDDL starts to fall.

The next whole run passed, but its boot bench at ss_cold carried the same false solution, found by reading the case's figures: in the VPP-last order with the cell 5% low, the string's inner nodes sat at +129 and -126 V from the VDDA ramp on, 1.37 mA flowed out of the VPP pin and the FG had moved 366 mV. The decision at the strobe still read low, so the row passed on a record that was not a circuit. Every bench that runs the top level through the shared transient helper, and the program bench, now saves VREF, NS and the six inner nodes of the string and fails when one leaves the supplies by more than 0.7 V. The boot decks run with 50 ns steps through their supply ramps. The boot bench then read 0 wrong decisions, FG shifts under 0.0005 mV and at most 1.46 uA out of the VPP pin (the reservoir returning its charge as VPP falls) at all three corners.
