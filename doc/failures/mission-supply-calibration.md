# Mission-supply bench calibrated at the wrong VDDA

The first runs of the mission-supply bench away from tt read IOUT at VDDA 3.3 V as 263 nA at ss_cold and 0.6 nA at ff_hot, against the 100 nA it sets. At tt it read 100.02 nA.

Cause: the bench sets the cell at VDDA 3.3 V, but the read-curve sweep that gives its first FG guess ran at the corner's own VDDA (3.0 V at ss_cold, 3.6 V at ff_hot). The guess was about 0.3 V off, and the two Newton rounds of the calibration did not close that gap. Nothing checked the calibrated current, so the bench measured the wrong cell.

Fix: the read curve now runs at VDDA 3.3 V as well, and the bench fails when the calibration ends more than 1% from its target (unit test in tests/test_fgbench.py). At all three corners IOUT then reads 100.02 nA at 3.3 V, and moves -0.09 to -0.10% at 3.0 V and +0.08 to +0.09% at 3.6 V (extracted core).
