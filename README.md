# kud-fgtrim

kud-fgtrim is a one-time-programmable analog trim cell for SKY130. A microcontroller uses it in place of fuses to hold bias and reference trims. The trim is charge on a pFET floating gate (FG), programmed by pulsed hot-electron injection interleaved with verify until the cell's read current matches a target from a 5-bit DAC. A SystemVerilog sequencer runs the loop for a production tester, and in mission mode the same read path delivers the programmed current at IOUT. The main figure is a programmed current within ±3% of a 100 nA target.

## Block diagram

```
 VPP ──[VHI selector]── VHI (switch wells, VPP-rail level shifters, OTA switch wells)
  │          [prog_bias]──(−)[ota]──┐        tracking while the servo loop is open
  │           R_deg, R_ref     out  │
 [fg_switches]──VWP──┐   NS         CG
  │        ┌─────────┴──[fg_cell]───┤        injector, bias and read pFETs on one gate,
 VDDA      │ injector   bias   read │        cap_mim_m3_1 control capacitor
  │        │   D          D      D  │
  │        │   └VSS(prog) └VDDA  └──[read_mirror]──┬── IOUT (mission)
  │        │                         cascode       └──►[current_comparator]──► CMP_OUT
  │  [target_dac] ◄── IREF (100 nA), CODE[4:0] ──────────►┘     ▲
  │  [bias_gen] ◄── IBIAS (1 uA)                                 │ CMP_RST, CMP_CLK
 VDDL ─[level_shifter] x 14 ◄── phase controls ◄── [fgtrim_seq] ◄── CLK, RST_N, TEST_EN, START, CODE, T_INJECT, T_VERIFY
```

## Results

Every figure below comes from a transistor-level simulation of the schematic (no block is drawn yet) in ngspice 45 with the sky130A models, in the last whole run of `make test` (`signoff run signoff/fgtrim.toml`) on a clean clone. No figure comes from the model, which is not built yet, or from an extracted layout.

| Row | Limit | Result (schematic) | Corners and samples | Status |
|---|---|---|---|---|
| Whole circuit programs from 90% to DONE, typical | DONE | DONE after 32 pulses | tt | met |
| Whole circuit programs from 90% to DONE | DONE | DONE after 32, 61 and 17 pulses | tt, ss_cold, ff_hot | met |
| Programmed error, 100 nA, VPP removed before IOUT is read | ±3% | +0.60% to +1.08% (tt), +0.59% to +1.00% (ss_cold, 3 of 5 samples), +0.27% to +1.00% (ff_hot) | 3 corners, 5 samples each | pending: ss_cold samples 2 and 4 rejected (see below) |
| Last-pulse step at 100 nA | ≤ 0.5% | 0.34% | tt | met |
| Verify at 10 nA, ±2%, strobe 50 us after the read drain returns | 0 errors | 0 | ss_cold | met (schematic comparator) |
| Read disturb, 100 read phases at 85 C, 3.6 V | < 1 mV | under 0.001 mV | all three corners | met |
| Program-bias loop phase margin | ≥ 60° | 90.7° (tt), 97.2° (ss_cold), 87.6° (ff_hot); DC loop gain 72, 76, 65 dB | 3 corners | met |
| Programming current, VPP plus VDDA, whole program phase | ≤ 60 uA | 17.0 uA (peak 307 uA at a transition) | tt | met |
| Boot decision, strobe 100 us after the supplies settle, cell ±5%, three supply orders | 0 errors | 0; FG shift under 0.03 mV; VPP back-feed at most 0.13 uA | 3 corners | met |
| Verify at 1 nA, ±5%, 200 us (stretch) | 0 errors | 0 | 3 corners | met |
| Model pulse count, model range | ±10%, ±3% | not built | | pending |
| Sequencer bench, reset test, routing and slack | | not built | | pending |

The bias-loop figures come from the `.ac` deck `benches/bias_loop.sp`, the others from the command benches in `benches/`. The program bench also prints the FG excursion in the first microsecond after the injector-drain step (about -36 mV at tt), the CG headroom (VPP less the highest CG while injecting, 410 to 496 mV) and IOUT with VPP still on (about 0.5% lower than after VPP is removed).

