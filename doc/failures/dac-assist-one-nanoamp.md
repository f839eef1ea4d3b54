# DAC start-up assist held on at a 1 nA reference

With the assist that lets go near 3% of the 100 nA point, code 16 gave 1.9 to 3.7 times a 1 nA reference, so the stretch rows at 1 nA missed at every corner (model_range +187%, +87% and +276% at tt, ss_cold and ff_hot, and one wrong decision in verify_1n at each).

Cause: the assist compared a copy of the gate-line current with a fixed current from IB (about 10 nA). At a 1 nA reference the line current is always under that level, so KICK stayed high and XPD pulled the line down until the line carried about 2.7 nA. Any threshold that is a fixed current fails at some decade, and lowering it further costs microamps at 1 uA (see the note on the assist at a 10 nA target).

We tried three forms. All figures are from the schematic DAC alone (operating point at 1 nA to 1 uA, and the start-up deck at 100 nA).

| Attempt | Assist | Off at rest, 1 nA to 100 nA | Code 16, 100 us after VDDA settles |
|---|---|---|---|
| 1 | pin split from the gate line by a pFET resistor, a copy at each compared | no at ss_cold (48 mV split at 100 nA with the assist off) | not run |
| 2 | slope detector on the gate line, no hold capacitor | yes, KICK under 0.1 mV | +0.57% (tt), +0.55% (ss_cold), +0.51% (ff_hot) |
| 3 | as 2, with CSLEW and XSLM four times XSLD | yes, KICK under 0.1 mV | -0.02% (tt), -0.06% (ss_cold), +0.01% (ff_hot) |

- Attempt 1 took the reference diode's drain apart from the gate line, so a line that lags its reference shows as a drop across the split element. A pFET with its gate on VSS conducts too little at ss_cold, where the line sits at 1.5 V. At 1 uA the pull-down also clamps the line at VSS, while the bench's ideal reference had been pulling it below VSS, and code 16 read -7.7% (tt) and -18% (ss_cold).
- Attempt 2 couples the line through 0.1 pF into a pFET diode, whose current is mirrored onto KICK against six times XSEN's copy of the line current. The diode carries no current while the line stands still, so the assist is off at every reference, and mismatch cannot turn it on. The kick only began once the line had fallen by a pFET threshold, 24 to 30 us after VDDA settled, and the DAC was still 0.5% high at the boot strobe.
- Attempt 3 adds 0.5 pF from SLEW to VSS, so SLEW lags VDDA during the supply ramp and the kick starts at power-up. The release comes from the same comparison as before.

Fix: attempt 3 is in the DAC. At rest KICK stays under 0.1 mV from 1 nA to 1 uA at every corner. The assist's static cost is XSEN's copy alone, 0.62 IREF.

With the assist off, the model at ff_hot still missed at 1 nA (-4.0%), because the four off steering switches of the dumped bits, L=1 with 1 V across them, pulled 46 pA out of DOUT at 85 C and code 16 read -4.6% against a 1 nA reference. The bit switches are now L=4, and code 16 at 1 nA reads -0.59% (tt), -0.69% (ss_cold) and -0.32% (ff_hot) on the schematic DAC alone. The 6 to 7 pA left at tt and ss_cold does not follow temperature.

With both changes, verify_1n makes no wrong decision at tt, ss_cold or ff_hot, verify_10n none at ss_cold, and boot none at tt with the DAC current at the strobe within 0.04% of settled (fg_cell, fg_switches and read_mirror extracted, the rest schematic). model_range's worst error is 1.14% (tt), 2.55% (ss_cold, at 1 uA) and 0.41% (ff_hot), and at 1 nA -0.19%, -0.63% and +0.41% (model). The 1 uA decade at ss_cold lost 0.27% to the longer bit switches (code 16 -2.66% against -2.39%).
