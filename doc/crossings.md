# Crossing corners

The sign-off corners pair slow process with cold, low supplies and high resistors and capacitors (ss_cold), and fast process with hot, high supplies and low resistors and capacitors (ff_hot). A block that depends on supply or on its passives in the other direction could pass both and still fail in between. We therefore ran each block's shortest testbench, and the program bench at two of them, at four corners that break those pairs:

| Corner | Process | Temperature | VDDA | VPP | VDDL | Resistors and capacitors |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss | -40 C | 3.6 V | 5.5 V | 1.98 V | high |
| ff_hot_low_supply | ff | 85 C | 3.0 V | 5.0 V | 1.62 V | low |
| ss_cold_rc_low | ss | -40 C | 3.0 V | 5.0 V | 1.62 V | low |
| ff_hot_rc_high | ff | 85 C | 3.6 V | 5.5 V | 1.98 V | high |

The corners live in their own configuration of recorded sweeps, which includes the sign-off configuration and with it the locked limits, so every row of the specification is judged at these corners as well. `make crossings` runs every testbench below at every corner and fails if any run fails or any row is missed.

## Results

Each figure comes from one nominal run (no mismatch sample) of `make crossings` on the tree of commit 8be3c18 (the circuits of this release), with fg_cell, fg_switches and read_mirror from their extracted layouts (C only) and every other block from its schematic. Every row of the specification that these benches carry was met at every crossing, and the target ended without a failed run.

| Testbench | Figure | Row and limit | ss_cold_high_supply | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| bias_loop | phase margin | bias_loop_phase_margin, ≥ 60° | 96.9° | 86.8° | 88.9° | 91.4° |
| prog_current | VPP plus VDDA current, mean over a program phase | programming_current, ≤ 60 uA (set at tt) | 20.3 uA | 20.6 uA | 18.2 uA | 22.7 uA |
| boot | wrong first decisions, three supply orders, cell ±5% | boot_decision, 0 | 0 | 0 | 0 | 0 |
| boot_10n | wrong first decisions at the 10 nA decade | boot_10n, 0 | 0 | 0 | 0 | 0 |
| verify_10n | wrong decisions, ±2%, strobe at 50 us | verify_10n, 0 (set at ss_cold) | 0 | 0 | 0 | 0 |
| vddl_brownout | worst FG shift, VDDL held at 0.6 to 1.5 V, fine steps | vddl_brownout, ≤ 1 | 0.061 | 0.223 | 0.128 | 0.099 |
| vddl_brownout | VDDL trip, falling and rising | vddl_trip_low ≥ 1.2 V, vddl_trip_high ≤ 1.55 V | 1.371, 1.375 V | 1.324, 1.327 V | 1.371, 1.375 V | 1.324, 1.327 V |
| vdda_loss | FG shift, VDDA lost in a coarse pulse, fine steps | vdda_loss, ≤ 1 | 0.274 | 0.136 | 0.044 | 0.663 |
| vdda_loss | FAIL raised | vdda_loss_fail | 1 | 1 | 1 | 1 |
| mission_idle | VDDA current beyond IBIAS and IOUT | mission_idle, ≤ 1 uA | 0.78 uA | 0.64 uA | 0.50 uA | 0.92 uA |
| dac_match | code 16 against the reference; code 1 | none | +0.010%; -0.12% | -0.005%; -0.17% | -0.001%; -0.14% | +0.001%; -0.15% |
| dac_match | start-up assist leakage | none | 4.9 pA | 4.3 pA | 3.1 pA | 6.1 pA |
| dac_start | code 16 at 100 us against settled | none | -0.31% | -0.44% | -0.30% | -0.36% |
| program | DONE from 90% of 100 nA | program_every_corner, DONE | 1 (53 pulses of 4 cycles) | 1 (21 pulses of 34 cycles) | not run | not run |
| program | programmed error | programmed_error, ±3% | +0.14% | +0.10% | not run | not run |
| program | last-pulse step | last_pulse_step, ≤ 0.5% (set at tt) | 0.20% | 0.49% | not run | not run |
| program | CG headroom | cg_headroom, ≥ 0 mV | 466 mV | 442 mV | not run | not run |
| program | IOUT change when VPP is removed | vpp_removal, ≤ 0.1% | 0.018% | 0.027% | not run | not run |

A row set at one corner (tt or ss_cold) binds nowhere else, so its limit is only a yardstick at these corners. The program runs took 1,298 s (ss_cold_high_supply) and 789 s (ff_hot_low_supply) of CPU time, with other runs on the machine.

The first run of this release's crossings, before the benches held the well on VDDA for the operating point, found false operating points of the program-bias string in boot_10n (ss_cold_rc_low, ff_hot_rc_high) and verify_10n (ss_cold_rc_low), which the benches' own check rejected; the table is from the rerun.

## Not run

- The level shifter deck sets its own process, temperature, VDDL and VH, so the crossings do not run it; `make smoke` runs it in CI at ss and -40 C.
- The whole program run was made at ss_cold_high_supply and ff_hot_low_supply only, and no testbench was run with mismatch samples.
