#!/usr/bin/env python3
"""Boot: the part powers down from a programmed state and up again in three
supply orders, and the latch is strobed 100 us after the supplies settle, with
the cell 5% above and 5% below the target. Also gives the DAC current at the
strobe against its settled value, the FG shift over the power cycle, the
current pushed back into the program pin, and the FG shift when VDDL alone
drops in the middle of a fine pulse."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402
import vddl_loss  # noqa: E402

TARGET = 100e-9
OVERDRIVE = 0.05
T_VERIFY = 16
RAMP = 10e-6
DOWN = 2e-6           # all supplies leave their operating values here
SETTLED = 42e-6       # last supply reaches its value here
STROBE = SETTLED + 100e-6
# The DAC current is read in the reference stack, which equals bit 4 on the
# same gate line. Bit 4 itself drops by up to 5% in the last microsecond before
# the strobe, once SUM nears the limit of the steering switch.
DAC_PROBE = "@m.xtop.xdac.xref.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]"
WAVES = ["v(cmp_out)", "v(cmp_clk)", "v(xtop.fg)", "i(VVPP)", DAC_PROBE]

# REFERENCES
# Both sinks scale with VDDA and lose their compliance near 0 V, as a
# reference generated from VDDA would, so the DAC gate line has to start
# from wherever the power-down left it.
REFERENCES = ["BIREF iref 0 i = 100n * min(max(v(vdda) / {vdd}, 0), 1) * tanh(v(iref) / 0.1)",
              "BIBIAS ibias 0 i = 1u * min(max(v(vdda) / {vdd}, 0), 1) * tanh(v(ibias) / 0.1)"]

# supply ramps after the power-down: (start of VPP ramp or None, start of VDDA and VDDL ramp)
ORDERS = {"vpp_last": (32e-6, 22e-6), "vpp_absent": (None, 32e-6), "vpp_first": (22e-6, 32e-6)}


def ramp(value, up_at):
    down_end = DOWN + RAMP
    points = f"0 {value} {DOWN:.6e} {value} {down_end:.6e} 0"
    if up_at is not None:
        points += f" {up_at:.6e} 0 {up_at + RAMP:.6e} {value}"
    return f"pwl({points})"


def dac_current(times, drain_current, start, stop):
    """Mean DAC current at code 16 over a window, from the reference cascode's
    drain current, which ngspice gives as positive for a pFET."""
    return measure.mean_between(times, drain_current, start, stop)


def check_settled(current, target=TARGET, tolerance=0.1):
    """The settled DAC current at code 16 must read as the reference, else the
    probe names the wrong device or sign."""
    if not abs(current / target - 1) <= tolerance:
        raise fgbench.BenchError(f"settled DAC current reads {1e9 * current:.3g} nA against "
                                 f"{1e9 * target:.3g} nA: wrong probe")
    return current


def larger_magnitude(first, second):
    return second if abs(second) > abs(first) else first


def run(corner, order, fg, label):
    vpp_at, vdd_at = ORDERS[order]
    schedule = fgbench.Schedule()
    schedule.set("test", 1, at=0.0)
    schedule.set("cmp_rst", 1, at=0.0)
    schedule.set("cmp_rst", 0, at=STROBE - T_VERIFY * fgbench.CLOCK)
    schedule.set("cmp_clk", 1, at=STROBE)
    schedule.set("cmp_clk", 0, at=STROBE + fgbench.CLOCK)
    stop = STROBE + 2 * fgbench.CLOCK
    lines = [f"VDDA vdda 0 {ramp('{vdd}', vdd_at)}",
             f"VDDL vddl_src 0 {ramp('{vddl}', vdd_at)}",
             "RVDDL vddl_src vddl 10",
             f"VVPP vpp 0 {ramp('{vpp}', vpp_at)}" if vpp_at is not None else "VVPP vpp 0 0",
             *REFERENCES, "VIOUT iout 0 1.5", "CCMPOUT cmp_out 0 5f"]
    deck = fgbench.deck_head(corner, f"boot {label}") + lines + schedule.sources()
    deck += fgbench.code_ties(16)
    before = fgbench.child_cpu_seconds()
    # 50 ns steps through the supply ramps, after a 200 ns step put the
    # program-bias string on its false solution at ss_cold
    data = fgbench.run_transient(corner, label, deck, fg, WAVES, stop, tmax="50n")
    cpu = fgbench.child_cpu_seconds() - before
    t = data["time"]
    strobes = measure.crossings(t, data["v(cmp_clk)"], corner.vddl / 2, "rise")
    if len(strobes) != 1:
        raise fgbench.BenchError(f"{label}: expected one strobe")
    decision = measure.value_at(t, data["v(cmp_out)"], strobes[0] + 0.9e-6) > corner.vddl / 2
    shift = measure.value_at(t, data["v(xtop.fg)"], strobes[0]) - measure.value_at(t, data["v(xtop.fg)"], 0.0)
    backfeed = measure.extreme_between(t, data["i(VVPP)"], 0.0, t[-1], "max")

    # DAC current
    # settled is the operating point that the run starts from, before the power-down
    settled = check_settled(dac_current(t, data[DAC_PROBE], DOWN / 2, DOWN))
    # at the strobe is the mean over the integration that the latch decides on
    at_strobe = dac_current(t, data[DAC_PROBE], strobes[0] - T_VERIFY * fgbench.CLOCK, strobes[0])
    return decision, shift, backfeed, settled, at_strobe, cpu


def main():
    try:
        corner = fgbench.Corner()
        volts, amps = fgbench.read_curve(corner)
        errors = 0
        worst_shift = 0.0
        worst_backfeed = float("-inf")
        worst_dac = 0.0
        worst_cpu = 0.0
        for order in ORDERS:
            for sign, side, expected in ((1, "above", True), (-1, "below", False)):
                fg = fgbench.gate_for_current(volts, amps, TARGET * (1 + sign * OVERDRIVE))
                label = f"{order}_{side}"
                decision, shift, backfeed, settled, at_strobe, cpu = run(corner, order, fg, label)
                errors += decision != expected
                worst_shift = max(worst_shift, abs(shift))
                worst_backfeed = max(worst_backfeed, backfeed)
                worst_dac = larger_magnitude(worst_dac, measure.percent_error(at_strobe, settled))
                worst_cpu = max(worst_cpu, cpu)
                print(f"{label}_fg_shift_mv = {1000 * shift:.6g}")
                print(f"{label}_dac_strobe_na = {1e9 * at_strobe:.6g}")
                print(f"{label}_dac_settled_na = {1e9 * settled:.6g}")
            print(f"{order}_vpp_backfeed_ua = {1e6 * backfeed:.6g}")

        # VDDL DROP IN A FINE PULSE
        # VPP and VDDA stay; the shift is taken against the pulse ended in order
        row = fgbench.width_table_row(corner)
        fine_step = row["cycles"] * row["fg_uv_per_cycle"] * 1e-6
        fg = fgbench.gate_for_current(volts, amps, vddl_loss.START_FRACTION * TARGET)
        drop_steps, drop_settled, drop_mission, drop_cpu = vddl_loss.lost_logic(
            corner, fg, row["cycles"], fine_step, "vddl_drop")
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    print(f"fg_shift_mv = {1000 * worst_shift:.6g}")
    print(f"vpp_backfeed_ua = {1e6 * worst_backfeed:.6g}")
    print(f"dac_strobe_error_pct = {worst_dac:.6g}")
    print(f"cpu_s = {worst_cpu:.4g}")
    if drop_settled is None:
        print("vddl_drop: switch gates never return to the mission state", file=sys.stderr)
    else:
        print(f"vddl_drop_switch_off_us = {1e6 * drop_settled:.6g}")
    print(f"vddl_drop_mission_at_end = {int(drop_mission)}")
    print(f"vddl_drop_fg_shift_steps = {abs(drop_steps):.6g}")
    print(f"vddl_drop_cpu_s = {drop_cpu:.4g}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
