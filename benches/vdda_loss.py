#!/usr/bin/env python3
"""Read-path supply lost during a coarse pulse: the sequencer runs a coarse
stage from a cell at a tenth of its target, and VDDA falls in the injection
with VPP and VDDL held, then returns. The FG shift is taken against the same
run with VDDA kept and the pulse ended by a reset at the moment VDDA starts
to fall. The run with VDDA lost must end in FAIL.

usage: vdda_loss.py [vddl]   (vddl: VDDL dips to 1.25 V for 20 us instead,
                             below the monitor's trip and above the level at
                             which the shifters stop following, and returns
                             while the coarse pulse would still be running)"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402
import program  # noqa: E402
import vddl_loss  # noqa: E402

TARGET = 100e-9
CODE = 16
START_FRACTION = 0.10      # below the coarse code, so the first verify does not flip
FALL_AT = program.START_AT + 58e-6  # about 25 us into the first coarse injection
FALL = 5e-6                # VDDA from its value to 0 V
OFF = 20e-6                # VDDA absent
RISE = 10e-6
EDGE_POINTS = 50           # breakpoints on each VDDA edge, against the xhigh_po false solution
MISSION_READ = 25e-6       # FG read this long after VDDA returns
THRESHOLD = 2.5            # VDDA level from which the switch-off and FAIL delays are counted
DIP_LEVEL = 1.25           # VDDL in the dip
DIP_FALL = 1e-6
DIP_HOLD = 20e-6
DIP_THRESHOLD = 1.3        # VDDL level from which the delays are counted in the dip
WAVES = ["v(xtop.fg)", "v(xtop.cg)", "v(xtop.vwp)", "v(xtop.vhi)", "v(vdda)", "v(vddl)", "v(p_id)", "v(fail)", "v(done)",
         "v(supply_ok)", "v(stage0)", "v(stage1)"] + vddl_loss.GATE_WAVES + fgbench.PROG_BIAS_NODES

# REFERENCES
# Both sinks scale with VDDA and lose their compliance near 0 V, as a
# reference generated from VDDA would.
REFERENCES = ["BIIREF iref 0 i=100n*min(max(v(vdda)/{vdd}, 0), 1)*tanh(v(iref)/0.1)",
              "BIIBIAS ibias 0 i=1u*min(max(v(vdda)/{vdd}, 0), 1)*tanh(v(ibias)/0.1)"]


def vdda_wave():
    """PWL pairs of VDDA falling at FALL_AT, absent for OFF, then back."""
    pairs = ["0 {vdd}", f"{FALL_AT:.9e} {{vdd}}"]
    for index in range(1, EDGE_POINTS):
        pairs.append(f"{FALL_AT + index * FALL / EDGE_POINTS:.9e} {{vdd*{1 - index / EDGE_POINTS:.4f}}}")
    back = FALL_AT + FALL + OFF
    pairs += [f"{FALL_AT + FALL:.9e} 0", f"{back:.9e} 0"]
    for index in range(1, EDGE_POINTS):
        pairs.append(f"{back + index * RISE / EDGE_POINTS:.9e} {{vdd*{index / EDGE_POINTS:.4f}}}")
    pairs.append(f"{back + RISE:.9e} {{vdd}}")
    return pairs


def vddl_wave():
    """PWL pairs of VDDL dipping to DIP_LEVEL at FALL_AT for DIP_HOLD."""
    back = FALL_AT + DIP_FALL + DIP_HOLD
    return ["0 {vddl}", f"{FALL_AT:.9e} {{vddl}}", f"{FALL_AT + DIP_FALL:.9e} {DIP_LEVEL}",
            f"{back:.9e} {DIP_LEVEL}", f"{back + DIP_FALL:.9e} {{vddl}}"]


def bench_lines(corner, t_inject, lost, dip=False):
    """The program bench's tester with VPP held, references that collapse
    with VDDA, and either VDDA lost (or VDDL dipping) or a reset at FALL_AT."""
    lines = []
    for line in program.tester_lines(corner, CODE, t_inject, program.T_VERIFY):
        if line.startswith("VDDL ") and lost and dip:
            line = f"VDDL vddl 0 pwl({' '.join(vddl_wave())})"
        elif line.startswith("VDDA ") and lost and not dip:
            line = f"VDDA vdda 0 pwl({' '.join(vdda_wave())})"
        elif line.startswith("BVPP "):
            line = "BVPP vpp_src 0 V={vpp}"
        elif line.startswith(("BIIREF ", "BIIBIAS ")):
            continue
        elif line.startswith("VRST ") and not lost:
            line = f"VRST rst_src 0 pwl(0 0 3u 0 3.01u {{vddl}} {FALL_AT:.9e} {{vddl}} {FALL_AT + 10e-9:.9e} 0)"
        lines.append(line)
    return lines + REFERENCES


def deck(corner, fg, t_inject, lost, dip=False):
    stop = FALL_AT + FALL + OFF + RISE + MISSION_READ
    lines = fgbench.deck_head(corner, f"{'VDDL dip' if dip else 'VDDA lost'} during a coarse pulse, "
                                      f"{'lost' if lost else 'reference'}",
                              [f".include {fgbench.ROOT}/benches/seq_cosim.spice", '.param seq_vvp="fgtrim_seq.vvp"'])
    # The reference sits 50 us in the mission state after its reset, and at the
    # configuration's tolerance its FG crept by 0.19 mV there (ff_hot), more than
    # half a fine step. At 1e-6 it stays within 3 uV; the run with VDDA lost
    # does not change.
    lines += [".option reltol=1e-6 chgtol=1e-13"]
    lines += bench_lines(corner, t_inject, lost, dip) + program.dut_lines()
    lines += [fgbench.initial_conditions(fg),
              ".control", fgbench.osdi_control(), "set xtrtol=3",
              "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(WAVES),
              f"tran 50n {stop:.6e} 0 200n",
              f"wrdata {'lost' if lost else 'reference'}.dat " + " ".join(WAVES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def delay_after(times, signal, level, edge, start):
    """Time from start to the first crossing of level on edge after start, or
    None when there is none."""
    later = [when for when in measure.crossings(times, signal, level, edge) if when >= start]
    return later[0] - start if later else None


def run(corner, fg, t_inject, lost, dip=False):
    name = "lost" if lost else "reference"
    text, stop = deck(corner, fg, t_inject, lost, dip)
    log = fgbench.run_ngspice(text, name, corner.folder)
    data = measure.load_wrdata(os.path.join(corner.folder, f"{name}.dat"), WAVES)
    t = data["time"]
    fgbench.check_operating_point(t, data["v(xtop.vwp)"], corner.vdd)
    fgbench.check_cell_rails(t, data, corner)
    fgbench.check_prog_bias(t, data, corner)
    vddl_loss.check_vhi(t, data["v(xtop.vhi)"], max(corner.vpp, corner.vdd), name)
    half = corner.vddl / 2
    if measure.value_at(t, data["v(p_id)"], FALL_AT - 50e-9) < half:
        raise fgbench.BenchError(f"{name}: no injection in progress when VDDA falls")
    if measure.value_at(t, data["v(stage0)"], FALL_AT) > half or measure.value_at(t, data["v(stage1)"], FALL_AT) > half:
        raise fgbench.BenchError(f"{name}: the run is not in its coarse stage when VDDA falls")
    levels = vddl_loss.mission_levels(t, data, data["v(xtop.vhi)"], 1e-6)
    read_at = stop - fgbench.CLOCK
    if not vddl_loss.mission_levels_hold(t, data, levels, read_at):
        raise fgbench.BenchError(f"{name}: the switches are not in the mission state at the read")
    result = {"fg": measure.value_at(t, data["v(xtop.fg)"], read_at),
              "fail": measure.value_at(t, data["v(fail)"], read_at) > half,
              "done": measure.value_at(t, data["v(done)"], read_at) > half,
              "cpu": fgbench.values(log, ["cpu_s"])["cpu_s"]}
    if lost:
        supply, level = ("v(vddl)", DIP_THRESHOLD) if dip else ("v(vdda)", THRESHOLD)
        crossing = delay_after(t, data[supply], level, "fall", FALL_AT)
        if crossing is None:
            raise fgbench.BenchError(f"{supply} never falls through the threshold")
        crossing += FALL_AT
        result["switch_off"] = vddl_loss.settle_time(t, data, levels, data["v(xtop.vhi)"], crossing,
                                                     FALL_AT + FALL + OFF)
        result["fail_delay"] = delay_after(t, data["v(fail)"], half, "rise", crossing)
        result["supply_ok_delay"] = delay_after(t, data["v(supply_ok)"], half, "fall", crossing)
    return result


def main():
    words = sys.argv[1:]
    if words not in ([], ["vddl"]):
        fgbench.fail(__doc__)
    dip = words == ["vddl"]
    try:
        corner = fgbench.Corner()
        row = fgbench.width_table_row(corner)
        fine_step = row["cycles"] * row["fg_uv_per_cycle"] * 1e-6
        volts, amps = fgbench.read_curve(corner)
        fg = fgbench.gate_for_current(volts, amps, START_FRACTION * TARGET)
        fgbench.link_sequencer(corner.folder)
        reference = run(corner, fg, row["cycles"], lost=False)
        lost = run(corner, fg, row["cycles"], lost=True, dip=dip)
        if reference["fail"] or reference["done"]:
            raise fgbench.BenchError("the reference run ends with DONE or FAIL after its reset")
        steps = vddl_loss.shift_in_steps(reference["fg"], lost["fg"], fine_step)
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    for name in ("switch_off", "fail_delay", "supply_ok_delay"):
        if lost[name] is None:
            print(f"vdda_loss: no {name.replace('_', ' ')} after VDDA falls", file=sys.stderr)
        else:
            print(f"{name}_us = {1e6 * lost[name]:.6g}")
    print(f"fine_step_uv = {1e6 * fine_step:.6g}")
    print(f"fg_shift_uv = {1e6 * steps * fine_step:.6g}")
    print(f"fail = {int(lost['fail'])}")
    print(f"done = {int(lost['done'])}")
    print(f"fg_shift_steps = {abs(steps):.6g}")
    print(f"cpu_s = {reference['cpu'] + lost['cpu']:.4g}")


if __name__ == "__main__":
    main()
