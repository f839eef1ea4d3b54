# kud-fgtrim datasheet

kud-fgtrim is a one-time-programmable current trim for SKY130. It stores a trim as charge on the floating gate (FG) of a pFET cell and delivers it in mission mode as a sunk current at IOUT, 100 nA for code 16 with a 100 nA reference. A production tester programs it through the sequencer fgtrim_seq by pulsed hot-electron injection, each pulse followed by a verify in which a current comparator checks the read current against a 5-bit target DAC. Programming needs the 5.0 to 5.5 V program pin, and charge can only be added, so a cell that overshoots cannot be lowered.

The cell's injector, bias and read pFETs (g5v0d10v5) share one poly gate with a cap_mim_m3_1 control capacitor. While programming, the well is on VPP and an OTA servoes the control gate so that the bias FET carries a fixed current through a res_xhigh_po degeneration. This holds the FG at the same voltage below VPP whatever its charge, so every pulse of a given width adds about the same charge. In verify and mission mode every FG terminal sits at VDDA, and the read current flows through a cascode and a common-centroid mirror to the comparator (verify) or to IOUT (mission).

## Pins

| Pin | Domain | Function |
|---|---|---|
| VPP | 5.0 to 5.5 V while programming, else 0 V or VDDA | injection supply |
| VDDA | 3.0 to 3.6 V | read path, DAC, comparator, mission mode |
| VDDL | 1.62 to 1.98 V | logic and level-shifter inputs |
| VSS | 0 V | ground |
| IREF | sunk from the pin | DAC reference, 100 nA for the 100 nA decade (code 16 gives IREF) |
| IBIAS | sunk from the pin | bias reference, 1 uA |
| IOUT | 0.5 V to VDDA - 0.5 V | programmed current, sunk, mission mode |

The sequencer's pins, all on VDDL:

| Pin | Direction | Function |
|---|---|---|
| clk | in | tester clock, 1 MHz |
| rst_n | in | reset, asserted at once and released on a clock edge; the switches leave the program state in reverse order |
| test_en | in | low forces the mission state at once, with or without a clock, and abandons a run |
| start | in | a rising edge starts a run; ignored during a run |
| code[4:0] | in | target code |
| t_inject[7:0] | in | fine injection width in clock cycles |
| t_verify[7:0] | in | integration time in clock cycles |
| done, fail | out | result of the last run |
| stage[1:0] | out | stage running or last run (0 coarse, 1 medium, 2 fine) |
| count[7:0] | out | pulses of the stage shown on stage |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VPP while programming | 5.0 | 5.25 | 5.5 | V |
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 25 | 85 | C |
| Tester clock | | 1 | | MHz |
| IREF (100 nA decade) | | 100 | | nA |
| IBIAS | | 1 | | uA |

## Programming

1. Power VDDA and VDDL with test_en and rst_n low. The switches are in the mission state from power-up.
2. Run the clock, release rst_n, and wait at least five clocks before START (two for the reset synchroniser and three for the START synchroniser).
3. Raise test_en and apply VPP. Set code, t_inject from the width table for VPP, temperature and target decade, and t_verify for the decade.
4. Pulse start for at least two clocks, and wait for done or fail.
5. Remove VPP (0 V or VDDA) and take test_en low. IOUT then carries the programmed current.

One START runs up to three stages. Each opens with a verify, injects with its own width and DAC code, and stops at its first comparator flip. A coarse or medium stage whose first verify flips is skipped, so a cell already near its target goes straight to the fine stage.

| Stage | DAC code | Width | Pulse limit |
|---|---|---|---|
| coarse | code >> 2 | t_inject << 6 | 255 |
| medium | floor(7 code / 8) | t_inject << 3 | 255 |
| fine | code | t_inject | 255 |

A pulse steps the switches into the program state one clock a step (read drain and DAC steering, control gate, well, bias drain, two clocks of servo settling, injector drain), injects, and steps back in the reverse order. A verify resets the comparator for 4 cycles, integrates for t_verify cycles and strobes.

| Result | Meaning |
|---|---|
| done, stage 2 | the fine stage's comparator flipped after pulses in this run |
| fail, stage 2, count 0 | nothing was injected: the cell was at or above its target |
| fail, stage s, count 255 | stage s reached its pulse limit |
| neither | the run was abandoned by rst_n or test_en low |

### Widths and verify times

t_inject comes from tables/t_inject.csv, which gives the width for a 0.3% read-current step at the target on typical process. At 100 nA:

| VPP | -40 C | 25 C | 85 C |
|---|---|---|---|
| 5.0 V | 40 | 37 | 34 |
| 5.25 V | 11 | 11 | 10 |
| 5.5 V | 4 | 4 | 4 |

The table also holds the 1 nA, 10 nA and 1 uA decades (at 5.25 V and 25 C: 6, 7 and 59 cycles). t_verify is 16 cycles at 100 nA and 1 uA, 46 at 10 nA and 196 at 1 nA.

### Code range and programming time

A fresh cell reaches DONE at every code from 8 to 31 at every corner in the model, nominal and five mismatch samples each (doc/model-ladder.md). Codes under 8 start the fine stage far below their target and are not covered from a fresh cell.

| Corner | From a fresh cell, codes 8 to 31 (model) | From 90% of 100 nA (transistors) |
|---|---|---|
| tt | 50 to 58 ms | PROGRAM_TT |
| ss_cold | 370 to 455 ms | PROGRAM_SS |
| ff_hot | 10.4 to 11.4 ms | PROGRAM_FF |

## Results

Source says whether a figure comes from the model, the schematic or the extracted layout. "Extracted core" means fg_cell, fg_switches and read_mirror extracted from their layouts (capacitance only) and every other block from its schematic. The corners are tt (25 C, VDDA 3.3 V, VPP 5.25 V), ss_cold (ss, -40 C, 3.0 V, 5.0 V, high resistance and capacitance) and ff_hot (ff, 85 C, 3.6 V, 5.5 V, low resistance and capacitance). CI is `.ci/run` on a clean clone, which runs `signoff run` on every configuration.

RESULTS_TABLE

### Notes on the results

- The comparator offset is untrimmed and comes from 20 mismatch samples of the comparator alone, with its input fed by a bench current and 50 fF standing for the DAC and mirror outputs. doc/read-path-figures.md gives the method.
- The noise of the 10 nA verify decision is an estimate from .noise of the read path at the 10 nA point, weighted for one 46 us integration. ngspice has no periodic noise analysis and its devices are silent in a transient, so no transient bench shows it.
- The read current follows temperature strongly with the charge held, because the read FET sits at a fixed gate voltage in moderate inversion. A trim must be programmed at the temperature at which its current matters.
- At a 1 nA reference the DAC's start-up assist stays on and code 16 gives about 2.9 times IREF at tt (model_range), so the 1 nA decade is not usable.

## Curves

![Read curve](datasheet/read_curve.png)

![Programming a fresh cell](datasheet/fresh_program.png)

![Stage ladder](datasheet/stage_ladder.png)

| fg_cell | fg_switches | read_mirror |
|---|---|---|
| ![fg_cell](layout/fg_cell.png) | ![fg_switches](layout/fg_switches.png) | ![read_mirror](layout/read_mirror.png) |

The curves come from `make model-ladder` (nominal runs) and `make plots`, the layouts from `make layout-plots`.