At ss_cold the step per pulse is only 0.11 to 0.19% with the typical-process width, so the nominal run and the samples need 61 to 98 pulses, against 32 at tt. In mismatch samples 2 and 4 the solver blew up at a switch step (the FG driven to -15 V within accepted time points), which the program bench now rejects, so the programmed-error row lacks two of its 15 values and stays pending. The cause is not traced yet. The whole run took about 63 minutes on 8 cores (3696 s in the spec check), well over the 30 minutes aimed at, because each ss_cold program transient takes 25 to 55 CPU minutes.

Rows not met or not built yet are listed in `signoff/pending`, which CI prints.

## Use

Two commands do all set-up, from a clean clone:

| Command | What it does |
|---|---|
| `make program` | builds the injection model and the sequencer, then programs the cell at the typical corner (nominal, no mismatch sample) and prints pulses, DONE and IOUT, in about 15 minutes |
| `make test` | builds everything, runs the unit tests of the measurement code, the sequencer's Icarus smoke test, a short d_cosim deck and the level-shifter deck at ss and -40 C, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` (`.ci/run` calls it) |

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim Icarus library, OpenVAF, Icarus Verilog 13, Yosys, Python 3 with pytest (installed by `.ci/run`), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on the pending list.

Longer sweeps are make targets whose results are recorded. `make width-table` remakes `tables/t_inject.csv`, the injection width by VPP, temperature and target, from typical-process runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `fgtrim.spice` (schematic only) |
| `models/` | `hci.va`, the OpenVAF injection device, and `fg_injection.spice`, the hook that the top level places at each FG transistor's source |
| `rtl/` | `fgtrim_seq.sv`, the sequencer |
| `benches/` | the benches that the sign-off configuration runs, the d_cosim wrapper of the sequencer and the measurement code |
| `tables/` | the generated injection-width table |
| `signoff/` | the sign-off configuration, the locked limits it includes, and the pending list |
| `tests/` | unit tests of the measurement code, and test inputs in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |

## Operation

The tester loads a code, the injection width and the verify time, then pulses START. The sequencer first verifies, and a cell already at or above its target stops with FAIL and a count of 0, since the FG cannot be lowered without erase. Otherwise each pulse walks the switches into the program state one clock a pair (read drain and DAC steering, control gate, well, bias drain, two clocks of servo settling, injector drain), injects for the loaded width, walks back in the reverse order and verifies. The first comparator flip ends the run with DONE. After 255 pulses without one, the run ends with FAIL.

While programming, the well is on VPP and the OTA servoes the control gate so that the bias FET carries Vref/R_deg, which holds the FG at a fixed distance below VPP. The injector then sees the same gate voltage at every pulse, so each pulse adds about the same charge. In verify, every FG terminal is back on VDDA, exactly as in mission mode, and the read current flows through the very mirror branch that drives IOUT.

TEST_EN low forces every phase control, the comparator controls and the mirror steering to the mission state without a clock, so the part is safe at power-up before any tester clock runs.

### Sequencer ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz tester clock |
| rst_n | in | synchronous reset, leaves the program state in reverse order |
| test_en | in | low forces the mission state at once |
| start | in | rising edge starts a run, ignored during one |
| code[4:0] | in | target code, 16 gives IREF |
| t_inject[7:0], t_verify[7:0] | in | injection and integration times in clock cycles |
| cmp_out | in | 1 when the read current is at or above the target |
| done, fail, count[7:0] | out | result and pulse count |
| dac_code[4:0], p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test | out | to the level shifters |

## Notes on the simulations

- The injection of each FG transistor is the OpenVAF device `hci`, with the specification's equation and defaults, placed in series with the transistor's source by `fg_injection`. The drawn cell stays kit devices alone.
- The FG has no DC path. Every bench sets its charge with `.ic` and reads the operating point's well voltage first, because the xhigh_po resistor model can settle the operating point far off the supplies. A bench whose well is not on VDDA at the start fails.
- The FG charge is sensitive to the simulator's tolerance. At reltol 1e-3 the full circuit gained about eight times the injected charge each pulse from switching transients alone. The configuration runs at reltol 1e-4, where a 100 us run still shows about 40% more FG step per pulse than at 1e-6.
- The tester clock reaches the RTL alone, so the benches drive it as a digital oscillator. Every control that reaches an analog block leaves the RTL through a bridge with 5 ns edges and passes through the level shifters' own inverters on VDDL.
- The Icarus shim of d_cosim prints "time reversal" when ngspice rejects a time point just after a clock edge. These lines are counted (cosim_time_reversals) and not taken as a failed run. Any other error fails the bench.
