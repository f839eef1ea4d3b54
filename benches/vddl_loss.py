#!/usr/bin/env python3
"""Logic supply lost during a coarse pulse: VDDL falls in the middle of the
injection while VPP stays for 1 ms, and the FG shift after the fall is taken
against the same deck with VDDL kept and the pulse ended in the normal order."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

TARGET = 100e-9
START_FRACTION = 0.90
COARSE = 64
VDDL_EDGE = 1e-6
FALL_POINTS = 20           # time points forced on the VDDL fall
VPP_HOLD = 1e-3
VPP_RAMP = 10e-6
MISSION_READ = 20e-6       # FG read this long after the last supply change
BAND = 0.1                 # mission band of a switch gate, as a fraction of VHI
GATES = ["gwp1", "gwp2", "gid1", "gid2", "gbd1", "gbd2", "grd1", "grd2", "gcg1", "gcg2"]
GATE_WAVES = [f"v(xtop.xsw.{gate})" for gate in GATES]
WAVES = ["v(xtop.fg)", "v(xtop.cg)", "v(xtop.vhi)"] + GATE_WAVES


def pulse_schedule(width, reference):
    """Test mode, then the sequencer's program steps and half of the injection.
    The reference ends the pulse in the reverse order and leaves test mode.
    Returns the schedule and the time at which VDDL falls in the other run."""
    schedule = fgbench.Schedule()
    schedule.set("test", 1)
    schedule.wait(3)
    for name in ("p_rd", "p_cg", "p_wp", "p_bd"):
        schedule.set(name, 1)
        schedule.wait(1)
    schedule.wait(1)
    schedule.set("p_id", 1)
    schedule.wait(width // 2)
    fall = schedule.time
    if reference:
        for name in ("p_id", "p_bd", "p_wp", "p_cg", "p_rd", "test"):
            schedule.set(name, 0)
            schedule.wait(1)
    return schedule, fall


def collapsing_sources(schedule, fall, edge=VDDL_EDGE):
    """Tester waveforms of the controls up to the fall, after which every
    control follows VDDL down, as the logic's outputs do."""
    lines = []
    for name, events in schedule.events.items():
        points = []
        level = 0
        for when, value in sorted(events, key=lambda item: item[0]):
            if when > fall:
                raise fgbench.BenchError(f"{name} changes after VDDL falls")
            if when == 0.0:
                points = [f"0 {'{vddl}' if value else '0'}"]
            else:
                points.append(f"{when:.9e} {'{vddl}' if level else '0'}")
                points.append(f"{when + fgbench.EDGE:.9e} {'{vddl}' if value else '0'}")
            level = value
        points.append(f"{fall + fgbench.EDGE:.9e} {'{vddl}' if level else '0'}")
        points.append(f"{fall + edge:.9e} 0")
        lines.append(f"V{name.upper()} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"R{name.upper()} {name}_src {name} 1k")
    return lines


def vddl_fall(fall, points=FALL_POINTS, edge=VDDL_EDGE):
    """PWL pairs of VDDL falling linearly from fall. The points between the
    ends are breakpoints, which keep the solver's step within edge / points
    while the logic supply collapses. With 200 ns steps there the kit's
    xhigh_po resistors in prog_bias jumped to a false solution (node
    voltages of -96 V and 14 kV) at ss_cold."""
    pairs = ["0 {vddl}", f"{fall:.9e} {{vddl}}"]
    for index in range(1, points):
        share = 1 - index / points
        pairs.append(f"{fall + index * edge / points:.9e} {{vddl*{share:.4f}}}")
    pairs.append(f"{fall + edge:.9e} 0")
    return pairs


def supply_lines(fall, vpp_off, iref="100n"):
    """The bench's supplies with VDDL falling at fall (None keeps it) and VPP
    removed at vpp_off (None keeps it)."""
    lines = []
    for line in fgbench.supplies(iref=iref):
        if line.startswith("VDDL "):
            if fall is None:
                line = "VDDL vddl_src 0 {vddl}"
            else:
                line = f"VDDL vddl_src 0 pwl({' '.join(vddl_fall(fall))})"
            lines += [line, "RVDDL vddl_src vddl 10"]
        elif line.startswith("VVPP ") and vpp_off is not None:
            lines.append(f"VVPP vpp 0 pwl(0 {{vpp}} {vpp_off:.9e} {{vpp}} {vpp_off + VPP_RAMP:.9e} 0)")
        else:
            lines.append(line)
    return lines


def mission_levels(times, waves, vhi, when):
    """Each switch gate's mission level, high (True) or low, from the mission
    state at time when."""
    rail = measure.value_at(times, vhi, when)
    levels = {}
    for name in GATE_WAVES:
        value = measure.value_at(times, waves[name], when)
        if BAND * rail < value < (1 - BAND) * rail:
            raise fgbench.BenchError(f"{name} at {value:.3f} V with VHI at {rail:.3f} V is no mission level")
        levels[name] = value > rail / 2
    return levels


def mission_levels_hold(times, waves, levels, when):
    rail = measure.value_at(times, waves["v(xtop.vhi)"], when)
    return all(in_band(measure.value_at(times, waves[name], when), high, rail)
               for name, high in levels.items())


def check_vhi(times, vhi, ceiling, name, tolerance=0.05):
    """VHI is only ever charged from VPP or VDDA, so a record in which it
    rises above both shows a time step that the solver accepted wrongly."""
    for when, value in zip(times, vhi):
        if value > ceiling + tolerance:
            raise fgbench.BenchError(f"{name}: VHI at {value:.3f} V above its supplies at "
                                     f"{1e6 * when:.3f} us: solver failure")


def in_band(value, high, rail, band=BAND):
    return value >= (1 - band) * rail if high else value <= band * rail


def settle_time(times, waves, levels, vhi, start, stop, band=BAND):
    """Time from start after which every wave stays in its band of the rail
    until stop, or None when one is still out of it at stop."""
    window = [index for index, when in enumerate(times) if start <= when <= stop]
    if not window or stop <= start:
        raise measure.MeasureError("settling window holds no sample")
    settled_from = None
    for index in window:
        inside = True
        for name, high in levels.items():
            if name not in waves:
                raise measure.MeasureError(f"no record of {name}")
            inside = inside and in_band(waves[name][index], high, vhi[index], band)
        if not inside:
            settled_from = None
        elif settled_from is None:
            settled_from = times[index]
    if settled_from is None:
        return None
    return settled_from - start


def shift_in_steps(fg_reference, fg_lost, fine_step):
    """FG shift of the run with VDDL lost against the reference, in fine steps,
    positive for charge added (the FG lower)."""
    if not fine_step > 0:
        raise measure.MeasureError("the fine step must be positive")
    for value in (fg_reference, fg_lost):
        if value != value:
            raise measure.MeasureError("an FG value is missing")
    return (fg_reference - fg_lost) / fine_step


def lost_logic(corner, fg, width, fine_step, label, vpp_hold=None):
    """Runs the deck with VDDL lost in the middle of an injection of width
    cycles and its reference. With vpp_hold, VPP is removed that long after
    the fall. Returns the shift in fine steps, the time until every switch gate
    is back in its mission state (None if never), whether the run ended in the
    mission state, and the CPU time."""
    before = fgbench.child_cpu_seconds()
    results = {}
    for reference in (True, False):
        schedule, fall = pulse_schedule(width, reference)
        vpp_off = None if vpp_hold is None else fall + vpp_hold
        last_change = fall + VDDL_EDGE if vpp_off is None else vpp_off + VPP_RAMP
        stop = max(last_change, schedule.time) + MISSION_READ
        lines = fgbench.deck_head(corner, f"VDDL lost during a pulse, {label}")
        if reference:
            lines += supply_lines(None, vpp_off) + schedule.sources()
        else:
            lines += supply_lines(fall, vpp_off) + collapsing_sources(schedule, fall)
        lines += fgbench.code_ties(16)
        name = f"{label}_{'reference' if reference else 'lost'}"
        data = fgbench.run_transient(corner, name, lines, fg, WAVES, stop)
        t = data["time"]
        check_vhi(t, data["v(xtop.vhi)"], max(corner.vpp, corner.vdd), name)
        fgbench.check_cell_rails(t, data, corner)
        levels = mission_levels(t, data, data["v(xtop.vhi)"], 1e-6)
        window = stop - fgbench.CLOCK if vpp_off is None else vpp_off
        settled = settle_time(t, data, levels, data["v(xtop.vhi)"], fall, window)
        read_at = stop - fgbench.CLOCK
        ending = mission_levels_hold(t, data, levels, read_at)
        if reference and not ending:
            raise fgbench.BenchError(f"{name}: the reference does not end in the mission state")
        results[reference] = (measure.value_at(t, data["v(xtop.fg)"], read_at), settled, ending)
    steps = shift_in_steps(results[True][0], results[False][0], fine_step)
    return steps, results[False][1], results[False][2], fgbench.child_cpu_seconds() - before


def main():
    try:
        corner = fgbench.Corner()
        row = fgbench.width_table_row(corner)
        fine_step = row["cycles"] * row["fg_uv_per_cycle"] * 1e-6
        volts, amps = fgbench.read_curve(corner)
        fg = fgbench.gate_for_current(volts, amps, START_FRACTION * TARGET)
        steps, settled, ending, cpu = lost_logic(corner, fg, COARSE * row["cycles"], fine_step,
                                                 "coarse", vpp_hold=VPP_HOLD)
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    if settled is None:
        print("switch gates still out of the mission state when VPP is removed", file=sys.stderr)
        settled = VPP_HOLD
    print(f"fine_step_uv = {1e6 * fine_step:.6g}")
    print(f"coarse_cycles = {COARSE * row['cycles']}")
    print(f"fg_shift_uv = {1e6 * steps * fine_step:.6g}")
    print(f"switch_off_us = {1e6 * settled:.6g}")
    print(f"mission_at_end = {int(ending)}")
    print(f"fg_shift_steps = {abs(steps):.6g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
