#!/usr/bin/env python3
"""Verify at a low target: the read current sits a set overdrive above and below
the target, the latch is strobed a fixed time into the read phase, and every
wrong decision counts. Each run starts from a program phase.

usage: verify.py TARGET_A OVERDRIVE STROBE_S   (e.g. 10e-9 0.02 50e-6)"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

T_HOLD = 16
WAVES = ["v(cmp_out)", "v(cmp_clk)", "v(p_rd)", "v(xtop.fg)"]


def decide(corner, target, fg, strobe_after, label):
    schedule = fgbench.Schedule()
    schedule.set("test", 1)
    schedule.wait(3)
    schedule.program_pulse(T_HOLD, inject=False)
    # the read phase opens one clock before the reset starts
    cycles = round(strobe_after / fgbench.CLOCK) - 5
    schedule.verify(cycles)
    schedule.wait(1)
    lines = fgbench.deck_head(corner, f"verify {label}")
    lines += fgbench.supplies(iref=f"{target:g}") + schedule.sources() + fgbench.code_ties(16)
    data = fgbench.run_transient(corner, label, lines, fg, WAVES, schedule.time)
    t = data["time"]
    read_start = measure.crossings(t, data["v(p_rd)"], corner.vddl / 2, "fall")
    strobes = measure.crossings(t, data["v(cmp_clk)"], corner.vddl / 2, "rise")
    if len(read_start) != 1 or len(strobes) != 1:
        raise fgbench.BenchError(f"{label}: expected one read phase and one strobe")
    decision = measure.value_at(t, data["v(cmp_out)"], strobes[0] + 0.9e-6) > corner.vddl / 2
    return decision, strobes[0] - read_start[0]


def main():
    try:
        target, overdrive, strobe_after = (float(word) for word in sys.argv[1:4])
    except ValueError:
        fgbench.fail(__doc__)
    try:
        corner = fgbench.Corner()
        volts, amps = fgbench.read_curve(corner)
        errors = 0
        for sign, label, expected in ((1, "above", True), (-1, "below", False)):
            wanted = target * (1 + sign * overdrive)
            fg, read = fgbench.calibrate_gate(corner, wanted, fgbench.gate_for_current(volts, amps, wanted),
                                              volts, amps, iref=f"{target:g}")
            print(f"{label}_read_pct = {100 * (read / target - 1):.6g}")
            decision, strobe_at = decide(corner, target, fg, strobe_after, label)
            errors += decision != expected
            print(f"{label}_decision = {int(decision)}")
        print(f"strobe_us = {1e6 * strobe_at:.6g}")
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
