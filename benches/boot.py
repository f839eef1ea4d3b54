#!/usr/bin/env python3
"""Boot: the part powers down from a programmed state and up again in three
supply orders, and in a fourth case the supplies settle with test_en low and
test_en rises later. The latch is strobed 100 us after the later of the two,
with the cell 5% above and 5% below the decade's code-16 target. Also gives the
DAC current at the strobe against its settled value, the FG shift over the
power cycle, the current pushed back into the program pin, and, at 100 nA, the
FG shift when VDDL alone drops in the middle of a fine pulse.

usage: boot.py [IREF_A] [--wait]   (IREF 100e-9 by default; --wait strobes
                                   again and again and prints the wait to the
                                   first of a run of correct decisions)"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402
import vddl_loss  # noqa: E402

DEFAULT_DECADE = 100e-9
OVERDRIVE = 0.05
RAMP = 10e-6
DOWN = 2e-6           # all supplies leave their operating values here
SETTLED = 42e-6       # last supply reaches its value here
TEST_EN_RISE = SETTLED + 10e-6
STROBE_AFTER = 100e-6
# The DAC current is read in the reference stack, which equals bit 4. While
# the DAC's start-up window runs, bit 4 copies it through a buffer, within
# about 0.5% at 10 nA. Bit 4 itself drops by up to 5% in the last microsecond
# before the strobe, once SUM nears the limit of the steering switch.
DAC_PROBE = "@m.xtop.xdac.xref.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]"
WAVES = ["v(cmp_out)", "v(cmp_clk)", "v(xtop.fg)", "i(VVPP)", DAC_PROBE]

# supply ramps after the power-down: (start of VPP ramp or None, start of VDDA
# and VDDL ramp, test_en rising or None for test_en tied to VDDL)
ORDERS = {"vpp_last": (32e-6, 22e-6, None), "vpp_absent": (None, 32e-6, None), "vpp_first": (22e-6, 32e-6, None),
          "test_en_late": (32e-6, 22e-6, TEST_EN_RISE)}
WAIT_ORDERS = ["vpp_last", "test_en_late"]
WAIT_STROBES = 10


def references(iref=DEFAULT_DECADE, meters=False):
    """Both sinks scale with VDDA and lose their compliance near 0 V, as a
    reference generated from VDDA would, so the DAC gate line has to start
    from wherever the power-down left it. With meters each sink sits behind a
    0 V source (VMIREF, VMIBIAS) that gives its current."""
    lines = []
    for pin, current in (("iref", iref), ("ibias", 1e-6)):
        node = f"{pin}_meter" if meters else pin
        lines.append(f"B{pin.upper()} {node} 0 i = {current:g} * min(max(v(vdda) / {{vdd}}, 0), 1)"
                     f" * tanh(v({node}) / 0.1)")
        if meters:
            lines.append(f"VM{pin.upper()} {pin} {node} 0")
    return lines


def integrate_cycles(decade):
    """The verify timing of the decade: 16 us at 100 and 10 nA, and at 1 nA
    the 196 us of the 1 nA verify, so 5% of the target integrates well above
    the latch offset."""
    return 16 if decade >= 10e-9 else 196


def ramp(value, up_at):
    down_end = DOWN + RAMP
    points = f"0 {value} {DOWN:.6e} {value} {down_end:.6e} 0"
    if up_at is not None:
        points += f" {up_at:.6e} 0 {up_at + RAMP:.6e} {value}"
    return f"pwl({points})"


def test_en_lines(rise):
    """test_en tied to VDDL, or falling with the supplies and raised by the
    tester at rise."""
    if rise is None:
        return ["RTEN test_en vddl 10k"]
    points = (f"0 {{vddl}} {DOWN:.6e} {{vddl}} {DOWN + fgbench.EDGE:.6e} 0 {rise:.6e} 0 "
              f"{rise + fgbench.EDGE:.6e} {{vddl}}")
    return [f"VTEN ten_src 0 pwl({points})", "RTEN ten_src test_en 10k"]


def start_of(order):
    """The later of the supplies settling and test_en rising."""
    rise = ORDERS[order][2]
    return SETTLED if rise is None else max(SETTLED, rise)


def dac_current(times, drain_current, start, stop):
    """Mean DAC current at code 16 over a window, from the reference cascode's
    drain current, which ngspice gives as positive for a pFET."""
    return measure.mean_between(times, drain_current, start, stop)


def check_settled(current, target=DEFAULT_DECADE, tolerance=0.1):
    """The settled DAC current at code 16 must read as the reference, else the
    probe names the wrong device or sign."""
    if not abs(current / target - 1) <= tolerance:
        raise fgbench.BenchError(f"settled DAC current reads {1e9 * current:.3g} nA against "
                                 f"{1e9 * target:.3g} nA: wrong probe")
    return current


def larger_magnitude(first, second):
    return second if abs(second) > abs(first) else first


def settled_wait(strobes, decisions, expected):
    """Time of the first strobe from which every decision is the expected one.
    A run whose last decision is still wrong has no wait and raises."""
    if not strobes or len(strobes) != len(decisions):
        raise measure.MeasureError(f"{len(strobes)} strobes against {len(decisions)} decisions")
    if any(later <= earlier for earlier, later in zip(strobes, strobes[1:])):
        raise measure.MeasureError("strobe times do not rise")
    wait = None
    for when, decision in zip(strobes, decisions):
        if decision != expected:
            wait = None
        elif wait is None:
            wait = when
    if wait is None:
        raise measure.MeasureError("the last decision is still wrong; strobe for longer")
    return wait


def strobe_times(order, decade, count):
    """Strobes after the start, each closing its own reset and integration."""
    period = (integrate_cycles(decade) + 5) * fgbench.CLOCK
    first = STROBE_AFTER if count == 1 else period
    return [start_of(order) + first + index * period for index in range(count)]


def run(corner, order, fg, label, decade, count=1):
    vpp_at, vdd_at, rise = ORDERS[order]
    cycles = integrate_cycles(decade)
    strobes = strobe_times(order, decade, count)
    schedule = fgbench.Schedule()
    schedule.set("test", 1, at=0.0)
    schedule.set("cmp_rst", 1, at=0.0)
    for index, strobe in enumerate(strobes):
        if index:
            schedule.set("cmp_rst", 1, at=strobes[index - 1] + fgbench.CLOCK)
        schedule.set("cmp_rst", 0, at=strobe - cycles * fgbench.CLOCK)
        schedule.set("cmp_clk", 1, at=strobe)
        schedule.set("cmp_clk", 0, at=strobe + fgbench.CLOCK)
    stop = strobes[-1] + 2 * fgbench.CLOCK
    lines = [f"VDDA vdda 0 {ramp('{vdd}', vdd_at)}",
             f"VDDL vddl_src 0 {ramp('{vddl}', vdd_at)}",
             "RVDDL vddl_src vddl 10",
             f"VVPP vpp 0 {ramp('{vpp}', vpp_at)}" if vpp_at is not None else "VVPP vpp 0 0",
             *references(decade), "VIOUT iout 0 1.5", "CCMPOUT cmp_out 0 5f", "CSUPPLYOK supply_ok 0 5f",
             *test_en_lines(rise)]
    deck = fgbench.deck_head(corner, f"boot {label}") + lines + schedule.sources()
    deck += fgbench.code_ties(16)
    before = fgbench.child_cpu_seconds()
    # 50 ns steps through the supply ramps, after a 200 ns step put the
    # program-bias string on its false solution at ss_cold
    data = fgbench.run_transient(corner, label, deck, fg, WAVES, stop, tmax="50n")
    cpu = fgbench.child_cpu_seconds() - before
    t = data["time"]
    found = measure.crossings(t, data["v(cmp_clk)"], corner.vddl / 2, "rise")
    if len(found) != len(strobes):
        raise fgbench.BenchError(f"{label}: expected {len(strobes)} strobes, found {len(found)}")
    decisions = [measure.value_at(t, data["v(cmp_out)"], when + 0.9e-6) > corner.vddl / 2 for when in found]
    shift = measure.value_at(t, data["v(xtop.fg)"], found[0]) - measure.value_at(t, data["v(xtop.fg)"], 0.0)
    backfeed = measure.extreme_between(t, data["i(VVPP)"], 0.0, t[-1], "max")

    # DAC current
    # settled is the operating point that the run starts from, before the power-down
    settled = check_settled(dac_current(t, data[DAC_PROBE], DOWN / 2, DOWN), decade)
    # at the strobe is the mean over the integration that the latch decides on
    at_strobe = dac_current(t, data[DAC_PROBE], found[0] - cycles * fgbench.CLOCK, found[0])
    return decisions, found, shift, backfeed, settled, at_strobe, cpu


def sides(volts, amps, decade):
    for sign, side, expected in ((1, "above", True), (-1, "below", False)):
        yield side, expected, fgbench.gate_for_current(volts, amps, decade * (1 + sign * OVERDRIVE))


def wait_run(corner, volts, amps, decade):
    """Wait from the later of supplies and test_en to the first of a run of
    correct decisions, in each case and on each side."""
    worst = 0.0
    for order in WAIT_ORDERS:
        for side, expected, fg in sides(volts, amps, decade):
            label = f"{order}_{side}"
            decisions, found, _, _, _, _, cpu = run(corner, order, fg, label, decade, WAIT_STROBES)
            wait = settled_wait(found, decisions, expected) - start_of(order)
            worst = max(worst, wait)
            print(f"{label}_wrong_decisions = {sum(decision != expected for decision in decisions)}")
            print(f"{label}_wait_us = {1e6 * wait:.6g}")
            print(f"{label}_cpu_s = {cpu:.4g}")
    print(f"strobe_period_us = {1e6 * (integrate_cycles(decade) + 5) * fgbench.CLOCK:.6g}")
    print(f"wait_us = {1e6 * worst:.6g}")


def parse(words):
    wait = "--wait" in words
    rest = [word for word in words if word != "--wait"]
    if len(rest) > 1:
        fgbench.fail(__doc__)
    try:
        decade = float(rest[0]) if rest else DEFAULT_DECADE
    except ValueError:
        fgbench.fail(__doc__)
    if not 1e-10 <= decade <= 1e-6:
        fgbench.fail(f"IREF {decade:g} A lies outside the DAC's range\n{__doc__}")
    return decade, wait


def main():
    decade, wait = parse(sys.argv[1:])
    try:
        corner = fgbench.Corner()
        volts, amps = fgbench.read_curve(corner)
        if wait:
            wait_run(corner, volts, amps, decade)
            return
        errors = 0
        worst_shift = 0.0
        worst_backfeed = float("-inf")
        worst_dac = 0.0
        worst_cpu = 0.0
        for order in ORDERS:
            for side, expected, fg in sides(volts, amps, decade):
                label = f"{order}_{side}"
                decisions, _, shift, backfeed, settled, at_strobe, cpu = run(corner, order, fg, label, decade)
                errors += decisions[0] != expected
                worst_shift = max(worst_shift, abs(shift))
                worst_backfeed = max(worst_backfeed, backfeed)
                worst_dac = larger_magnitude(worst_dac, measure.percent_error(at_strobe, settled))
                worst_cpu = max(worst_cpu, cpu)
                print(f"{label}_fg_shift_mv = {1000 * shift:.6g}")
                print(f"{label}_dac_strobe_na = {1e9 * at_strobe:.6g}")
                print(f"{label}_dac_settled_na = {1e9 * settled:.6g}")
            print(f"{order}_vpp_backfeed_ua = {1e6 * backfeed:.6g}")

        # VDDL DROP IN A FINE PULSE
        # VPP and VDDA stay; the shift is taken against the pulse ended in
        # order. The case does not depend on IREF, so it runs at 100 nA only.
        drop = None
        if decade == DEFAULT_DECADE:
            row = fgbench.width_table_row(corner)
            fine_step = row["cycles"] * row["fg_uv_per_cycle"] * 1e-6
            fg = fgbench.gate_for_current(volts, amps, vddl_loss.START_FRACTION * vddl_loss.TARGET)
            drop = vddl_loss.lost_logic(corner, fg, row["cycles"], fine_step, "vddl_drop")
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    print(f"fg_shift_mv = {1000 * worst_shift:.6g}")
    print(f"vpp_backfeed_ua = {1e6 * worst_backfeed:.6g}")
    print(f"dac_strobe_error_pct = {worst_dac:.6g}")
    print(f"cpu_s = {worst_cpu:.4g}")
    if drop is not None:
        drop_steps, drop_settled, drop_mission, drop_cpu = drop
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
