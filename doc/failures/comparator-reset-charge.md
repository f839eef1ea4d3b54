# Comparator offset from unequal reset charge

The comparator's offset deck (benches/cmp_offset.sp, schematic comparator, SUM loaded with 50 fF for the DAC and mirror outputs) gave a systematic offset of +127 pA at tt with the 100 nA timing and +43 pA with the 10 nA timing, and every one of 20 mismatch samples was positive. With no load on SUM the same deck gave 20 pA, and with 100 fF 236 pA.

Cause: SUM and REF are reset by equal switches, but SUM also carries the DAC and mirror outputs, about 50 fF beyond REF's 89 fF. The reset charge therefore steps SUM less than REF, which the latch reads as about 15 mV, or 2 fC of input.

Fix: a 5 x 5 um MIM capacitor (about 50 fF) on REF. Without mismatch the offset is now 27 pA (tt), 17 pA (ss_cold) and 37 pA (ff_hot) with the 100 nA timing, and 9, 6 and 13 pA with the 10 nA timing.

The fix moves the centre of the spread, not its width. Over 100 samples at tt the standard deviation is 96 pA with the capacitor and 89 pA without it (mean +44 and +142 pA). Twenty samples are too few to compare widths: the first twenty draws of the old circuit gave 52 pA, and adding the capacitor ahead of the latch in the netlist changes which draws the latch devices get, so its first twenty gave 106 pA.
