#!/usr/bin/env python3
"""Programming current: mean VPP plus VDDA current over one whole program phase."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

T_INJECT = 16
WAVES = ["i(VVPP)", "i(VDDA)", "v(p_rd)", "v(xtop.fg)"]


def main():
    try:
        corner = fgbench.Corner()
        volts, amps = fgbench.read_curve(corner)
        fg_start = fgbench.gate_for_current(volts, amps, 0.95e-7)
        schedule = fgbench.Schedule()
        schedule.wait(4)
        schedule.program_pulse(T_INJECT)
        schedule.wait(4)
        t_stop = schedule.time
        lines = fgbench.deck_head(corner, "programming current")
        lines += fgbench.supplies() + schedule.sources() + fgbench.code_ties(16)
        data = fgbench.run_transient(corner, "prog_current", lines, fg_start, WAVES, t_stop)
        t = data["time"]
        half = corner.vddl / 2
        begin = measure.crossings(t, data["v(p_rd)"], half, "rise")
        end = measure.crossings(t, data["v(p_rd)"], half, "fall")
        if len(begin) != 1 or len(end) != 1:
            raise fgbench.BenchError("expected exactly one program phase")
        window = (begin[0], end[0] + 1e-6)
        vpp = -measure.mean_between(t, data["i(VVPP)"], *window)
        vdda = -measure.mean_between(t, data["i(VDDA)"], *window)
        total = [-(a + b) for a, b in zip(data["i(VVPP)"], data["i(VDDA)"])]
        peak = measure.extreme_between(t, total, *window, "max")
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    print(f"vpp_ua = {1e6 * vpp:.6g}")
    print(f"vdda_ua = {1e6 * vdda:.6g}")
    print(f"total_ua = {1e6 * (vpp + vdda):.6g}")
    print(f"peak_ua = {1e6 * peak:.6g}")


if __name__ == "__main__":
    main()
