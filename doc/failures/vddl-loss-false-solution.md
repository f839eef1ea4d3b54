# False solution while VDDL collapses

The whole sign-off run after the selector's override pFETs went in failed vddl_loss at ss_cold with 2014 fine steps (459 mV of FG shift), where the run before it had read 0.0096 steps. tt and ff_hot read 0.023 and 0.26 steps.

Cause: a false solution of the solver, not of the circuit. After a 95 ns step on the 1 us VDDL fall, the next accepted point put the internal nodes of the xhigh_po resistors in prog_bias at -96 V and 14 kV, VREF at -1 V and VWP 2.8 V lower with every switch still in its program state. From there the well settled at -2.7 V against VDDA at 3.0 V, 0.9 mA flowed out of VDDA for the rest of the run, and the FG ended 0.49 V low. The bench checked VHI against its supplies but not the cell's nodes, so it reported the shift as a figure. The same deck read the reference's FG to within 0.1 mV with a maximum step of 100 or 50 ns.

Fix: the VDDL fall is written with a breakpoint every 50 ns, so the solver crosses the collapse of the logic supply in steps no longer than that, and the bench now rejects any record in which FG, CG or VWP leaves the supplies by more than 0.7 V, as the program bench does. vddl_loss then read 0.052 (tt), 0.011 (ss_cold) and 0.256 (ff_hot) fine steps, with the switches back in the mission state 0.59, 0.45 and 0.70 us after VDDL starts to fall.
