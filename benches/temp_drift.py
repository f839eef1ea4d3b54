#!/usr/bin/env python3
"""Temperature drift: the cell is set for 100 nA at 25 C, then read in mission
mode (test_en low) with the FG charge held at -40, 25 and 85 C. Also prints the
whole VDDA current in mission mode at each temperature, with VPP at 0 V, IBIAS
and IOUT included."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

TARGET = 100e-9
PROGRAMMED_AT = 25.0
TEMPERATURES = [25.0, -40.0, 85.0]
WAVES = ["i(VIOUT)", "i(VDDA)"]


def mission_read(corner, fg, temp):
    """IOUT and the VDDA current, each averaged over the last 14 us of a 60 us
    mission-mode transient; the FG voltage in the verify state does not depend
    on temperature, so the same .ic holds the same charge."""
    # The tester's controls stay low; test_en low forces the mission state.
    schedule = fgbench.Schedule()
    schedule.wait(2)
    lines = fgbench.deck_head(corner, f"mission read at {temp} C", [f".temp {temp}"])
    lines += fgbench.mission_supplies(vpp="0") + schedule.sources() + fgbench.code_ties(16)
    data = fgbench.run_transient(corner, f"mission_{temp:g}", lines, fg, WAVES, 60e-6,
                                 step="50n", tmax="500n", fg_digits=7)
    t = data["time"]
    iout = -measure.mean_between(t, data["i(VIOUT)"], 45e-6, 59e-6)
    idda = -measure.mean_between(t, data["i(VDDA)"], 45e-6, 59e-6)
    return iout, idda


def main():
    try:
        corner = fgbench.Corner()
        if abs(corner.temp - PROGRAMMED_AT) > 1e-6:
            raise fgbench.BenchError(f"the cell is programmed at {PROGRAMMED_AT} C; run at a corner of that "
                                     f"temperature, not {corner.temp} C")
        volts, amps = fgbench.read_curve(corner)
        fg, calibrated = fgbench.calibrate_gate(corner, TARGET, fgbench.gate_for_current(volts, amps, TARGET),
                                                volts, amps)
        fgbench.check_calibrated(calibrated, TARGET)
        readings = {temp: mission_read(corner, fg, temp) for temp in TEMPERATURES}
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    reference = readings[PROGRAMMED_AT][0]
    for temp, (iout, idda) in readings.items():
        label = f"{temp:g}".replace("-", "m")
        print(f"iout_{label}c_na = {1e9 * iout:.6g}")
        print(f"iout_{label}c_pct = {100 * (iout / reference - 1):.6g}")
        print(f"idda_{label}c_ua = {1e6 * idda:.6g}")


if __name__ == "__main__":
    main()
