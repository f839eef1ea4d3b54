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
| IREF | sunk from the pin, from a source that adds little capacitance to the pin, such as an on-chip mirror | DAC reference, 100 nA for the 100 nA decade (code 16 gives IREF) |
| IBIAS | sunk from the pin | bias reference, 1 uA |
| IOUT | 0.5 V to VDDA - 0.5 V | programmed current, sunk, mission mode |
| TEST_EN | VDDL, in | high for test mode (programming and verify), low for mission mode; also to the sequencer |
| SUPPLY_OK | VDDL, out | high while both supply monitors read good; to the sequencer's supply_ok |

The sequencer's pins, all on VDDL:

| Pin | Direction | Function |
|---|---|---|
| clk | in | tester clock, 1 MHz |
| rst_n | in | reset, asserted at once and released on a clock edge; the injector drain goes back at once and the other switches leave the program state in reverse order, one clock a step |
| test_en | in | low forces the mission state at once, with or without a clock, and abandons a run |
| supply_ok | in | from SUPPLY_OK; low takes every switch control out at once, under reset too, and ends an active run in FAIL at the next clock edge; a START while it is low gives FAIL at once, and it counts as high two clocks after it returns |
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

## Supplies

The supplies may come up and go down in any order. VHI, the internal supply of the switch wells and of the five level shifters on the program side, follows the higher of VPP and VDDA. A small comparator on VHI selects VDDA until VPP is about 21 mV above it (tt) and returns near +3 mV, so VPP tied to VDDA reads from VDDA. No static current path joins VPP and VDDA. At the change of side the incoming switch closes just before the outgoing one opens, which keeps VHI up and passes current from VPP into VDDA while the comparator switches (table below).

VPP should stay away from the band from VDDA to VDDA + 1 V in mission mode, or pass through it with the part in test mode. The overlap at the change of side passes more than 1 uA between the pins at every ramp rate that was simulated, from 1 mV/us to 4 V/us, so no VPP slew is given at which the pin current stays under 1 uA (table below). VHI stays within 50 mV of max(VPP, VDDA) at 1 mV/us at every corner, and at 10 mV/us at tt and ss_cold (57 mV at ff_hot).

| VPP ramp through VDDA to VDDA + 1 V, mission mode | 1 mV/us | 10 mV/us | 0.1 V/us | 1 V/us | 4 V/us |
|---|---|---|---|---|---|
| Largest VPP pin current, tt / ss_cold / ff_hot | 16.9 / 12.7 / 21.4 uA | 22.6 / 19.7 / 26.5 uA | 45 / 47 / 47 uA | 148 / 172 / 138 uA | 355 / 427 / 323 uA |
| Largest VDDA pin current change | 5.9 / 4.6 / 8.3 uA | 9.6 / 9.9 / 10.9 uA | 35 / 43 / 32 uA | 100 / 117 / 99 uA | 232 / 274 / 210 uA |
| VHI below max(VPP, VDDA) | 34 / 24 / 44 mV | 48 / 41 / 57 mV | 104 / 123 / 110 mV | 348 / 381 / 335 mV | 786 / 874 / 732 mV |

The table comes from `make vpp-edges` (schematic top level, extracted fg_switches).

### Supply monitors

