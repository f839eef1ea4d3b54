# ss_cold program runs failed on a transient singular matrix

In the first whole sign-off run, the program bench failed at ss_cold and in its mismatch samples with "singular matrix". The nominal run had in fact reached DONE after 62 pulses, with IOUT 0.92% above target and a last step of 0.21%.

Cause: three times in the 3.7 ms transient ngspice printed "Warning: singular matrix: check node xtop.ns" and cut the time step, as it does when a Newton iteration fails. NS is joined to the well only through the xhigh_po resistor, whose voltage-dependent body the solver handles badly at -40 C. The bench took any line with "singular matrix" as a failed run.

Fix: the bench counts these transient retries (singular_matrix_retries) as it counts the d_cosim time reversals, and fails only on an error that stops the run ("Timestep too small", an aborted simulation or any other error line) or on a false operating point. Unit tests in tests/test_fgbench.py hold both cases.
