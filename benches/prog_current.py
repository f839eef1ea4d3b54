#!/usr/bin/env python3
"""Programming current: mean VPP plus VDDA current over one whole program phase."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

T_INJECT = 16
WAVES = ["i(VVPP)", "i(VDDA)", "v(p_rd)", "v(xtop.fg)", "v(xtop.vwp)"]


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
        deck = fgbench.deck_head(corner, "programming current")
        deck += fgbench.supplies() + schedule.sources() + fgbench.code_ties(16)
        deck += [fgbench.top_instance(),
                 f".ic v(xtop.fg)={fg_start:.6f}",
                 ".control", fgbench.osdi_control(),
                 "set wr_singlescale", "set wr_vecnames",
                 "save " + " ".join(WAVES),
                 f"tran 20n {t_stop:.6e} 0 200n",
                 "wrdata prog_current.dat " + " ".join(WAVES),
                 ".endc", ".end"]
        fgbench.run_ngspice("\n".join(deck) + "\n", "prog_current", corner.folder)
        data = measure.load_wrdata(os.path.join(corner.folder, "prog_current.dat"), WAVES)
        t = data["time"]
        fgbench.check_operating_point(t, data["v(xtop.vwp)"], corner.vdd)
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
