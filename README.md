# kud-fgtrim

kud-fgtrim is a one-time-programmable analog trim cell for SKY130. A microcontroller uses it in place of fuses to hold bias and reference trims. The trim is charge on a pFET floating gate (FG), programmed by pulsed hot-electron injection interleaved with verify until the cell's read current matches a target from a 5-bit DAC. A SystemVerilog sequencer runs the loop for a production tester in up to three stages (coarse, medium and fine), so a fresh cell programs to any code from 8 to 31 in one START, and in mission mode the same read path delivers the programmed current at IOUT. The main figure is a programmed current within ±3% of a 100 nA target. A real-number SystemVerilog model of the cell, read path and comparator, with its parameters from block simulations, runs the same sequencer RTL over the whole range.

The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 VPP ─┬─[supply_monitor: VHI selector, VDDL and VDDA monitors]── VHI (switch wells, VPP-rail shifters, OTA wells)
 VDDA ┤                                  │ VDDL_LOST: every level shifter to the mission state
 VDDL ┘                                  └ SUPPLY_OK ──────────────────────────────────────────┐
  │          [prog_bias]──(−)[ota]──┐        tracking while the servo loop is open              │
  │           R_deg, R_ref     out  │                                                           │
 [fg_switches]──VWP──┐   NS         CG                                                          │
  │        ┌─────────┴──[fg_cell]───┤        injector, bias and read pFETs on one gate,         │
 VDDA      │ injector   bias   read │        cap_mim_m3_1 control capacitor                     │
  │        │   D          D      D  │                                                           │
  │        │   └VSS(prog) └VDDA  └──[read_mirror]──┬── IOUT (mission)                           │
  │        │                         cascode       └──►[current_comparator]──► CMP_OUT          │
  │  [target_dac] ◄── IREF, CODE[4:0]; start-up buffer ──►┘     ▲                               │
  │  [bias_gen] ◄── IBIAS (1 uA)                                 │ CMP_RST, CMP_CLK              │
 VDDL ─[level_shifter] x 15 ◄── phase controls, TEST_EN ◄── [fgtrim_seq] ◄── CLK, RST_N, TEST_EN, START, CODE ◄┘
