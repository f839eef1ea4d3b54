# vdda_loss read 1.41 fine steps at ff_hot from its reference run

The first vdda_loss runs gave 1.66 and then 1.41 fine steps at ff_hot. The run with VDDA lost was flat once VDDA had returned, but the reference, which sits 50 us in the mission state after its reset, crept up by 0.19 mV in a saw-tooth of 6 us period.

Cause: the floating gate integrates the solver's residual, and at the configuration's reltol of 3e-6 that residual came to 3.7 uV a microsecond in the reference.

Fix: both runs of this bench use reltol 1e-6 and chgtol 1e-13. The reference then stays within 3 uV over the same 50 us, the run with VDDA lost does not move (2812.290 mV against 2812.289 mV), and the shift at ff_hot is 0.83 fine step. The two runs cost about 50 CPU s a corner against 31 s.
