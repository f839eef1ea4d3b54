# DAC code errors at the corners came from the model's width scaling

The model ladder's larger errors at ss_cold, the DAC rows of the crossing table and the model's DAC bits all showed code 1 at +3.4% (ss_cold) and -3.7% (ff_hot), while code 16 matched the reference.

Cause: the kit scales its corner Vth shift by an instance's total width, (-0.012·7/w + 1.012). Bit k is one stack of 2^k fingers, so the 16-finger reference and bit 4 (w 6.72) take 0.9995 of the shift and bit 0's single finger 0.812. Against 16 single-finger stacks, which give 6.251 nA at every corner, bit 0 reads +3.6% at ss, -40 C and -2.9% at ff, 85 C. Every finger of silicon sees the same shift, so this is a simulation artefact.

Fix: spice/target_dac_unit.spice holds a second DAC for block benches alone, with the same cascode bias, steering and assist, whose reference is 16 single-finger stacks and whose bit k is 2^k single-finger stacks, each its own instance. dac_match reads every code but 16 and the unit's gm/I from it, and the model takes each bit's share from it and the scale from the fingered DAC's code 16. The whole circuit keeps the fingered DAC, which costs 93 MOSFETs against 517, and the program transient runs at code 16, where the artefact cancels. The variant sits in its own file because the sign-off command writes into a bench's netlist only the listed cells and the subcircuits they use, and the benches include it by name.

With the unit DAC and the bit switches at L=4 (see the note "DAC start-up assist held on at a 1 nA reference"), code 1 reads -0.14% (tt), -0.14% (ss_cold) and -0.15% (ff_hot), and code 8 and code 31 are within 0.03% (schematic).