The supply monitor on VHI watches VDDL and VDDA against VREF, two thick-oxide Vgs fed from a native device's leakage. When either supply falls below its trip point it raises VDDL_LOST, which forces every level shifter into the mission state whether VDDL is still present or not, so no switch can stay in the program state. SUPPLY_OK, shifted down to VDDL, falls with VDDL_LOST. The sequencer then takes every switch control out at once, as the core already is, and ends an active run in FAIL, so the switches cannot return to a program state when VDDL_LOST is released. A dip shorter than a clock is caught as well. START with SUPPLY_OK low gives FAIL at once.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| VDDL trip, falling, VHI 3.0 V / corner VPP / 5.5 V | 1.357 / 1.360 / 1.363 V | 1.361 / 1.366 / 1.371 V | 1.314 / 1.324 / 1.324 V | schematic supply_monitor, supply-monitor deck |
| VDDL trip, rising, VHI 3.0 V | 1.369 V | 1.380 V | 1.323 V | same |
| VDDA trip, falling, VPP held / VPP absent | 2.426 / 2.160 V | 2.556 / 2.484 V | 2.292 / 1.944 V | same |
| VDDL_LOST delay after VDDL or VDDA falls through its trip at 1 V/us | 224 / 361 ns | 243 / 252 ns | 200 / 460 ns | same |
| Switches back in the mission state after VDDA falls through 2.5 V | 0.42 us | 0.29 us | 0.52 us | schematic top level, vdda_loss |
| FAIL after VDDA falls through 2.5 V | 2.6 us | 3.0 us | 3.3 us | schematic top level and sequencer RTL, vdda_loss |
| VDDL_LOST released after the supplies settle at power-up, VPP absent | | 15 us | | schematic top level, boot deck |
| Monitor blind at power-up with VDDL at 1.0 V | 32 us | 1.8 ms | 1.4 us | schematic supply_monitor, supply-monitor deck |
| Block current from VDDA, VPP absent, mission mode | 338 nA | 182 nA | 556 nA | same |

Every level shifter stops following its input below about 1.0 to 1.2 V of VDDL, and the logic needs 1.62 V, so the VDDL trip sits between the two. With VDDL held at any level from 0.6 to 1.5 V for 100 us while the logic ends a coarse pulse at VPP 5.5 V, the FG moves by at most 0.14 of a fine step (vddl_brownout). The monitor has no hysteresis. At power-up VREF rises slowly at ss_cold (it runs on pA), and until it passes VDDL the monitor reads a low VDDL as good, so VDDL should be either absent or within its range while VDDA comes up. After a cold power-up at ss_cold VREF stalls near 0.92 V and reaches 1.31 V only after about 5 ms, so the VDDL trip sits low for that time; wait 5 ms before programming (open, listed in signoff/pending).

Over 20 mismatch samples a corner the VDDL trip stays within 1.28 to 1.48 V for VHI from 3.0 to 5.5 V, and the VDDA trip with VPP held within 2.41 to 2.59 V. With VPP absent, where the monitor runs from VDDA itself, its VDDA trip spreads with a sigma of 0.21 V, and at VDDA 3.0 V 2 of 20 samples at tt and 3 of 20 at ss_cold read VDDA as lost: SUPPLY_OK stays low until VPP is applied, VDDL_LOST holds the core in the mission state, and the monitor then draws up to 0.88 uA (schematic supply monitor, `make supply-monitor`; open, listed in signoff/pending). SUPPLY_OK is therefore to be read with VPP applied.

### Order

Recommended order:
- Power-up: VDDA and VDDL with test_en and rst_n low, then VPP when programming.
- Power-down: take test_en low (or let the run finish), then remove VPP, then VDDL and VDDA.

Losing VDDL or VDDA in the middle of a pulse is safe but not recommended. It moves the FG by at most 0.26 of a fine step (vddl_loss) or 0.85 of a fine step (vdda_loss) at the corners, and the pulse it interrupts leaves the cell below its target. The tester sees FAIL after a VDDA loss.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| IOUT with VPP tied to VDDA against VPP at 0 V | 0.0003% | 0.0009% | 0.0003% | extracted core, program |
| FG shift with VDDL lost in a coarse pulse, VPP held 1 ms (fine steps) | 0.033 | 0.010 | 0.170 | extracted core, vddl_loss |
| FG shift with VDDL held at 0.6 to 1.5 V for 100 us, worst level (fine steps) | 0.115 | 0.097 | 0.135 | extracted core, vddl_brownout |
| FG shift with VDDA lost in a coarse pulse (fine steps) | 0.17 | 0.015 | 0.85 | extracted core and sequencer RTL, vdda_loss |
| VHI below max(VPP, VDDA) in a slow VPP sweep, worst | 41.5 mV | 32.0 mV | 51.7 mV | schematic top level, extracted fg_switches, make vpp-sweep |

