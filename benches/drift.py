#!/usr/bin/env python3
"""Numerical drift: the whole circuit walks the sequencer's program and verify
phases with injection off, and the FG change per phase is compared with the
fine step of the width table at this corner."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

TARGET = 100e-9
START_FRACTION = 0.90
PHASES = 4
T_VERIFY = 16
WAVES = ["v(xtop.fg)", "v(cmp_clk)"]


def schedule_for(t_inject):
    schedule = fgbench.Schedule()
    schedule.set("test", 1)
    schedule.wait(3)
    schedule.verify(T_VERIFY)
    for _ in range(PHASES):
        schedule.program_pulse(t_inject)
        schedule.verify(T_VERIFY)
    schedule.wait(1)
    return schedule


def main():
    try:
        corner = fgbench.Corner()
        row = fgbench.width_table_row(corner)
        fine_step = row["cycles"] * row["fg_uv_per_cycle"] * 1e-6
        volts, amps = fgbench.read_curve(corner)
        fg = fgbench.gate_for_current(volts, amps, START_FRACTION * TARGET)
        schedule = schedule_for(row["cycles"])
        lines = fgbench.deck_head(corner, "numerical drift with injection off")
        lines += fgbench.supplies() + schedule.sources() + fgbench.code_ties(16)
        data = fgbench.run_transient(corner, "drift", lines, fg, WAVES, schedule.time,
                                     control=["alterparam hci_alpha = 0", "reset"])
        t = data["time"]
        strobes = measure.crossings(t, data["v(cmp_clk)"], corner.vddl / 2, "rise")
        if len(strobes) != PHASES + 1:
            raise fgbench.BenchError(f"expected {PHASES + 1} verify strobes, found {len(strobes)}")
        drifts = measure.steps([measure.value_at(t, data["v(xtop.fg)"], strobe) for strobe in strobes])
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    worst = max(drifts, key=abs)
    for index, drift in enumerate(drifts, start=1):
        print(f"phase{index}_drift_uv = {1e6 * drift:.6g}")
    print(f"fine_step_uv = {1e6 * fine_step:.6g}")
    print(f"drift_uv = {1e6 * worst:.6g}")
    print(f"drift_pct = {100 * abs(worst) / fine_step:.6g}")


if __name__ == "__main__":
    main()
