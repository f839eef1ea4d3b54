# One ss_cold mismatch sample stops on a time step

In the second whole sign-off run, two mismatch samples of the program bench at ss_cold failed at a switch step (schematic, reltol 1e-4). Sample 4 stopped 627 us into the transient with "Timestep too small" at node xtop.xsw.gwp2, the gate of the well switch to VDDA. Sample 2 accepted time points at 2280.001 us, on the clock edge that steps the well to VPP, with the FG at -15 V and the CG at -11 V. Its FG came out 6.7 V lower than it went in, and the run had not reached DONE after 134 pulses. No device of the cell can move that charge, so both are solver failures.

## Reruns of the failing circuit

We regenerated the ss_cold program decks of samples 2 and 4 from the circuit of that run (517-device DAC, 4 um VDDA well switch, no gate-driver loads, Iref2 always on, reltol 1e-4) and ran them with ngspice alone, one thread each. Each variant changes one thing against the generated deck. All figures are from the schematic.

| Sample | Variant | Simulated | Outcome | CPU |
|---|---|---|---|---|
| 4 | as generated | 36 us | FAIL from the sequencer at the first verify | 9 s |
| 4 | 1 fF to VSS on the ten gate-driver nodes | 36 us | same | 9 s |
| 4 | reltol 5e-6 | 36 us | same | 13 s |
| 4 | FG start moved to 90 nA | 850 us, stopped | 14 pulses, no time-step failure, FG, CG and VWP within the rails | 200 s |
| 4 | FG start moved, 1 fF gate loads | 850 us, stopped | same | 195 s |
| 2 | as generated | 2731 us | DONE after 45 pulses, within the rails | 617 s |
| 2 | 1 fF gate loads | 2731 us | DONE after 45 pulses, within the rails | 606 s |
| 2 | reltol 5e-6 | 1280 us, stopped | no time-step failure, waveform not written | 685 s |

Sample 4 fails at once because its program deck starts at 103.6 nA, above the 100 nA target. The calibration deck of the same sample had set 90.0 nA with the same FG voltage. The program decks of the other runs start at 87.1 nA (nominal), 80.9 nA (sample 1) and 91.1 nA (sample 2). The nominal offset is small, so the spread suggests that the two decks of one sample do not see the same mismatch. We have not checked whether the current program bench shows the same difference.

Neither failure repeats. Sample 2 now needs 45 pulses where the failing run needed more than 134, so today's decks of that circuit do not reproduce the conditions of the failing run. The variants therefore cannot tell which change removed the blow-up. They show only that this circuit passes 45 switch steps (sample 2) and 14 switch steps (sample 4 from a 90% start) at reltol 1e-4 without the gate loads. The wider XSWP2 was not tried, and reltol 5e-6 was not run past 1.28 ms.

Cause: not established. The step failed during a switch transition, where the d_cosim shim also reports time reversals. Every rerun that passed a switch step reports such reversals without failing.

## Fix in the current circuit

The current circuit has the 8 um VDDA well switch, Iref2 gated by the well control and the fingered-stack DAC, its gate-driver nodes carry the capacitance extracted from the drawn fg_switches (about 2.5 fF each), and the sign-off runs at reltol 5e-6. Its ss_cold program runs (nominal and five samples, with 1 fF estimated gate loads, schematic fg_switches and read_mirror, extracted fg_cell) all reached DONE after 51 to 65 pulses with errors of +0.02 to +0.65%. Every record passed the rail, supply and step-spread checks. The DAC change moves every mismatch draw, so this shows that the current circuit runs clean, not which change removed the failure.

The program bench fails any run in which FG, CG or VWP leaves the supplies by more than 0.7 V, naming the node and the time, so a return of the blow-up cannot pass as a measured record.
