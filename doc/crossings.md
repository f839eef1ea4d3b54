# Crossing corners

The sign-off corners pair slow process with cold, low supplies and high resistors and capacitors (ss_cold), and fast process with hot, high supplies and low resistors and capacitors (ff_hot). A block that depends on supply or on its passives in the other direction could pass both and still fail in between. We therefore ran each block's shortest testbench at four corners that break those pairs:

| Corner | Process | Temperature | VDDA | VPP | VDDL | Resistors and capacitors |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss | -40 C | 3.6 V | 5.5 V | 1.98 V | high |
| ff_hot_low_supply | ff | 85 C | 3.0 V | 5.0 V | 1.62 V | low |
| ss_cold_rc_low | ss | -40 C | 3.0 V | 5.0 V | 1.62 V | low |
| ff_hot_rc_high | ff | 85 C | 3.6 V | 5.5 V | 1.98 V | high |

The corners live in their own configuration of recorded sweeps, which includes the sign-off configuration and with it the locked limits, so every row of the specification is judged at these corners as well. `make crossings` runs every testbench below at every corner and fails if any run fails or any row is missed.

## Results

Each figure comes from one nominal run (no mismatch sample) of `signoff sim sweeps/crossings.toml BENCH --corner NAME --samples 0`, as `make crossings` runs it, on the tree of commit 9e9d862. Every figure is from the schematic, except fg_cell, which this configuration simulates from its extracted layout (C only). read_mirror and fg_switches were drawn after that commit, and their layouts are not in these figures.

| Testbench | Figure | Row and limit | ss_cold_high_supply | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| bias_loop | phase margin | bias_loop_phase_margin, ≥ 60° | 97.0° | 86.8° | 89.0° | 91.5° |
| bias_loop | DC loop gain | none | 74.4 dB | 66.0 dB | 74.0 dB | 69.0 dB |
| prog_current | VPP plus VDDA current, mean over a program phase | programming_current, ≤ 60 uA (set at tt) | 17.1 uA | 17.2 uA | 15.5 uA | 18.7 uA |
| prog_current | peak at a switch step | none | 538 uA | 398 uA | 503 uA | 423 uA |
| boot | wrong first decisions, three supply orders, cell ±5% | boot_decision, 0 | 0 | 0 | 0 | 0 |
| boot | DAC current at the strobe against settled | none | -0.03% | -0.07% | -0.12% | -0.06% |
| boot | largest FG shift | none | 0.002 mV | 0.002 mV | 0.002 mV | 0.001 mV |
| boot | VPP back-feed | none | 0.15 uA | 0.09 uA | 0.11 uA | 0.12 uA |
| verify_10n | wrong decisions, ±2%, strobe at 50 us | verify_10n, 0 (set at ss_cold) | 0 | 0 | 0 | 0 |
| dac_match | code 16 against the reference (fingered DAC) | none | +0.010% | -0.002% | +0.000% | +0.002% |
| dac_match | code 1, code 8, code 31 (single-finger DAC) | none | -0.12%, +0.02%, +0.03% | -0.16%, -0.00%, +0.01% | -0.14%, -0.00%, +0.01% | -0.15%, +0.01%, +0.02% |
| dac_match | unit gm/I (single-finger DAC) | none | 4.8 /V | 4.1 /V | 4.8 /V | 4.1 /V |
| dac_match | start-up assist leakage | none | 2.1 pA | 4.6 pA | 1.5 pA | 5.2 pA |
| dac_start | code 16 at 100 us against settled | none | -0.04% | -0.04% | -0.08% | +0.07% |
| level shifter deck | rise and fall delay | none | 3.2 to 3.7 ns, 2.4 to 2.5 ns | not run | 3.0 to 3.4 ns, 2.4 to 2.5 ns | not run |
| level shifter deck | output at power-up | none | 10 to 12 nV (verify state) | not run | 10 to 12 nV (verify state) | not run |
| program | DONE from 90% of 100 nA | program_every_corner, DONE | 1 (45 pulses of 4 cycles) | 1 (20 pulses of 33 cycles) | not run | not run |
| program | programmed error | programmed_error, ±3% | +0.19% | +0.37% | not run | not run |
| program | last-pulse step | last_pulse_step, ≤ 0.5% (set at tt) | 0.24% | **0.53%, over** | not run | not run |
| program | CG headroom | cg_headroom, ≥ 0 mV | 461 mV | 446 mV | not run | not run |
| program | IOUT change when VPP is removed | vpp_removal, ≤ 0.1% | 0.016% | 0.025% | not run | not run |

A row set at one corner (tt or ss_cold) binds nowhere else, so its limit is only a yardstick at these corners. The program runs took 597 s (ss_cold_high_supply) and 255 s (ff_hot_low_supply) of CPU time. Every other run took under a minute.

The loop figures stay inside the spread of the sign-off corners. Run the same way from the same tree, bias_loop gives a phase margin of 90.2° (tt), 96.4° (ss_cold) and 87.2° (ff_hot), with a DC loop gain of 72.2, 76.0 and 65.2 dB, so the lowest gain is still at ff_hot.

The DAC rows come from the schematic DAC after the change that made its assist act only while the gate line falls and gave the bit switches L=4 (see the note "DAC start-up assist held on at a 1 nA reference"). Code 16 and the assist leakage are read from the fingered DAC of the top level, and the other codes and the unit gm/I from the single-finger DAC of the block benches (see the note "DAC code errors at the corners came from the model's width scaling"). The fingered DAC had given code 1 at +3.4% and -3.7% at these corners. dac_match gives exactly the same figures at ss_cold as at ss_cold_rc_low, and at ff_hot as at ff_hot_rc_high, because the DAC has no passives that matter at DC. At the sign-off corners dac_start gives -0.02% (tt), -0.07% (ss_cold) and +0.01% (ff_hot).

## Misses

- **Verify at 10 nA.** In the first round every crossing, and ss_cold as well, gave one wrong decision: with the read current 2% above the target, the latch still decided "below". The start-up assist of the target DAC stayed on at a 10 nA reference and added about 33 nA to the DAC output. After the assist was changed to let go near 3% of the 100 nA point (see the note "DAC start-up assist stays on at a 10 nA target"), the bench makes no wrong decision at any of the four crossings (rerun after that change with `signoff sim sweeps/crossings.toml verify_10n`, with fg_cell, fg_switches and read_mirror from their extracted layouts and the rest from the schematic) or at ss_cold. The other figures in the table come from the tree before that change.
- **Last-pulse step at fast process.** At ff_hot_low_supply the last pulse steps the read current by 0.53% of the target, over the 0.5% that the specification sets at tt. The width table comes from typical-process runs, so fast process gives larger steps. The sign-off corner ff_hot, run the same way from the same tree, gives 0.57%, so this crossing is not the worst case. The programmed error at ff_hot_low_supply stays at +0.37%.

## Not run

- The level shifter deck sets its own temperature (-40 C), its own VDDL (1.62 V) and its own VH (5.0 and 5.5 V). The sign-off command refuses it at the 85 C crossings. At the two -40 C crossings it runs with the corner's process and models but the deck's supplies, so those figures repeat the ss, -40 C case with VH at 5.5 V and the lowest VDDL, which is the harder side of ss_cold_high_supply. A deck that takes {vddl} and {vpp} and leaves the temperature to signoff would cover all four corners.
- The whole program run was made at ss_cold_high_supply and ff_hot_low_supply only, and no testbench was run with mismatch samples.