```

fg_cell, fg_switches and read_mirror are drawn in Magic (layout/draw.tcl) from the kit's device generators. The rest of the circuit is schematic. With test_en low (mission mode) the OTA, program bias, DAC, comparator and second reference are off, and the part draws under 1 uA from VDDA beyond IBIAS and IOUT.

| fg_cell | fg_switches | read_mirror |
|---|---|---|
| ![fg_cell](doc/layout/fg_cell.png) | ![fg_switches](doc/layout/fg_switches.png) | ![read_mirror](doc/layout/read_mirror.png) |

## Results

**Latest CI run (this release).** `.ci/run` on a clean clone of commit 490a387 with an empty HOME ended `SIGNOFF PASS` in every configuration (fgtrim: 30 of 30 rows met, 5 of 5 planted faults caught; fg_cell with its own fault, fg_switches and read_mirror DRC-clean and LVS-matched), in **47.5 minutes of wall time and 286 CPU minutes on 8 cores: over CI's budget of 30 minutes and 200 CPU minutes.** (The same CI on commit cc5d06e, which differs from this one in documents only, took 71.2 minutes and 440 CPU minutes.) The cause is the size of the simulated core: the supply monitor, the mission-mode switches, the level shifters' VDDL_LOST hold and the DAC start-up buffer took the top level from 293 to 453 MOSFETs, and a time point of the program transient now costs 1.85 times as much (same deck cut to 150 us, old and new circuit run side by side). Device bypass, which would have cut it by 2.4 times, raised solver_drift at tt from 0.35% to 4.6% of a fine step and was not taken. This run is not yet within budget. Its figures, from the extracted fg_cell, fg_switches and read_mirror and the schematic of every other block: programmed_error -0.36 to +0.59% over 15 values; last_pulse_step 0.29%; model_pulse_count -2.8%; model_range worst 2.50%; solver_drift 0.40 to 0.61%; vpp_removal 0.019 to 0.039%; cg_headroom 449 to 460 mV; vpp_tied at most 0.0069%; test_en_fall at most 0.0034%; vddl_loss at most 0.18 fine step; vddl_brownout 0.096 to 0.133 fine step with the VDDL trip at 1.324 to 1.371 V falling and 1.327 to 1.375 V rising; vdda_loss 0.015 to 0.83 fine step with FAIL raised; vddl_dip 0.012 to 0.43 fine step with FAIL raised; boot_10n 0 errors; mission_idle 0.50 to 0.92 uA; bias-loop phase margin 87.1 to 96.3 degrees; programming current 20.2 uA; sequencer slack +0.556 ns (slow) and +0.159 ns (fast). read_mirror is 1240 um² after its bias pFET was lengthened. The tables below are from the CI run of the previous release (commit fdf67b4) and have not yet been rewritten with these figures.

Every transistor figure below comes from ngspice 45 with the sky130A models. fg_cell, fg_switches and read_mirror are simulated from their extracted layouts (Magic, capacitance only) and every other block from its schematic; the "Source" column says which, and which figures come from the model. Unless a row names another run, the figures come from one whole run of `.ci/run` on a clean clone of commit fdf67b4 (`signoff run` on signoff/fgtrim.toml and the three block configurations, reltol 3e-6 and chgtol 3e-13), with an empty HOME and the locked limits beside the clone: every configuration ended `SIGNOFF PASS`, in 28.5 minutes of wall time on 8 cores. A whole run of commit 0452f95, which moves the benches' rail checks into one shared function, passed as well in 25.8 minutes with the same values in every row. The run of commit 9759922, with the earlier selector drivers and without the string check, passed in 26.0 minutes.

| Row | Limit | Result | Corners and samples | Source | Status |
|---|---|---|---|---|---|
| Whole circuit programs from 90% to DONE, typical | DONE | DONE after 36 pulses | tt | extracted core | met |
| Whole circuit programs from 90% to DONE | DONE | DONE after 33 to 39 (tt), 59 to 80 (ss_cold), 19 to 21 (ff_hot) pulses, the coarse and medium stages skipped after one verify each | 3 corners, nominal and 5 samples | extracted core | met |
| Programmed error, 100 nA, VPP removed before IOUT is read | ±3% | -0.08 to +0.77% (tt), -0.13 to +0.77% (ss_cold), +0.10 to +0.73% (ff_hot) | 3 corners, nominal and 5 samples | extracted core | met |
| Last-pulse step at 100 nA | ≤ 0.5% | 0.29% | tt | extracted core | met |
| Verify at 10 nA, ±2%, strobe 50 us after the read drain returns | 0 errors | 0 | ss_cold | extracted core | met |
| Read disturb, 100 read phases at 85 C, 3.6 V | < 1 mV | 0.0000007 mV at most (0.00007 mV before the injection-off run is subtracted) | 3 corners | extracted core | met |
| Program-bias loop phase margin | ≥ 60° | 90.1° (tt), 96.3° (ss_cold), 87.1° (ff_hot); DC loop gain 72, 76, 65 dB | 3 corners | schematic (k = 0.9 in the deck) | met |
| Programming current, VPP plus VDDA, whole program phase | ≤ 60 uA | 18.8 uA (peak 414 uA at a transition) | tt | extracted core | met |
| Model pulse count from 90%, against the transistors | ±10% | 36 against 36, 0% | tt | model against extracted core | met |
| Boot decision, strobe 100 us after the supplies settle, cell ±5%, three supply orders | 0 errors | 0; DAC current at the strobe within 0.06% of settled | 3 corners | extracted core | met |
| Sequencer bench around the model | 0 failures | 0 of 304 checks | RTL | RTL and model | met |
| Reset test in Icarus | 0 unknown outputs | 0, four power-up cases from all X | RTL | RTL | met |
| Routing on sky130_fd_sc_hd | 0 violations | 0 | flow | OpenROAD | met |
| Worst slack with a 5% derate, slow and fast | ≥ 0 ns | +0.619 ns (ss_100C_1v60), +0.162 ns (ff_n40C_1v95) | flow | OpenROAD | met |
| Model, fresh cell, 1 nA to 1 uA (stretch) | ±3% | worst 1.15% (tt) and 2.53% (ss_cold) at 1 uA, 0.47% (ff_hot) at 10 nA; 1 nA: -0.15, -0.58, +0.30% | 3 corners | model | met |
| Verify at 1 nA, ±5%, 200 us (stretch) | 0 errors | 0 | 3 corners | extracted core | met |

The project's own rows:

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| FG drift per program phase with injection off (solver_drift), against the fine step | ≤ 5% | 0.35% (tt), 0.04% (ss_cold), 0.49% (ff_hot) | 3 corners | extracted core | met |
| IOUT change when VPP is removed after DONE (vpp_removal) | ≤ 0.1% | 0.019 to 0.033% nominal, 0.017 to 0.038% over the samples | 3 corners | extracted core | met |
| CG headroom, VPP less the highest CG while injecting (cg_headroom) | ≥ 0 mV | 453 to 464 mV (419 to 535 mV over the samples) | 3 corners | extracted core | met |
| IOUT with VPP tied to VDDA against VPP at 0 V, after DONE (vpp_tied) | ≤ 0.1% | 0.0003% (tt), 0.0009% (ss_cold), 0.0003% (ff_hot); at most 0.0034% over the samples | 3 corners | extracted core | met |
| FG shift after VDDL falls in a coarse pulse, VPP held 1 ms (vddl_loss), in fine steps | ≤ 1 | 0.052 (tt), 0.011 (ss_cold), 0.256 (ff_hot); switches in the mission state 0.59, 0.45, 0.70 us after VDDL starts to fall | 3 corners | extracted core | met |
| fg_cell: FG capacitance to VSS (fg_to_vss) | ≤ 0.5 fF | 0.063 fF; k 0.920 (tt), 0.940 (ss_cold), 0.903 (ff_hot) | 3 corners | extracted fg_cell | met |
| read_mirror: SUM current within 0.2% of final after the read drain returns, 10 nA (mirror_recovery) | ≤ 5 us | 2.55 (tt), 2.05 (ss_cold), 3.10 (ff_hot) us | 3 corners | extracted read_mirror | met |
| fg_switches: smallest break-before-make gap over the five pairs (break_before_make) | ≥ 0 ns | 3.91 (tt), 3.40 (ss_cold), 4.17 (ff_hot) ns | 3 corners | extracted fg_switches | met |

The drawn blocks pass DRC (KLayout and Magic, zero errors) and LVS (netgen): fg_cell 776 um², fg_switches 18,821 um² (with a 30 x 30 um reservoir capacitor on VHI), read_mirror 1141 um².

Three figures the sign-off run does not judge are still open and stand in `signoff/pending`: VHI leaves max(VPP, VDDA) by up to 51.7 mV at ff_hot for tens of ns while the selector changes side in a slow sweep (`make vpp-sweep`, against 50 mV), up to 126 uA passes between VPP and VDDA for about 100 ns on a 4 V/us VPP edge (`make vpp-edges`), and the read mirror's output differs by 0.12 to 0.18% between verify and mission against the plan's 0.1% budget.

Five planted faults, each a patch applied to a copy, are caught in the same run:
- Layout: fg_cell's VWP shield under the FG wire is strapped to VSS instead of the read FET's guard ring. DRC and LVS still pass, and fg_to_vss reads 1.46 fF.
- Circuit: the OTA's Miller capacitor is made 16 times smaller in area, and the bias-loop phase margin falls to 37 to 42°.
- Circuit, moving a figure of the model: the DAC's reference diode is drawn with 15 fingers instead of 16, so code 16 gives 6.7% more than IREF (the model takes the DAC's bits from the same block). verify_10n makes a wrong decision at ss_cold.
- Supply: the VDDL monitor's output is left unconnected from the level shifters, so losing VDDL in a pulse leaves the switches in the program state. vddl_loss reads thousands of fine steps.
- Logic: the medium code is written as code - (code >> 3). The sequencer bench fails 33 checks.

### Run time

The program transient costs 1,610 time points a pulse at tt (1,620 to 1,625 over the samples), 1,668 to 1,688 at ss_cold and 1,637 to 1,654 at ff_hot, which the program bench prints as points_per_pulse beside cpu_s. The ss_cold runs take 600 to 818 CPU s, the tt runs 298 to 346 s and the ff_hot runs 207 to 228 s, and the model bench's own transistor run at tt 318 s.

What changed the time since the first circuit (525 CPU s at tt, 19 to 55 minutes at ss_cold, CI 63 minutes):
- The DAC became one fingered stack a bit, 93 MOSFETs against 517.
- reltol went from 1e-4 to 3e-6 for the drift row, which also set the floor of ngspice's charge test (reltol times chgtol) 30 times lower, so every small node of the level shifters and gate drivers was resolved to 3e-20 C at each switch step. chgtol 3e-13 puts that floor back where reltol 1e-4 had it, while reltol still governs the FG's false charge. At tt the pulse went from 3,471 to 1,469 points and the run from 353 to 173 CPU s, and the false charge fell from -7.7 to +3.3 uV a pulse (the note "Cost of a switch step", which also lists the edge rates, damping, integration methods and tolerances tried). The tt run now stops two pulses later, since the false charge no longer adds 3% to each step. Its error moved from +0.12% to +0.27% with that change alone and is +0.10% with the supply circuits of this release. Over the samples the errors moved by up to one fine step (0.3%), more than the 0.1% aimed at, and the mismatch samples themselves drew different values once devices were added to fg_switches.
- The program bench sets `xtrtol=3` against the false charge that the forced trtol of 1 left (see the notes below).
- The DAC assist and VHI selector changes that followed raised the tt pulse from 1,469 to 1,610 points.

### Other recorded runs

Each run below was made on the circuits of this release (commit 8be3c18, or an earlier commit of this release where the run's blocks had not changed since, as the last column says), with other runs on the machine. A run marked "not rerun" was not repeated on these circuits and its figures are from an earlier release.

| Run | Command | Result | Source |
|---|---|---|---|
| Stage ladder from a fresh cell, codes 8 to 31 | `make model-ladder` | every code at DONE at every corner, nominal and 5 samples, except ss_cold sample 1, whose transistor step run was rejected by the rail check (VREF at 7.0 V at 69 us, a solver failure; the target exits 2); worst error 0.36% (tt), 0.17% (ss_cold), 0.66% (ff_hot) nominal and at most 1.35% over the samples that ran; at most 143 coarse, 97 medium and 126 fine pulses (ss_cold); programming time up to 53.9 ms (tt), 412 ms (ss_cold), 10.9 ms (ff_hot); at 2.5 times the rate every code still reaches DONE | model, parameters from the schematic and extracted core (8be3c18) |
| 1 uA decade from 90% at ss_cold | `make program-1u` | start at 85.5% (calibration short); 2 coarse pulses of 64 x 182 cycles when the window ended, no DONE, CG within 7.8 mV of VPP, 513 CPU s | extracted core (8be3c18) |
| Comparator offset, untrimmed | `make cmp-offset` | 100 nA timing: mean +44 pA, sigma 96 pA, worst +361 pA over 100 samples at tt; 10 nA timing: +15 pA, 33 pA; sigma 106, 110, 103 pA (100 nA) over 20 samples at tt, ss_cold, ff_hot | schematic comparator (917e1c4; unchanged since) |
| Noise of a 10 nA decision | `make verify-noise` | 10.5 pA rms (tt), 10.9 (ss_cold), 10.3 (ff_hot), 19.0, 18.4 and 19.4 sigma of the 0.2 nA overdrive (estimate from .noise) | extracted cell and mirror, schematic DAC and comparator (8be3c18) |
| IOUT over temperature, programmed at 25 C, read with test_en low | `make temp-drift` | -79.6% at -40 C, +118.7% at 85 C; whole mission-mode VDDA current, IBIAS and the read current included, 1.67 uA (-40 C), 1.72 uA (25 C), 1.84 uA (85 C) | extracted core (8be3c18) |
| IOUT against VDDA after programming at 3.3 V, read with test_en low | `make mission-supply` | -0.09 to -0.10% at 3.0 V and +0.09 to +0.11% at 3.6 V against 3.3 V, at the process and temperature of tt, ss_cold and ff_hot | extracted core (8be3c18) |
| Code 31 at ff_hot (target 193.75 nA) | `make program-code31` | DONE after 26 pulses, error +0.12%, CG headroom 371 mV, VPP removal 0.035%, 831 CPU s | extracted core (8be3c18) |
| Crossing corners | `make crossings` | every row met at all four crossings; see the note "Crossing corners" | extracted fg_cell, fg_switches and read_mirror, schematic for the rest (8be3c18) |
| Wait to a correct decision at the 1 nA decade | `make boot-1n` | 1.0 ms (tt), 0.8 ms (ss_cold), 1.2 ms (ff_hot) after the later of the supplies and test_en, cell 5% above its target (4, 3 and 5 wrong decisions before); 0.2 ms with the cell below its target | extracted core (8be3c18) |
| Supply monitor, 20 mismatch samples a corner | `make supply-monitor` | VDDL trip 1.28 to 1.48 V over VHI 3.0 V to 5.5 V and the samples; VDDA trip with VPP held 2.41 to 2.59 V; with VPP absent and VDDA at 3.0 V, 2 of 20 samples (tt) and 3 of 20 (ss_cold) read VDDA as lost (pending, supply_monitor_vdda_mismatch); mission current 326 to 884 nA (tt), 175 to 696 nA (ss_cold), 538 to 574 nA (ff_hot) | schematic supply monitor (fe4cac8; unchanged since) |
| Injection width table | `make width-table` | tables/t_inject.csv, 9 points, 4 decades each; not rerun on these circuits | schematic, every block (earlier release) |
| DAC start-up and matching | `make dac-start` | code 16 at 100 us after VDDA settles -0.30% (ss_cold) to -0.37% (ff_hot) of settled at 100 nA; code 1 -0.14 to -0.15% | schematic DAC (917e1c4; unchanged since) |
| VHI and IOUT over VPP in mission mode | `make vpp-sweep` | VHI within 32.4 mV (tt), 22.5 mV (ss_cold) and 43.3 mV (ff_hot) of max(VPP, VDDA); pin currents up to 21 uA while the selector changes side; IOUT with VPP tied to VDDA equal to VPP at 0 V within 0.00002% | schematic top level, extracted fg_switches (cc5d06e) |
| VHI and pin currents on VPP ramps, 1 mV/us to 4 V/us | `make vpp-edges` | no rate keeps the pin currents under 1 uA: 12.7 to 21.4 uA at 1 mV/us, up to 427 uA at 4 V/us (every rate in `signoff/pending`); VHI within 50 mV at 1 mV/us at every corner and at 10 mV/us at tt and ss_cold | schematic top level, extracted fg_switches (acd73a4 circuits with 20 ns steps; the read mirror change that followed does not touch VHI or the pins) |

The mission-supply, temperature-drift, offset, noise, ladder and ramp runs are not rows of the specification, so the sign-off run does not run them.

Rows not met or not built yet are listed in `signoff/pending`, which CI prints. The review of the plan and of the first circuit, with the run that covers each finding, is in doc/design_review.rst, and each design failure met on the way has a note in doc/failures/.

## Use

Two commands do all set-up, from a clean clone:

| Command | What it does |
|---|---|
| `make program` | builds the injection model, the sequencer and the layout, then programs the cell at the typical corner from 90% of the 100 nA target (nominal, no mismatch sample) and prints pulses, stage, DONE and IOUT, in about 6 minutes |
| `make test` | builds everything, runs the unit tests of the measurement code, a short d_cosim deck and the level-shifter deck at ss and -40 C, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (`.ci/run` calls it) |

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim Icarus library, OpenVAF, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Magic, netgen, KLayout, Python 3 with pytest (installed by `.ci/run`), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on the pending list. `make plots` installs matplotlib into `build/plot-env` for the datasheet's curves.

Longer sweeps are make targets whose results are recorded above or in doc/:

| Target | What it runs |
|---|---|
| `make width-table` | remakes `tables/t_inject.csv`, the injection width by VPP, temperature and target decade, from typical-process runs |
| `make model-ladder` | the model from a fresh cell at codes 8 to 31, every corner, nominal and five samples, and at 2.5 times the rate (note "Stage ladder in the model") |
| `make program-1u` | the program bench at the 1 uA decade from 90%, ss_cold |
| `make temp-drift` | IOUT at -40, 25 and 85 C after programming at 25 C, and the mission-mode VDDA current |
| `make cmp-offset`, `make verify-noise` | the comparator's untrimmed offset over mismatch samples and the noise of a 10 nA decision (note "Read-path offset and noise") |
| `make crossings` | each block's shortest bench at four corners that cross process, temperature, supply and passives (note "Crossing corners") |
| `make program-code31` | the program bench at code 31 and ff_hot, where the CG comes nearest VPP |
| `make program-ss-cold` | the program bench at ss_cold with five samples, the longest runs |
| `make mission-supply`, `make dac-start` | IOUT against VDDA, and the DAC start-up and matching decks |
| `make vpp-sweep` | VHI, the VPP and VDDA pin currents and IOUT over VPP from 0 to 5.5 V and back in mission mode |
| `make vpp-edges` | VHI and the pin currents on 4 V/us VPP edges in mission mode |
| `make flow` | the sequencer through the OpenROAD flow, as the seq_flow bench runs it |
| `make layout-plots`, `make plots` | the layout pictures in doc/layout and the datasheet's curves in doc/datasheet |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `fgtrim.spice` (schematic only) |
| `layout/` | `draw.tcl`, the Magic script that draws fg_cell, fg_switches and read_mirror from the kit's device generators, and `plot.py` for the pictures |
| `models/` | `hci.va`, the OpenVAF injection device, and `fg_injection.spice`, the hook that the top level places at each FG transistor's source |
| `rtl/` | `fgtrim_seq.sv`, the sequencer |
| `model/` | `fgtrim_model.sv`, the real-number model of the cell, read path and comparator |
| `flow/` | the OpenROAD flow configuration, constraints and the script that prints routing and slack |
| `benches/` | the benches that the sign-off configurations run, the d_cosim wrapper of the sequencer, the model's harness and the measurement code |
| `tables/` | the generated injection-width table |
| `signoff/` | the sign-off configurations (the whole circuit, and one for each drawn block), the locked limits they include, and the pending list |
| `sweeps/` | configurations of the recorded sweeps outside CI |
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves, the design review table, notes on design failures, the recorded attempts and sweeps, and the layout pictures |

## Operation

The tester loads a code, the injection width and the verify time, then pulses START. One START runs up to three stages: coarse to a quarter of the code with 64 times the width, medium to 7/8 of the code with 8 times the width, and fine to the code with the width itself. Each stage opens with a verify and ends at its first comparator flip, so a cell already past a stage's code skips it after one verify. A flip in the fine stage ends the run with DONE, or with FAIL and a count of 0 if nothing was injected since START, since the FG cannot be lowered without erase. Each stage has a limit of 255 pulses, and reaching it ends the run with FAIL and that stage shown.

Each pulse walks the switches into the program state one clock a step (read drain and DAC steering, control gate, well, bias drain, two clocks of servo settling, injector drain), injects for the stage's width, walks back in the reverse order and verifies. While programming, the well is on VPP and the OTA servoes the control gate so that the bias FET carries Vref/R_deg, which holds the FG at a fixed distance below VPP. The injector then sees the same gate voltage at every pulse, whatever the stored charge, so each pulse of a given width adds about the same charge and one width table serves every stage. In verify, every FG terminal is back on VDDA, exactly as in mission mode, and the read current flows through the very mirror branch that drives IOUT. Iref2, the program-bias current, runs only while the well is on VPP, so no current but the read current flows through the VDDA well switch in verify or mission mode.

TEST_EN low forces every phase control, the comparator controls and the mirror steering to the mission state without a clock, and clears the switch register and the run at once, so the part is safe at power-up before any tester clock runs and stays safe if test_en returns before the clock. SUPPLY_OK low, from the supply monitor when VDDL or VDDA falls below its trip point, does the same and ends an active run in FAIL; VDDL_LOST from the same monitor has by then forced every level shifter to the mission state.

The injection width comes from `tables/t_inject.csv` by VPP, temperature and target decade. At 100 nA it is 40 cycles at 5.0 V and -40 C, 11 at 5.25 V and 25 C, and 4 at 5.5 V and 85 C. doc/datasheet.md gives the whole procedure.

### Sequencer ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz tester clock |
| rst_n | in | reset, asserted at once and released on a clock edge; the injector drain goes back at once and the other switches leave the program state in reverse order, one clock a step |
| test_en | in | low forces the mission state at once and abandons a run |
| supply_ok | in | from SUPPLY_OK; low takes every switch control out at once, under reset too, and ends an active run in FAIL at the next clock; it counts as high two clocks after it returns |
| start | in | rising edge starts a run, at least five clocks after rst_n is released; ignored during a run |
| code[4:0] | in | target code, 16 gives IREF |
| t_inject[7:0], t_verify[7:0] | in | fine injection width and integration time in clock cycles |
| cmp_out | in | 1 when the read current is at or above the target |
| done, fail | out | result |
| stage[1:0], count[7:0] | out | stage (0 coarse, 1 medium, 2 fine) and the pulses of that stage |
| dac_code[4:0], p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test | out | to the level shifters |

## Notes on the simulations

- The injection of each FG transistor is the OpenVAF device `hci`, with the specification's equation and defaults, placed in series with the transistor's source by `fg_injection`. The drawn cell stays kit devices alone, so the extracted runs keep injection.
- The FG has no DC path. Every bench sets its charge with `.ic`, and with it holds VDDL_LOST low and the well on VDDA for the operating point alone: the supply monitor's nA nodes otherwise tipped every level shifter during gmin stepping, and the xhigh_po resistor model let Newton settle the program-bias string far off the supplies at some crossing corners. Each bench then reads the well voltage 0.5 us after the hold is released, and a bench whose well is not on VDDA there fails.
- The FG keeps every Newton residual of the capacitive currents at each switch step, so the solver's tolerance sets a false charge per pulse. The drift bench walks the program schedule with injection off and holds that drift to 5% of the fine step. It needs reltol 3e-6 with the whole core extracted, which the sign-off configuration and the width table use.
- Once a deck holds XSPICE devices, ngspice forces trtol to 1, and the extra time points left about 9% of a fine step of false charge in each pulse of the program bench, which the drift bench (no XSPICE device) did not show. The program bench sets `xtrtol=3`, which brings the step within about 1% of the converged one. `xtrtol=7` did as well but blew up one CI run (note "False charge in the program bench from the forced trtol").
- The model bench takes the model's parameters from block simulations at the corner: the read FET's curve, one mission-mode transient of the read path for its scale, the read mirror's SUM against IOUT, the DAC's bits, the comparator's offset by bisection, and two short transients of the program path for the injection step near the target and in a fresh cell. It then programs from the transistor bench's own 90% start and compares pulse counts.
- The program bench rejects a record in which FG, CG or VWP leaves the supplies by more than 0.7 V, a supply node leaves its source by more than 50 mV, or one pulse's FG step is more than three times the run's median.
- The kit's xhigh_po model conducts less at very high voltage, so the program-bias string has a false solution with its inner nodes at tens of volts either way, which Newton can reach after a long time step. Every top-level bench saves VREF, NS and the string's inner nodes and fails a record in which one leaves the supplies by more than 0.7 V. The boot decks and the VDDL fall of vddl_loss are crossed in steps of at most 50 ns (note "False solution of the program-bias string").
- The tester clock reaches the RTL alone, so the benches drive it as a digital oscillator. Every control that reaches an analog block leaves the RTL through a bridge with 5 ns edges and passes through the level shifters' own inverters on VDDL.
- The Icarus shim of d_cosim prints "time reversal" when ngspice rejects a time point just after a clock edge. These lines are counted (cosim_time_reversals) and not taken as a failed run. Any other error fails the bench.
