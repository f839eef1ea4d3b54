# DAC start-up assist stays on at a 10 nA target

The verify bench at 10 nA makes one wrong decision at ss_cold and at every crossing corner: with the read current 2% above the target, the latch still decides "below". The 100 nA benches are not affected.

Cause: the start-up assist of the target DAC compares a copy of the gate-line current (0.62 IREF, mirrored three times) with a fixed copy of IB (100 nA). At IREF = 100 nA the mirror wins and KICK sits at VSS. At IREF = 10 nA the mirrored copy is only about 19 nA, so KICK stays high and the pull-down draws current from the gate line for as long as the DAC is on. With the matching deck at ss, -40 C, 3.0 V and IREF set to 10 nA, code 16 gives 43.1 nA instead of 10 nA, with KICK at 0.91 V (schematic). At IREF = 1 nA the same deck gives 43.1 nA as well.

We checked that the assist alone is at fault. With its pull-down disconnected in a scratch copy, the verify bench at 10 nA makes no wrong decision at ss_cold or at any of the four crossing corners (schematic, fg_cell extracted).

Fix: the assist now compares six times XSEN's copy with a tenth of IB, drawn by ten XGB-sized pFETs in series (about 10 nA), so it lets go near 3% of the 100 nA operating point instead of near 54%. On the schematic at ss_cold the matching deck now gives code 16 within 0.06% of a 10 nA reference with KICK at 7 mV, the start-up deck gives code 16 within +0.02% (tt), +0.045% (ss_cold) and -0.057% (ff_hot) of its settled value 100 us after VDDA settles, the verify bench at 10 nA makes no wrong decision at ss_cold, and boot makes none at the three sign-off corners. The static cost is the mirror's six copies, about 370 nA at a 100 nA reference.

At a 1 nA reference the assist still stays on (code 16 gives 1.87 nA at ss_cold), so the stretch row at 1 nA misses and is listed. Releasing at a tenth of that level would take a hundred XGB-sized devices in series or a mirror of sixty, which costs several microamps at the 1 uA decade.
