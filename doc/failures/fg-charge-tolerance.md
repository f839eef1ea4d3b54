# Switching transients added charge to the floating gate

With the configuration at reltol 1e-3, the typical-corner program transient reached DONE after 5 pulses with a last step of 3.7% of target. The FG read voltage fell 2.8 mV a pulse, where the width table (10 cycles at about 25 uV) asks for about 0.27 mV.

Cause: the FG only holds charge, so every Newton tolerance at a time point with large capacitive current (the well, control-gate and drain steps move the FG by up to 1.5 V each pulse) leaves a little charge behind. About a dozen such steps each pulse add up. Over the first 100 us of the run the FG step per pulse was 0.37 mV at reltol 1e-4, 0.28 mV at 1e-5 and 0.26 mV at 1e-6.

Fix: the configuration and the width table run at reltol 1e-4, which keeps the run time near 11 minutes at tt. The remaining error, about 40% of a step, acts like extra injection, so the loop still stops on the simulated read current, and the last step it reports is on the high side. A tighter tolerance doubles the run time and is left for a run outside CI.
