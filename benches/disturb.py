#!/usr/bin/env python3
"""Read disturb: FG shift over 100 read phases, less the shift of the same run
with injection disabled, so that only injection counts."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

PHASES = 100
T_VERIFY = 4
WAVES = ["v(xtop.fg)", "v(xtop.vwp)"]


def main():
    try:
        corner = fgbench.Corner()
        volts, amps = fgbench.read_curve(corner)
        fg = fgbench.gate_for_current(volts, amps, 100e-9)
        schedule = fgbench.Schedule()
        schedule.set("test", 1, at=0.0)
        schedule.wait(2)
        start = schedule.time
        for _ in range(PHASES):
            schedule.verify(T_VERIFY)
        stop = schedule.time + fgbench.CLOCK
        deck = fgbench.deck_head(corner, "read disturb")
        deck += fgbench.supplies() + schedule.sources() + fgbench.code_ties(16)
        deck += [fgbench.top_instance(), fgbench.initial_conditions(fg),
                 ".control", fgbench.osdi_control(), "set wr_singlescale", "set wr_vecnames",
                 "save " + " ".join(WAVES),
                 f"tran 20n {stop:.6e} 0 200n",
                 "wrdata with_injection.dat " + " ".join(WAVES),
                 "alterparam hci_alpha = 0", "reset",
                 f"tran 20n {stop:.6e} 0 200n",
                 "wrdata without_injection.dat " + " ".join(WAVES),
                 ".endc", ".end"]
        fgbench.run_ngspice("\n".join(deck) + "\n", "disturb", corner.folder)
        shifts = []
        for name in ("with_injection", "without_injection"):
            data = measure.load_wrdata(os.path.join(corner.folder, f"{name}.dat"), WAVES)
            t = data["time"]
            fgbench.check_operating_point(t, data["v(xtop.vwp)"], corner.vdd)
            shifts.append(measure.value_at(t, data["v(xtop.fg)"], stop - 0.5e-6)
                          - measure.value_at(t, data["v(xtop.fg)"], start))
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    print(f"raw_shift_mv = {1000 * shifts[0]:.6g}")
    print(f"shift_mv = {1000 * abs(shifts[0] - shifts[1]):.6g}")


if __name__ == "__main__":
    main()
