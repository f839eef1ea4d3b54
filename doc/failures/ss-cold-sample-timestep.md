# One ss_cold mismatch sample stops on a time step

In the second whole sign-off run, mismatch sample 4 of the program bench at ss_cold stopped 0.63 ms into the transient with "Timestep too small", naming node xtop.xsw.gwp2. That node is the gate of the switch that returns the well VWP to VDDA, driven by its skewed inverter on VHI (strong pull-up, 0.42/4 um pull-down). The nominal ss_cold run and the other samples ran on.

Cause: not found yet. The step fails during a switch transition, where the d_cosim shim also reports time reversals, so the interplay of a rejected step with the co-simulation's event time is the first suspect. The gate node carries no wire load in the schematic, so its time constant at the weak pull-down is set by the switch's gate alone.

Fix: none yet. The row programmed_error stands in signoff/pending with this reason. The first things to try are an estimated wire load on every gate-driver node and a run of that sample with the sequencer's outputs held off the clock edge.

In the same run, mismatch sample 2 at ss_cold had not reached DONE after 134 pulses, and the bench's CG headroom figure read -964 mV: at some point during injection the control gate stood about 0.96 V above VPP. The other ss_cold runs kept 410 to 496 mV of headroom. This is not traced yet either. The bench records the highest CG in each injection window, so a short spike at a transition and a servo that has lost regulation read alike. The waveform of that sample is the place to start.
