#!/usr/bin/env python3
"""Mission supply: the cell is set for 100 nA at VDDA 3.3 V, then VDDA moves
to 3.0 and 3.6 V with the FG charge held, and IOUT is read at each level in
mission mode (test_en low)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

TARGET = 100e-9
PROGRAMMED_AT = 3.3
# plateaus: (VDDA, start, end); IOUT is averaged over the last 10 us of each
LEVELS = [(3.3, 0.0, 40e-6), (3.0, 45e-6, 85e-6), (3.6, 90e-6, 130e-6)]
WAVES = ["i(VIOUT)"]


def vdda_source():
    points = []
    for vdda, start, end in LEVELS:
        points += [f"{start:.6e} {vdda}", f"{end:.6e} {vdda}"]
    return f"VDDA vdda 0 pwl({' '.join(points)})"


def main():
    try:
        corner = fgbench.Corner()
        corner.vdd = PROGRAMMED_AT
        programmed_at = [f".param vdd={PROGRAMMED_AT}"]
        volts, amps = fgbench.read_curve(corner, extra=programmed_at)
        lines = fgbench.deck_head(corner, "mission supply", programmed_at)
        supplies = [line for line in fgbench.mission_supplies(vpp="0") if not line.startswith("VDDA ")]
        fg, calibrated = fgbench.calibrate_gate(corner, TARGET, fgbench.gate_for_current(volts, amps, TARGET),
                                                volts, amps, extra=programmed_at)
        fgbench.check_calibrated(calibrated, TARGET)
        lines += [vdda_source()] + supplies + fgbench.Schedule().sources() + fgbench.code_ties(16)
        data = fgbench.run_transient(corner, "mission_supply", lines, fg, WAVES, LEVELS[-1][2],
                                     step="50n", tmax="500n", fg_digits=7)
        t = data["time"]
        currents = {vdda: -measure.mean_between(t, data["i(VIOUT)"], end - 10e-6, end)
                    for vdda, _, end in LEVELS}
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    reference = currents[PROGRAMMED_AT]
    for vdda, current in currents.items():
        label = f"{vdda:.1f}".replace(".", "v")
        print(f"iout_{label}_na = {1e9 * current:.6g}")
        print(f"iout_{label}_pct = {100 * (current / reference - 1):.6g}")


if __name__ == "__main__":
    main()
