# False charge in the program bench from the forced trtol

The first comparison of the model with the transistors at tt gave 36 pulses from 90% in the model against 33 on transistors, +9.1% against the ±10% row. The model's fine step, taken from a short transient of the whole circuit driven by tester waveforms, was 257.9 uV. The program bench's steps were 280 to 290 uV a pulse.

Reruns of the step transient separated the causes (tt, reltol 3e-6, core extracted):
- VPP through 100 ohm and 100 pF as in the program bench: 255 uV.
- A 1 MHz breakpoint source as the co-simulated clock gives: 256.5 uV.
- `.option trtol=1`, which ngspice forces once XSPICE devices are in a deck: 267 uV.
- reltol 1e-6 with trtol 7 and with trtol 1: 256.3 and 258.8 uV.

The converged step is therefore 256 to 259 uV, and the program bench added about 9% false charge a pulse: its sequencer and bridges are XSPICE devices, so its transient ran at trtol 1. The drift bench has no XSPICE device, so it ran at trtol 7 and did not see this (1.2% at tt).

Tried: the program bench set `xtrtol=7`. The tt run then stepped 257.4 to 259.3 uV a pulse, reached DONE after 36 pulses like the model, and took 342 CPU s against 510 s, and twelve runs at ss_cold and ff_hot (nominal and five samples each) reached DONE with clean records. In the next whole CI run, though, ff_hot sample 4 blew up at its seventh pulse: the FG jumped by +169 mV between two verifies and reached 6.23 V, which the bench's rail check caught as a solver failure. A run of the first circuit with xtrtol had failed the same way.

Fix: the program bench sets `xtrtol=3`. At tt the steps are then 257.5 to 261.3 uV a pulse (mean 259.5 uV), within about 1% of the converged step, the run reaches DONE after 35 pulses against 32 at trtol 1, and it takes 438 CPU s against 551 s. ff_hot with five samples, including sample 4, reached DONE with clean records before the whole CI run was repeated.