## Mission mode

With test_en low the OTA, the program bias, the target DAC (its cascodes off and its reference pin held at VSS), the comparator and the second reference are off, and the comparator's hold latch is forced low. The read path stays on: the FG terminals at VDDA, the read mirror with its bias of about 140 nA from IBIAS, and the supply monitor. IOUT carries the programmed current whether VPP is at 0 V or tied to VDDA.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| VDDA current beyond IBIAS and IOUT, VPP at 0 V | 0.62 uA | 0.47 uA | 0.85 uA | extracted core, mission_idle |
| Same, VPP tied to VDDA | 0.67 uA | 0.50 uA | 0.92 uA | extracted core, mission_idle |
| IOUT change between test mode and mission mode (test_en falling after DONE) | | | | extracted core, program |

## Programming

1. Power VDDA and VDDL with test_en and rst_n low. The switches are in the mission state from power-up. After a cold power-up wait 5 ms before programming: at ss_cold the supply monitor's reference needs that long to reach its value, and until then the VDDL trip point sits low (open, see the supply monitors above).
2. Run the clock, release rst_n, and wait at least five clocks before START (two for the reset synchroniser and three for the START synchroniser).
3. Raise test_en and apply VPP. Set code, t_inject from the width table for VPP, temperature and target decade, and t_verify for the decade.
4. Wait at least 100 us after the later of test_en rising and the supplies settling, for the DAC's start-up (at least 1.3 ms at the 1 nA decade, see below). These waits hold for an IREF source that adds no capacitance to the pin, as in every testbench. With the capacitance of a tester channel on IREF the first decisions after them are wrong, and a cell below its target can receive a coarse pulse and end in DONE far above it.
5. Pulse start for at least two clocks, and wait for done or fail.
6. Remove VPP (0 V or VDDA), then take test_en low. IOUT then carries the programmed current.

The DAC starts when test_en rises. Its bit stacks sit on their own gate line, which a unity-gain buffer drives to the reference pin for 110 to 130 us while the reference diode settles alone from VSS. The program bench raises START 103.2 us after test_en. At the 10 nA decade the first decision 100 us after the later of the supplies and test_en is right at every corner (boot_10n). At the 1 nA decade the gate line settles on IREF alone: with the cell 5% above its target the first correct decision comes 1.0 ms (tt), 0.8 ms (ss_cold) and 1.2 ms (ff_hot) after the later of the supplies and test_en, and 0.2 ms with the cell below its target (extracted core, `make boot-1n`), so the procedure asks for 1.3 ms.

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
| fail, stage 2, count 0 | nothing was injected, because the cell was at or above its target |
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

A fresh cell reaches DONE at every code from 8 to 31 at every corner in the model, nominal and five mismatch samples each, but for one ss_cold sample whose parameter run was rejected by a rail check and did not run (note "Stage ladder in the model"). The middle column gives the longest programming time over the codes, nominal and samples. Codes under 8 start the fine stage far below their target and are not covered from a fresh cell.

| Corner | From a fresh cell, codes 8 to 31 (model) | From 90% of 100 nA (transistors) |
|---|---|---|
| tt | 48.8 to 54.5 ms | 36 pulses (33 to 39 over 5 samples) |
| ss_cold | 367 to 412 ms | 67 pulses (59 to 80) |
| ff_hot | 10.1 to 11.2 ms | 21 pulses (19 to 21) |

## Results

