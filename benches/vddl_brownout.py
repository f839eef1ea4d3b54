#!/usr/bin/env python3
"""Logic supply brown-out during a coarse pulse: VDDL sags to a level from
0.6 to 1.5 V and stays there for 100 us while the logic, on that sagging
supply, ends the pulse in the normal order. VPP stays at 5.5 V. The FG shift
at each level is taken against the same pulse ended with VDDL kept."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402
import vddl_loss  # noqa: E402

TARGET = 100e-9
LEVELS = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5]
VPP = 5.5
INJECTED = 20              # cycles of injection before the logic ends the pulse
HOLD = 100e-6              # VDDL held at the level
EDGE = 1e-6                # VDDL fall and return
EDGE_POINTS = 20           # breakpoints on each VDDL edge, against the xhigh_po false solution
MISSION_READ = 20e-6       # FG read this long after VDDL returns
TRIP_SWEEP = 2e-3          # VDDL from 1.6 to 0.5 V and back, each way


def vddl_wave(level, fall):
    """PWL pairs of VDDL: nominal, down to level over EDGE so that it arrives
    when the logic ends the pulse at fall, held for HOLD, then back."""
    pairs = ["0 {vddl}", f"{fall - EDGE:.9e} {{vddl}}"]
    for start, low_first in ((fall - EDGE, False), (fall + HOLD, True)):
        for index in range(1, EDGE_POINTS):
            share = index / EDGE_POINTS
            if low_first:
                share = 1 - share
            pairs.append(f"{start + index * EDGE / EDGE_POINTS:.9e} {{vddl - ({share:.4f}) * (vddl - {level})}}")
        pairs.append(f"{start + EDGE:.9e} {{{level}}}" if not low_first else f"{start + EDGE:.9e} {{vddl}}")
    return pairs


def supply_lines(level, fall):
    """The bench's supplies at VPP 5.5 V, with VDDL sagging to level (None keeps it)."""
    lines = []
    for line in fgbench.supplies(vpp=f"{VPP}"):
        if line.startswith("VDDL "):
            wave = "{vddl}" if level is None else f"pwl({' '.join(vddl_wave(level, fall))})"
            lines += [f"VDDL vddl_src 0 {wave}", "RVDDL vddl_src vddl 10"]
        else:
            lines.append(line)
    return lines


def worst_level(shifts):
    """The level whose shift has the largest magnitude, and that shift."""
    if not shifts:
        raise measure.MeasureError("no brown-out level was run")
    level = max(shifts, key=lambda key: abs(shifts[key]))
    return level, shifts[level]


def run(corner, fg, level, label):
    """One run with VDDL sagging to level (None for the reference). Returns the
    FG at the read time and the time from the fall until every switch gate is
    back in its mission state (None if never within the hold)."""
    schedule, fall = vddl_loss.pulse_schedule(2 * INJECTED, reference=True)
    stop = fall + HOLD + EDGE + MISSION_READ
    lines = fgbench.deck_head(corner, f"VDDL brown-out during a coarse pulse, {label}")
    lines += supply_lines(level, fall) + schedule.sources(supply="vddl") + fgbench.code_ties(16)
    data = fgbench.run_transient(corner, label, lines, fg, vddl_loss.WAVES, stop)
    t = data["time"]
    vddl_loss.check_vhi(t, data["v(xtop.vhi)"], max(VPP, corner.vdd), label)
    fgbench.check_cell_rails(t, data, corner)
    levels = vddl_loss.mission_levels(t, data, data["v(xtop.vhi)"], 1e-6)
    settled = vddl_loss.settle_time(t, data, levels, data["v(xtop.vhi)"], fall, fall + HOLD)
    read_at = stop - fgbench.CLOCK
    if not vddl_loss.mission_levels_hold(t, data, levels, read_at):
        raise fgbench.BenchError(f"{label}: the switches are not in the mission state at the read")
    return measure.value_at(t, data["v(xtop.fg)"], read_at), settled


def trip_points(corner):
    """The supply monitor alone at VPP 5.5 V, VDDL swept slowly down to 0.5 V and up:
    the VDDL levels at which VDDL_LOST rises and falls again."""
    sweep = (f"VDDL vddl 0 pwl(0 1.6 20u 1.6 {20e-6 + TRIP_SWEEP:.6e} 0.5 {40e-6 + TRIP_SWEEP:.6e} 0.5"
             f" {40e-6 + 2 * TRIP_SWEEP:.6e} 1.6)")
    lines = fgbench.deck_head(corner, "VDDL trip points of the supply monitor")
    lines += [f"VVPP vpp 0 {VPP}", "VDDA vdda 0 {vdd}", sweep,
              "XSUP vpp vdda vddl 0 vhi lost supply_ok supply_monitor",
              "CLOST lost 0 500f", "CSUPPLYOK supply_ok 0 5f",
              ".control", f"tran 200n {60e-6 + 2 * TRIP_SWEEP:.6e}",
              "let half = v(vhi)/2",
              "meas tran trip_fall find v(vddl) when v(lost)=half rise=1",
              "meas tran trip_rise find v(vddl) when v(lost)=half fall=1",
              "print trip_fall trip_rise", ".endc", ".end"]
    log = fgbench.run_ngspice("\n".join(lines) + "\n", "trip_points", corner.folder)
    found = fgbench.values(log, ["trip_fall", "trip_rise"])
    return found["trip_fall"], found["trip_rise"]


def main():
    try:
        corner = fgbench.Corner()
        row = fgbench.width_table_row(corner)
        fine_step = row["cycles"] * row["fg_uv_per_cycle"] * 1e-6
        volts, amps = fgbench.read_curve(corner)
        fg = fgbench.gate_for_current(volts, amps, vddl_loss.START_FRACTION * TARGET)
        before = fgbench.child_cpu_seconds()
        trip_fall, trip_rise = trip_points(corner)
        print(f"vddl_trip_fall_v = {trip_fall:.6g}")
        print(f"vddl_trip_rise_v = {trip_rise:.6g}")
        print(f"vddl_trip_low_v = {min(trip_fall, trip_rise):.6g}")
        print(f"vddl_trip_high_v = {max(trip_fall, trip_rise):.6g}")
        reference, _ = run(corner, fg, None, "reference")
        shifts = {}
        for level in LEVELS:
            label = f"level_{level:.2f}".replace(".", "p")
            fg_end, settled = run(corner, fg, level, label)
            shifts[level] = vddl_loss.shift_in_steps(reference, fg_end, fine_step)
            print(f"{label}_shift_steps = {shifts[level]:.6g}")
            if settled is None:
                print(f"{label}: switch gates out of the mission state for the whole sag", file=sys.stderr)
            else:
                print(f"{label}_switch_off_us = {1e6 * settled:.6g}")
        level, shift = worst_level(shifts)
        cpu = fgbench.child_cpu_seconds() - before
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    print(f"fine_step_uv = {1e6 * fine_step:.6g}")
    print(f"worst_level_v = {level:.6g}")
    print(f"fg_shift_steps = {abs(shift):.6g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
