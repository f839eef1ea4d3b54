#!/usr/bin/env python3
"""Makes tables/t_inject.csv: the injection width, in 1 us clock cycles, that
gives a 0.3% read-current step at each target decade, from typical-process runs."""
import concurrent.futures
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

STEP = 0.003
T_PROBE = 20
VDDA = 3.3
VDDL = 1.8
POINTS = [(vpp, temp) for vpp in (5.0, 5.25, 5.5) for temp in (-40.0, 25.0, 85.0)]
DECADES = [1e-9, 10e-9, 100e-9, 1e-6]
RATE_TARGET = 100e-9
WORKERS = 3
WAVES = ["v(xtop.fg)"]


def solver_options():
    """The sign-off configuration's solver options, so the table is made at
    the tolerance the benches run at."""
    path = os.path.join(fgbench.ROOT, "signoff", "fgtrim.toml")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise fgbench.BenchError(f"no solver options in {path}: {error}")


# The same typical-process model files and simulator settings as the sign-off
# command's tt corner, with the table point's VPP and temperature.
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def typical_corner(folder, vpp, temp, options):
    os.makedirs(folder, exist_ok=True)
    combined = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f"* typical process, {vpp} V, {temp} C\n")
        handle.write(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
                     ".param process_mc_factor=1\n.param mismatch_factor=1\n")
        for name in MODELS:
            handle.write(f".include {os.path.join(combined, name)}\n")
        handle.write(f".option seed=1 {options}\n.temp {temp}\n.param vdd={VDDA}\n.param vpp={vpp}\n"
                     f".param vddl={VDDL}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in fgbench.CELLS:
            with open(os.path.join(fgbench.ROOT, "spice", f"{cell}.spice")) as source:
                handle.write(source.read() + "\n")
    return fgbench.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                           "SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(VDDA), "SIGNOFF_TEMP": str(temp),
                           "SIGNOFF_VPP": str(vpp), "SIGNOFF_VDDL": str(VDDL)})


def rate(corner, target):
    """FG shift per injection cycle with the FG at the target, and the read
    curve. The servo holds the FG at the same voltage below VPP whatever the
    charge, so one rate serves every decade."""
    volts, amps = fgbench.read_curve(corner)
    fg_start = fgbench.gate_for_current(volts, amps, target)
    schedule = fgbench.Schedule()
    schedule.wait(3)
    before = schedule.time
    schedule.program_pulse(T_PROBE)
    schedule.wait(3)
    after = schedule.time
    lines = fgbench.deck_head(corner, "injection rate")
    lines += fgbench.supplies(iref=f"{target:g}") + schedule.sources() + fgbench.code_ties(16)
    data = fgbench.run_transient(corner, "rate", lines, fg_start, WAVES, after)
    shift = (measure.value_at(data["time"], data["v(xtop.fg)"], after - 0.5e-6)
             - measure.value_at(data["time"], data["v(xtop.fg)"], before - 0.5e-6))
    if shift >= 0:
        raise fgbench.BenchError(f"no injection seen at {corner.vpp} V, {corner.temp} C")
    return -shift / T_PROBE, volts, amps


def table_point(point, options):
    vpp, temp = point
    work = os.path.join(fgbench.ROOT, "build", "width_table", f"{vpp}_{temp}")
    corner = typical_corner(work, vpp, temp, options)
    per_cycle, volts, amps = rate(corner, RATE_TARGET)
    rows = []
    for target in DECADES:
        gm_over_i = fgbench.gm_over_i(volts, amps, fgbench.gate_for_current(volts, amps, target))
        cycles = max(1, min(255, round(STEP / (gm_over_i * per_cycle))))
        rows.append((vpp, temp, target, cycles, per_cycle, gm_over_i))
    return rows


def main():
    out = os.path.join(fgbench.ROOT, "tables", "t_inject.csv")
    try:
        options = solver_options()
        with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
            rows = [row for point_rows in pool.map(table_point, POINTS, [options] * len(POINTS))
                    for row in point_rows]
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    for vpp, temp, target, cycles, per_cycle, gm_over_i in rows:
        print(f"{vpp} V {temp} C: {1e6 * per_cycle:.4g} uV a cycle, gm/I {gm_over_i:.4g}/V, {cycles} cycles")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as handle:
        handle.write("# generated by benches/width_table.py (make width-table), typical process, "
                     f"options {options}\n")
        handle.write("vpp,temp,target,cycles,fg_uv_per_cycle,gm_over_i\n")
        for vpp, temp, target, cycles, per_cycle, gm_over_i in rows:
            handle.write(f"{vpp},{temp},{target:g},{cycles},{1e6 * per_cycle:.4g},{gm_over_i:.4g}\n")


if __name__ == "__main__":
    main()
