# Single-finger DAC stacks missed code 1 by 44%

When the target DAC went from repeated 0.42 um units to one stack a bit, the first version drew bit k as single devices 2^k times as wide. Code 16 still matched the reference, but at tt the schematic gave code 1 at +44%, code 8 at +5.7% and code 15 at +13.7%.

Cause: the pfet_g5v0d10v5 model is binned in width. A 0.42 um device and a 6.72 um device take different parameter sets, so equal gate voltages do not give currents in the ratio of their widths.

Fix: bit k is a stack of 2^k fingers (nf) of 0.42 um. ngspice picks the bin by the finger width, so every bit uses the bin of bit 0, and the errors at tt fell below 0.1%. The mismatch term of the model still takes the total width, so sigma scales with gate area as before.

What remains: the model scales its corner threshold shift by the total width (a factor 1.012 - 0.084/w), so bit 0 takes 0.81 of the shift and bit 4 almost all of it. At ss_cold and ff_hot this leaves code 1 at +3.4% and -3.7%, code 15 within 0.8% and code 8 within 0.3% (schematic). Code 16 is unaffected, since the reference and bit 4 are equal stacks.
