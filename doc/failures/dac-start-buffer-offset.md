# DAC start-up buffer offset at the first strobe

The start-up buffer that drives the DAC's gate line from the reference while the window is open had an input pair of w=1 l=2. At the 10 nA decade its offset went into LINE, and the DAC current at the first strobe 100 us after the supplies read a sigma of 12.5 to 13.9% over 8 mismatch samples at the three corners (range -13.6 to +23.7%), far more than the boot decision's margin.

Cause: the buffer copies PIN to LINE with the pair's offset, and LINE holds it until the window closes. The spread fell by about a factor of four when the pair's gate area grew 128 times, less than the factor of eleven that the pair's offset alone would give; the rest was not traced to a device, and variants with a larger load or a larger pair were not finished.

Fix: the pair is w=16 l=16. The same deck over the same 8 samples gives a sigma of 2.8 to 3.1% (range -3.2 to +6.2%), and the nominal start-up at 100 nA moves by -0.30 to -0.37%, with dac_match unchanged (schematic DAC). This is still more than the boot decision's margin for the worst samples, so boot at the 10 nA decade over mismatch stays open in signoff/pending (boot_over_mismatch).