Source says whether a figure comes from the model, the schematic or the extracted layout. "Extracted core" means fg_cell, fg_switches and read_mirror extracted from their layouts (capacitance only) and every other block from its schematic. The corners are tt (25 C, VDDA 3.3 V, VPP 5.25 V), ss_cold (ss, -40 C, 3.0 V, 5.0 V, high resistance and capacitance) and ff_hot (ff, 85 C, 3.6 V, 5.5 V, low resistance and capacitance). CI is `.ci/run` on a clean clone, which runs `signoff run` on every configuration.

| Figure | Result | Conditions | Source | Run |
|---|---|---|---|---|
| Programmed error, 100 nA (limit ±3%) | -0.08 to +0.77% (tt), -0.13 to +0.77% (ss_cold), +0.10 to +0.73% (ff_hot) | from 90% of target, nominal and 5 mismatch samples a corner, VPP removed before IOUT is read | extracted core | CI, program |
| Last-pulse step at 100 nA (limit 0.5%, tt) | 0.29% (tt nominal), 0.26 to 0.30% (tt samples), 0.47 to 0.53% (ff_hot) | share of the target | extracted core | CI, program |
| Comparator offset, untrimmed, 100 nA verify (16 us) | mean +44 pA, sigma 96 pA (0.10% of the target), worst +361 pA | tt, 100 samples; ss_cold and ff_hot sigma 110 and 103 pA over 20 samples | schematic comparator | make cmp-offset |
| Comparator offset, untrimmed, 10 nA verify (46 us) | mean +15 pA, sigma 33 pA (0.33% of the target), worst +126 pA | tt, 100 samples | schematic comparator | make cmp-offset |
| Verify at 10 nA, ±2%, strobe 50 us after the read drain returns | 0 wrong decisions | ss_cold, -40 C | extracted core, schematic comparator | CI, verify_10n |
| Verify at 1 nA, ±5%, strobe at 200 us (stretch) | 0 wrong decisions | tt, ss_cold, ff_hot | extracted core | CI, verify_1n |
| Noise of the 10 nA verify decision (estimate from .noise) | 10.5 pA rms (0.105%), 19.0 sigma of the 0.2 nA overdrive (tt); 10.9 and 10.3 pA (ss_cold, ff_hot) | one 46 us integration | extracted cell and mirror, schematic DAC and comparator | make verify-noise |
| Read disturb, 100 read phases (limit 1 mV) | at most 0.0000007 mV against the run with injection off (0.00007 mV before subtracting it) | 85 C, VDDA 3.6 V, three process corners | extracted core | CI, disturb |
| Programming current, VPP plus VDDA (limit 60 uA) | 18.8 uA (13.9 uA VPP, 4.9 uA VDDA), peak 414 uA at a switch step | tt, one program phase with its transitions | extracted core | CI, prog_current |
| Program-bias loop phase margin (limit 60°) | 90.1° (tt), 96.3° (ss_cold), 87.1° (ff_hot); DC loop gain 72, 76, 65 dB | loop broken at the OTA output | schematic (k = 0.9 in the deck) | CI, bias_loop |
| Coupling ratio k and FG capacitance | k 0.920 (tt), 0.940 (ss_cold), 0.903 (ff_hot); total 377, 417, 338 fF; FG to CG 347, 392, 305 fF | charge steps on the cell | extracted fg_cell | CI, fg_cell configuration |
| FG capacitance to VSS, VPP and VHI | 0.063 fF to VSS; no capacitance to VPP or VHI, which do not reach the cell (each drawn block is extracted alone) | | extracted fg_cell | CI, fg_cell configuration |
| IOUT change when VPP is removed after DONE | 0.019 to 0.033% | nominal, three corners | extracted core | CI, program |
| IOUT against VDDA, programmed at 3.3 V, mission mode | -0.09 to -0.10% at 3.0 V, +0.09 to +0.11% at 3.6 V | process and temperature of tt, ss_cold and ff_hot | extracted core | make mission-supply |
| Whole mission-mode VDDA current, IBIAS (1 uA) and the read current included | 1.72 uA (25 C), 1.67 uA (-40 C), 1.84 uA (85 C) | tt process, VDDA 3.3 V, VPP 0 V, 100 nA programmed | extracted core | make temp-drift |
| IOUT drift over temperature, programmed at 25 C | -79.6% at -40 C, +118.7% at 85 C | tt process, VDDA 3.3 V, charge held, mission mode | extracted core | make temp-drift |
| Boot decision, strobe 100 us after the supplies settle (limit 0 errors) | 0 wrong decisions; DAC current at the strobe within 0.06% of settled | cell ±5%, VPP last, absent and first, three corners | extracted core | CI, boot |
| Pulses to DONE from 90%, model against transistors (limit ±10%) | 36 against 36, 0% | tt | model and extracted core | CI, model |
| Programmed error of the model from a fresh cell, code 16 (stretch ±3%) | 1 nA: -0.15% (tt), -0.58% (ss_cold), +0.30% (ff_hot); 10 nA: +0.17, +0.04, +0.47%; 100 nA: +0.13, +0.07, +0.37%; 1 uA: -1.15, -2.53, -0.36% | 1 nA, 10 nA, 100 nA and 1 uA decades | model | CI, model_range |
| Programmed error of the model from a fresh cell, codes 8 to 31 | within 0.36% (tt), 0.17% (ss_cold), 0.66% (ff_hot) nominal; at most 1.35% over the samples that ran (5 a corner; ss_cold sample 1 rejected by the rail check of its transistor step run) | every code at DONE; DAC bit shares from single-finger stacks | model | make model-ladder |
| Sequencer bench | 0 failures of 304 checks | typical model parameters | RTL and model | CI, seq_bench |
| Reset test | 0 unknown outputs | four power-up cases from all X | RTL | CI, seq_reset |
| Sequencer flow | 0 routing violations; worst slack +0.619 ns (slow), +0.162 ns (fast) with a 5% derate | sky130_fd_sc_hd, 1 MHz | OpenROAD flow | CI, seq_flow |

