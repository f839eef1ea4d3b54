# Read-path offset and noise

During a verify the target DAC sources its current into SUM and the read mirror sinks the read current from it. After a 4 us reset the difference is integrated on SUM, and a StrongARM latch compares SUM with REF, which was reset to the same VCMP. The integration lasts 16 us at the 100 nA target and 46 us at the 10 nA target. CMP_OUT high means that the read current is above the target. Two figures of the datasheet bound how close the read current can come to the target before a decision goes wrong. They are the untrimmed input-referred offset of the comparator and the noise of one decision. Neither has a row in the specification, so both are recorded sweeps outside CI.

## Comparator offset

The cmp_offset testbench drives the current_comparator block with the sequencer's verify timing. RST, RSTB, CLK and CLKB come through 1 kΩ with 10 ns edges, the strobe lasts 1 us and the decision is read from the hold latch 0.5 us after it. IB is a 200 nA bench source. A bench current source pulls the read current less the target out of SUM, and 50 fF on SUM stands for the DAC and mirror outputs. We measured that load from the AC current into SUM in the verify_noise testbench, with and without the DAC and the extracted mirror, and found 49 to 50 fF at all three corners. With the mirror from its schematic the load is about 29 fF.

The offset is found by bisection inside the deck, 12 steps over ±2 nA, which resolves about 1 pA. A positive offset means that the comparator calls the read current above the target only once it exceeds the target by that much. A search in which every decision came out alike prints no figure and a line saying so. None of the runs below did that.

Each corner was run with 20 mismatch samples, and tt again with 100. Offsets are in pA. At the 100 nA timing, 100 pA is 0.1% of the target, and at the 10 nA timing, 100 pA is 1%.

| Timing | Corner | No mismatch | Mean | Std dev | Least | Greatest |
|---|---|---|---|---|---|---|
| 100 nA, strobe at 20 us | tt, 100 samples | 27 | 44 | 96 | -160 | 363 |
| 100 nA, strobe at 20 us | tt, 20 samples | 27 | 78 | 106 | -86 | 325 |
| 100 nA, strobe at 20 us | ss_cold, 20 samples | 17 | 66 | 110 | -109 | 320 |
| 100 nA, strobe at 20 us | ff_hot, 20 samples | 37 | 88 | 103 | -68 | 326 |
| 10 nA, strobe at 50 us | tt, 100 samples | 9 | 15 | 34 | -55 | 126 |
| 10 nA, strobe at 50 us | tt, 20 samples | 9 | 27 | 37 | -30 | 113 |
| 10 nA, strobe at 50 us | ss_cold, 20 samples | 6 | 23 | 38 | -38 | 111 |
| 10 nA, strobe at 50 us | ff_hot, 20 samples | 13 | 31 | 36 | -24 | 114 |

REF carries a 50 fF MIM capacitor that stands for the DAC and mirror outputs on SUM, so the reset switches, which are equal and inject equal charge, step both latch inputs alike. Without it the offset was systematic: +127 pA at tt without mismatch, a mean of +142 pA over 100 samples, and positive in every one of the first 20 samples. The capacitor takes the mean to +44 pA and leaves the spread about where it was (89 pA over the same 100 seeds without it). The note on the comparator's reset charge in doc/failures gives the runs. Twenty samples are too few to judge the spread, so the tt row with 100 samples is the one to use.

Against the 2% overdrive of a verify the worst of the 100 samples takes 18% of the 2 nA overdrive at 100 nA and 63% of the 0.2 nA overdrive at 10 nA. The comparator is simulated from its schematic, since it has no layout. The load and the input current are bench elements, not the transistor-level DAC and mirror.

## Noise of the 10 nA decision

The verify_noise testbench holds the read path at the 10 nA point and takes the noise current into SUM from .noise. It contains the following:

- the fg_cell with FG driven from a source, set by Newton steps on ln(I) to a 10 nA read current
- the read cascode and read mirror, steered to SUM
- the target DAC at code 16 with a 10 nA IREF
- the current_comparator with reset and strobe off, as while integrating
- ideal bench sources for the mirror, DAC and comparator bias currents

A voltage source holds SUM at the comparator's own VCMP, and .noise gives the short-circuit noise current of the node from 1 Hz to 10 MHz at 200 points a decade. The density is weighted with sinc²(πfT) for one boxcar integration of T = 46 us and integrated numerically in the deck. Below 4/T the grid resolves the weight, and above it the mean of the weight, 1/(2(πfT)²), is used. The rms voltage on SUM at the strobe is that current times T over the SUM capacitance, which an AC drive of the same source measures at 100 kHz.

