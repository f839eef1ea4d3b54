# Solver drift over the first program phase at tt

The first whole run with the drawn core missed the solver_drift row at tt: 5.41% of the fine step against 5%. The first program phase moved the FG by -14.4 uV with injection off, and the next three by -6.0 to -6.8 uV. ss_cold and ff_hot gave 1.46% and 2.32%. The run was at reltol 5e-6, with fg_cell, fg_switches and read_mirror extracted.

Two reruns at tt separated the causes:
- An extra program phase and verify ahead of the measured ones, or 100 cycles of waiting before the first verify, left the first measured phase at -14.4 uV. It is not a start-up transient of the circuit.
- The FG's neighbours (NS, CG, DI, DB and the read drain) sit at the same voltages at every strobe within a few microvolts, so the FG's charge itself changed. With injection off, only the integrator can do that.

Fix: reltol 3e-6 for every transient of the sign-off configuration and for the width table. The same run gave -2.9 to -3.1 uV a phase at tt (1.17%), with no phase standing out. The width table at 3e-6 keeps the cycle counts of the three sign-off corners and moves the FG step a cycle by 2.4% or less.
