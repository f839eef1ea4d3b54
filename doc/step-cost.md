# Cost of a switch step

The program transient is three quarters of the CPU time of the sign-off run, so we measured where its time points go before more blocks are extracted. Every figure here is from the program bench at tt with the committed core (fg_cell, fg_switches and read_mirror extracted, the other blocks schematic) and the sequencer in d_cosim.

## Where the points go

At reltol 3e-6 with ngspice's default chgtol of 1e-14, the whole tt run took 121,494 time points for 35 pulses, 3,471 a pulse, and 353 CPU s. A pulse has 12 control steps (five switch pairs each way, the comparator reset and the strobe). Each step cost about 250 points and a quiet microsecond 2.

Within a step, about 200 of the 250 points fall in the 3 ns after the bridge edge, at 5 to 20 ps each. The step walks a cascade of small nodes one after another: the level shifter's two input inverters, its latch, the gate-driver inverter, the switch and the node it moves (the injector drain falls 5 V in 1 ns). About 30 more points cover the servo's settling tail over the next 100 ns, where the step size grows by about 1.3 a point.

The truncation-error test allows each charge an error of reltol times the larger of the charge and chgtol. For the small devices of that cascade the charge is below chgtol, so their floor is reltol x chgtol, which fell from 1e-18 C to 3e-20 C when reltol went from 1e-4 to 3e-6 for the FG's false charge. The cascade was resolved to that floor at every edge, although only the FG needs reltol 3e-6.

## What was tried

Each variant ran the same deck to 260 us (three fine pulses after the two skipped stages). The points are counted from 110 to 257 us, which holds the three fine pulses and one verify more than a whole run's share, so the window reads about 15% above the whole-run figure. The FG step is the mean change between strobes with injection on. The false charge is the same mean with the injection device's alpha set to 0, so it is the solver's own drift in the program bench's conditions (XSPICE devices present, xtrtol 3).

| Variant | Points a pulse | CPU s | FG step (uV) | False charge (uV a pulse) |
|---|---|---|---|---|
| reltol 3e-6, chgtol 1e-14 (before) | 4,084 | 57 | -260.4 | -7.7 |
| bridge edges 0.5 ns instead of 5 ns | 4,058 | 56 | | |
| bridge edges 50 ns | 4,183 | 60 | | |
| 5 fF on each level-shifter input node | 4,098 | 55 | | |
| trapezoidal damping xmu 0.45, 0.4, 0.3 | 4,086 to 4,229 | 71 to 73 | | |
| gear integration | 5,491 | 80 | | |
| xtrtol 7 | 3,160 | 46 | -258.8 | |
| abstol 1e-9 | 3,202 | 41 | -273.5 | |
| reltol 1e-6 | 5,648 | 71 | -256.9 | |
| chgtol 1e-15 | 6,612 | 83 | -278.9 | -22.7 |
| chgtol 1e-13 | 2,289 | 33 | -254.8 | -2.3 |
| chgtol 3e-13 (chosen) | 1,725 | 24 | -249.3 | +3.3 |
| chgtol 1e-12 | 1,237 | 21 | -241.4 | |

The CPU times were taken with other simulations on the machine and only compare the variants.

- The edge rate of the bridges does not matter, and neither does capacitance on the fast nodes: a cascade stage costs about the same number of points whatever its speed, because the allowed error scales with its swing.
- The BSIM4 body networks of the kit's 5 V devices (50 ohm body resistors) ring under the trapezoidal rule at a few body nodes, but damping them with xmu changed nothing, and gear made every step dearer.
- abstol trades points for a larger false charge (+13 uV a pulse against the step), so it was dropped.
- chgtol moves the points as expected. Once each run's false charge is taken off, the injected step is the same, 252.5 to 252.7 uV, at 1e-14, 1e-13 and 3e-13. At 1e-15 it is 256.2 uV, so the finest setting is not the most accurate: every extra point adds its Newton residual to the FG.

## Result

The sign-off configuration runs at reltol 3e-6 with chgtol 3e-13, which puts the floor back at 9e-19 C, where reltol 1e-4 had it. reltol still sets the Newton tolerance that governs the FG's false charge, and that charge fell from -7.7 to +3.3 uV a pulse (3.0% to 1.3% of the step).

Whole tt run: 54,343 points for 37 pulses, 1,469 a pulse, 173 CPU s, against 3,471 a pulse and 353 s before. DONE came two pulses later, because the false charge that had added about 3% to every step is gone, and the programmed error moved from +0.12% to +0.27%, within one step (0.29%). solver_drift with the new setting: 0.04% (tt), 0.22% (ss_cold), 0.91% (ff_hot) against 1.20, 0.95 and 1.65% before.