### Notes on the results

- The comparator offset is untrimmed and comes from 20 mismatch samples of the comparator alone, with its input fed by a bench current and 50 fF standing for the DAC and mirror outputs. The note "Read-path offset and noise" gives the method.
- The noise of the 10 nA verify decision is an estimate from .noise of the read path at the 10 nA point, weighted for one 46 us integration. ngspice has no periodic noise analysis and its devices are silent in a transient, so no transient bench shows it.
- The read current follows temperature strongly with the charge held, because the read FET sits at a fixed gate voltage in moderate inversion. A trim must be programmed at the temperature at which its current matters.
- The DAC's start-up assist acts only while its gate line falls, so it is off at rest at every reference, and the 1 nA decade works. The DAC's figures away from code 16 come from a DAC of single-finger stacks, because the kit shifts Vth at a corner by an instance's total width and a fingered bit 0 would read 3.6% high at ss_cold. Code 1 reads -0.14 to -0.15% of its share at the three corners (schematic).
- The 1 uA decade programs in the model at every corner, but the transistor run at ss_cold from 85.5% of 1 uA did not reach DONE within its window, with the CG within 7.8 mV of VPP (make program-1u). It is not claimed at ss_cold.
- Every figure marked CI comes from one whole run of `.ci/run` on a clean clone of commit fdf67b4, reltol 3e-6 and chgtol 3e-13, in which every configuration ended SIGNOFF PASS.

## Curves

![Read curve](datasheet/read_curve.png)

![Programming a fresh cell](datasheet/fresh_program.png)

![Stage ladder](datasheet/stage_ladder.png)

| fg_cell | fg_switches | read_mirror |
|---|---|---|
| ![fg_cell](layout/fg_cell.png) | ![fg_switches](layout/fg_switches.png) | ![read_mirror](layout/read_mirror.png) |

The curves come from `make model-ladder` (nominal runs) and `make plots`, the layouts from `make layout-plots`.
