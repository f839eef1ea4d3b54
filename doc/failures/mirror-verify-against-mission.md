# Read mirror output differs between SUM and IOUT

The plan gives verify against mission 0.1% of the programmed-error budget. The read mirror alone takes more than that. The mirror_steer deck feeds the read current into RDC and compares the output steered to SUM (held at 1.1 V, IOUT at 1.5 V) with the same output steered to IOUT at 0.5 V and at VDDA − 0.5 V. The worst of the four cases (100 nA and 10 nA, both IOUT ends) is:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 0.145% | 0.145% |
| ss_cold | 0.124% | 0.124% |
| ff_hot | 0.176% | 0.175% |

The layout adds nothing, so the cause is in the circuit. We split the error at 10 nA (tt) with a probe on the output cascode drains:
- The output cascode passes only a small part of the output swing to the mirror FETs. XOUT moves about 4 mV over 0.6 V of MOUT, so the copy changes by −0.061% at IOUT = 0.5 V and +0.083% at 2.8 V.
- Leakage at MOUT and the two outputs, the difference between the cascode drain current and the pin current, gives −0.052% and +0.062%. At 100 nA this part is ten times smaller in relative terms.

A 2 um long output cascode halves the first part at 100 nA, but the 10 nA case stays at 0.127% (tt) and 0.168% (ff_hot), because the leakage part grows at 85 C. Meeting 0.1% needs a change in the circuit, for example a regulated output cascode together with lower-leakage steering, or a narrower IOUT range in the plan. We have not changed the schematic. The read mirror configuration therefore signs off with its recovery row, and the deck stays in benches/ for a verify_against_mission row once the circuit is changed.