| Corner | Read | Target | SUM capacitance | Density at 100 Hz | Density at 10 kHz | Noise of one decision | Against 10 nA | On SUM at the strobe | Overdrive |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.00 nA | 9.99 nA | 138 fF | 0.223 pA/√Hz | 0.083 pA/√Hz | 10.5 pA rms | 0.105% | 3.50 mV rms | 19.0 σ |
| ss_cold | 10.00 nA | 9.99 nA | 150 fF | 0.247 pA/√Hz | 0.082 pA/√Hz | 10.9 pA rms | 0.109% | 3.33 mV rms | 18.4 σ |
| ff_hot | 10.00 nA | 9.96 nA | 127 fF | 0.207 pA/√Hz | 0.084 pA/√Hz | 10.3 pA rms | 0.103% | 3.73 mV rms | 19.4 σ |

The overdrive column is 0.2 nA over the noise of one decision. At tt the white floor between 30 and 100 kHz is 0.079 pA/√Hz and gives 8.2 pA, about 60% of the variance. The rest is flicker noise, and the part below 1 Hz is left out. It acts as a slow drift of the read and target currents over a program sequence. The worst of the 100 offset samples at tt (126 pA) and six sigma of noise (63 pA) together stay just below the 200 pA overdrive.

This figure is an estimate from .noise. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the verify_10n transient testbench cannot show the noise. The estimate takes the noise of the integrating operating point as stationary and the integrator as ideal. At tt SUM sees about 40 GΩ (24 pS) from the two cascoded sources, which with 139 fF gives a time constant near 6 ms, far longer than 46 us. Note the following about the estimate:

- The kit gives a fully-on nfet_g5v0d10v5 a thermal noise that can be negative. The read switch is a bench device, so the deck replaces it by its on-resistance at tt (20 kΩ, with the gate at 0 V and the source near 2.98 V). The steering switches inside the mirror (TEST) and the DAC (bit 4 and PARKB) are in series with cascode outputs and stay in. A local copy with those three replaced by 20 kΩ gave the same noise within 1e-5 at all three corners.
- No poly resistor is in the path. The kit's poly resistors are used only in the OTA and the program bias, and the one bench resistor is an ideal resistor with thermal noise.
- In weak inversion the kit's thermal noise reads low. At 10 nA and tt the read pFET alone gives 0.39 of 2qI and a mirror nFET about 0.7 of 2qI. If the five current sources in the path (read FET, mirror input and output, DAC reference and bit 4) each gave the full 2qI, the white floor would be about 0.126 pA/√Hz, the noise of one decision about 15 pA and the overdrive about 14 σ.
- The reference current IREF enters at a pin, and its own noise is not included. The bias currents are ideal. The latch's input noise is not included either.
- The reset samples kT/C on SUM and on REF. With about 138 fF on each that is about 0.24 mV rms at tt, under a tenth of the 3.5 mV integrated noise.
- fg_cell and read_mirror come from their extracted layouts (C only), and the DAC and comparator from their schematics. With `--schematic` the noise of one decision at tt is 10.5 pA as well, on 118 fF of SUM capacitance.

## Runs

Both testbenches are recorded sweeps in sweeps/fgtrim_sweeps.toml, run by `make cmp-offset` and `make verify-noise` with the comparator's REF capacitor in place.

| Command | Runs |
|---|---|
| `signoff sim sweeps/fgtrim_sweeps.toml cmp_offset --corner tt,ss_cold,ff_hot --samples 20 -j 6` | 60 |
| `signoff sim sweeps/fgtrim_sweeps.toml cmp_offset --corner tt --samples 100 -j 6` | 100 |
| `signoff sim sweeps/fgtrim_sweeps.toml cmp_offset --corner tt,ss_cold,ff_hot --samples 0` | 3 |
| `signoff sim sweeps/fgtrim_sweeps.toml verify_noise --corner tt,ss_cold,ff_hot --samples 0` | 3 |

The runs without the REF capacitor (the mean of +142 pA and the 89 pA spread) used a copy of the tree with the old comparator and the same commands.

signoff sets the seed of sample N to N, so samples 1 to 20 use the same seeds at every corner. So a sample's draws are alike at every corner, which is why the corners' extremes come from the same samples. The mismatch comes from the kit's mismatch models, and each run keeps its sample through the bisection's alterparam and reset.

The following was not run:

- mismatch samples of the noise testbench
- the crossing corners
- the offset with the transistor-level DAC and mirror in place of the bench current source and load
- the 1 nA verify timing
- the offset after any trim
- noise in a transient
