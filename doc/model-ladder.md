# Stage ladder in the model

One START runs up to three stages, each the same interleaved loop with its own DAC code and injection width, and each ends at its first comparator flip.

| Stage | stage output | DAC code | Width | Pulse limit |
|---|---|---|---|---|
| coarse | 0 | code >> 2 | t_inject << 6 | 255 |
| medium | 1 | floor(7 code / 8) | t_inject << 3 | 255 |
| fine | 2 | code | t_inject | 255 |

The coarse stage stops at a quarter of the code rather than at half. With half, the model at 2.5 times the typical rate carried the cell past the medium code in its last coarse pulse (the read current at the end of the coarse stage reached 1.11 times the medium stage's DAC current at tt, in five mismatch samples). At low currents the read FET's gm/I is near 20/V, against 11.5/V at 100 nA, so a coarse pulse there can more than double the current.

We run the ladder with `make model-ladder`. For each corner and sample the bench simulates the blocks (read curve, mission-mode scale of the read path, read mirror, DAC bits, comparator offset by bisection, and the injection step near the target and in a fresh cell), writes the model's parameters, and then programs a fresh cell to every code from 8 to 31 with the sequencer RTL in Icarus. Each code is then run again with the injection rate multiplied by 2.5. The widths come from tables/t_inject.csv at the corner's VPP and temperature, and t_verify is 16 cycles.

## Results

All figures are from the model, whose parameters come from block simulations with fg_cell, fg_switches and read_mirror extracted and the other blocks from their schematics. The DAC bits take their shares from the single-finger DAC and their scale from the fingered DAC's code 16 (see the note "DAC code errors at the corners came from the model's width scaling"), and the DAC's bit switches are L=4. The runs are the nominal corner and samples 1 to 5 at each corner, 18 runs of 48 programming jobs, made with the two `signoff sim` commands of the make target, each at -j 1.

| Corner | Codes at DONE | Worst programmed error | Most coarse pulses | Most medium pulses | Most fine pulses | Longest programming time |
|---|---|---|---|---|---|---|
| tt, nominal | 24 of 24 | 0.40% | 62 | 56 | 68 | 54.7 ms |
| tt, 5 samples | 24 of 24 each | 0.29 to 0.93% | 58 to 66 | 47 to 56 | 58 to 73 | 50.5 to 57.8 ms |
| ss_cold, nominal | 24 of 24 | 0.22% | 147 | 98 | 122 | 423 ms |
| ss_cold, 5 samples | 24 of 24 each | 0.10 to 0.78% | 132 to 163 | 89 to 110 | 110 to 141 | 380 to 470 ms |
| ff_hot, nominal | 24 of 24 | 0.59% | 28 | 30 | 39 | 11.1 ms |
| ff_hot, 5 samples | 24 of 24 each | 0.51 to 1.18% | 27 to 29 | 27 to 30 | 34 to 39 | 10.3 to 11.4 ms |

Every stage finishes within its limit of 255 pulses, the closest being the ss_cold samples' coarse stage at 163 pulses. With the fingered DAC's bits, bit 0 had read 3.5% above its share at ss_cold, and the worst error there had been 0.87% (nominal) and 1.29% (samples).

At 2.5 times the rate, the read current at the end of the coarse stage is at most 0.53 (tt, samples) of the medium stage's DAC current, and at the end of the medium stage at most 0.930 of the target, so no stage's largest step crosses the next boundary. At ff_hot, whose rate is itself about 1.3 times that of tt, the same runs reach 0.87 and 0.973. All 24 codes still end at DONE in the runs at 2.5 times the rate.

Codes under 8 were not run. Their coarse code is 1 or 0, so a fresh cell starts the fine stage from far below the target, and the fine limit does not cover that at ss_cold.

Not run: the crossing corners, more than five samples a corner, and the 1 nA, 10 nA and 1 uA decades over every code (model_range runs code 16 at each decade).

## Rerun on the circuits of the supply-monitor release

`make model-ladder` was rerun on commit 8be3c18 (model parameters from the schematic and the extracted fg_cell, fg_switches and read_mirror of that commit). Every code from 8 to 31 reached DONE at every corner, nominal and in every sample that ran, also at 2.5 times the rate. Worst error nominal: 0.36% (tt), 0.17% (ss_cold), 0.66% (ff_hot); over the samples 1.09% (tt), 1.01% (ss_cold), 1.35% (ff_hot). Most pulses a stage: 62, 51, 67 (tt), 143, 97, 126 (ss_cold), 28, 28, 39 (ff_hot); longest run 53.9 ms, 412 ms and 10.9 ms nominal. ss_cold sample 1 did not run: its injection-step transient was rejected by the rail check (VREF at 7.0 V at 69 us, a solver failure of the program-bias string), so the target ended with exit status 2. The figures above the heading are from the earlier release.
