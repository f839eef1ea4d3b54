# DAC start-up assist stays on at a 10 nA target

The verify bench at 10 nA makes one wrong decision at ss_cold and at every crossing corner: with the read current 2% above the target, the latch still decides "below". The 100 nA benches are not affected.

Cause: the start-up assist of the target DAC compares a copy of the gate-line current (0.62 IREF, mirrored three times) with a fixed copy of IB (100 nA). At IREF = 100 nA the mirror wins and KICK sits at VSS. At IREF = 10 nA the mirrored copy is only about 19 nA, so KICK stays high and the pull-down draws current from the gate line for as long as the DAC is on. With the matching deck at ss, -40 C, 3.0 V and IREF set to 10 nA, code 16 gives 43.1 nA instead of 10 nA, with KICK at 0.91 V (schematic). At IREF = 1 nA the same deck gives 43.1 nA as well.

We checked that the assist alone is at fault. With its pull-down disconnected in a scratch copy, the verify bench at 10 nA makes no wrong decision at ss_cold or at any of the four crossing corners (schematic, fg_cell extracted).

Fix: not made. Scaling the mirror so that the assist releases at 1 nA would leave the gate line to slew from about 1% of its current on IREF alone, which is the slow start the assist was added to avoid. A fix has to release the assist at a set fraction of IREF rather than of IB, or at a gate-line voltage, and then pass dac_start, boot and both verify benches.
