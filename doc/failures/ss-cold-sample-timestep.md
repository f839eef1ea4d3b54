# One ss_cold mismatch sample stops on a time step

In the second whole sign-off run, mismatch sample 4 of the program bench at ss_cold stopped 0.63 ms into the transient with "Timestep too small", naming node xtop.xsw.gwp2. That node is the gate of the switch that returns the well VWP to VDDA, driven by its skewed inverter on VHI (strong pull-up, 0.42/4 um pull-down). The nominal ss_cold run and the other samples ran on.

Cause: not found yet. The step fails during a switch transition, where the d_cosim shim also reports time reversals, so the interplay of a rejected step with the co-simulation's event time is the first suspect. The gate node carries no wire load in the schematic, so its time constant at the weak pull-down is set by the switch's gate alone.

Fix: none yet. The row programmed_error stands in signoff/pending with this reason. The first things to try are an estimated wire load on every gate-driver node and a run of that sample with the sequencer's outputs held off the clock edge.

In the same run, mismatch sample 2 at ss_cold had not reached DONE after 134 pulses, and its CG headroom read -964 mV. Its waveform shows why: at 2280.001 us, on the clock edge that steps the well to VPP, the solver accepted time points with the FG at -15 V and the CG at -11 V, and the FG came out of it 6.7 V lower than it went in. No device of the cell can move that charge, so this is a solver failure, not circuit behaviour. Sample 4 shows the same start at 627.001 us before ngspice gives up. No other run of the 18 leaves the rails.

The program bench now fails any run in which FG, CG or VWP leaves the supplies by more than 0.7 V, naming the node and the time, instead of measuring a record that has lost its charge.
