#!/usr/bin/env python3
"""Mission idle: a cell set for 100 nA runs in test mode, then test_en falls,
and the VDDA current beyond IBIAS and IOUT is averaged over whole microseconds
well after the fall. IOUT after the fall is compared with IOUT before it. Run
once with VPP at 0 V and once with VPP tied to VDDA, where the VPP pin current
counts in the total and is also printed alone."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import boot  # noqa: E402
import fgbench  # noqa: E402
import measure  # noqa: E402

TARGET = 100e-9
FALL = 40e-6
TEST_WINDOW = (20e-6, 39e-6)
# The DAC gate line discharges into the IREF sink through its gate
# capacitance, about 110 us at 100 nA, so the mission figures wait for it.
MISSION_WINDOW = (FALL + 400e-6, FALL + 500e-6)
STOP = MISSION_WINDOW[1] + 1e-6
WAVES = ["i(VDDA)", "i(VVPP)", "i(VIOUT)", "i(VMIBIAS)", "i(VMIREF)", "v(xtop.en_a)"]
# VPP at 0 V, or tied to VDDA by a source of its own so its current reads
# apart. The tie is reached by a ramp from 0 V, because with VPP equal to VDDA
# at the operating point the selector's comparator sits between its trip
# points and the operating point is not found.
CASES = {"vpp_0v": "0", "vpp_tied": "pwl(0 0 5u 0 15u {vdd})"}


def whole_microseconds(start, stop):
    """The window must span whole microseconds, so a branch current that
    alternates between time points averages out."""
    span = (stop - start) / 1e-6
    if stop <= start or abs(span - round(span)) > 1e-6:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is not whole microseconds")
    return start, stop


def drawn(times, source_current, window):
    """Mean current that a supply source delivers; ngspice gives a source's
    current as flowing into its positive terminal, so a supply reads negative."""
    return -measure.mean_between(times, source_current, *whole_microseconds(*window))


def sunk(times, meter_current, window):
    """Mean current through a 0 V meter in series with a pin that the bench
    pulls current out of (IBIAS, IREF, IOUT), positive out of the part."""
    return measure.mean_between(times, meter_current, *whole_microseconds(*window))


def idle_current(supplies, references):
    """Supply current left once the currents that leave through the
    reference and output pins are taken off."""
    if not supplies or not references:
        raise measure.MeasureError("an idle current needs both supply and pin currents")
    return sum(supplies) - sum(references)


def check_enable(times, enable, vdd, mission_from):
    """EN_A must sit at VDDA in test mode and at VSS in mission, or the run
    does not measure the mission state."""
    before = measure.value_at(times, enable, TEST_WINDOW[1])
    after = measure.extreme_between(times, enable, mission_from, times[-1], "max")
    if before < 0.9 * vdd or after > 0.1 * vdd:
        raise fgbench.BenchError(f"EN_A at {before:.3f} V in test mode and up to {after:.3f} V in mission")


def test_en_lines():
    points = f"0 {{vddl}} {FALL:.6e} {{vddl}} {FALL + fgbench.EDGE:.6e} 0"
    return [f"VTEN ten_src 0 pwl({points})", "RTEN ten_src test_en 1k"]


def replaced(line):
    """The shared supplies' reference sinks and test_en tie, which this bench
    puts back behind meters and under a tester source."""
    words = line.split()
    return (not words or words[0].startswith("*") or words[0].upper() == "RTEN"
            or (words[0][0] in "IiBb" and words[1].lower() in ("iref", "ibias")))


def supply_lines(vpp):
    lines = [line for line in fgbench.supplies(vpp=vpp) if not replaced(line)]
    return lines + boot.references(TARGET, meters=True) + test_en_lines()


def idle_run(corner, fg, label, vpp):
    lines = fgbench.deck_head(corner, f"mission idle {label}") + supply_lines(vpp)
    lines += fgbench.Schedule().sources() + fgbench.code_ties(16)
    data = fgbench.run_transient(corner, label, lines, fg, WAVES, STOP, step="50n", tmax="500n", fg_digits=7)
    t = data["time"]
    check_enable(t, data["v(xtop.en_a)"], corner.vdd, MISSION_WINDOW[0])
    supplies = [drawn(t, data["i(VDDA)"], MISSION_WINDOW)]
    vpp_current = drawn(t, data["i(VVPP)"], MISSION_WINDOW)
    if vpp != "0":
        supplies.append(vpp_current)
    ibias = sunk(t, data["i(VMIBIAS)"], MISSION_WINDOW)
    iout = -sunk(t, data["i(VIOUT)"], MISSION_WINDOW)
    iout_test = -sunk(t, data["i(VIOUT)"], TEST_WINDOW)
    iref = sunk(t, data["i(VMIREF)"], MISSION_WINDOW)
    idle = idle_current(supplies, [ibias, iout])
    return {"idle": idle, "vpp": vpp_current, "ibias": ibias, "iout": iout, "iref": iref,
            "change": measure.percent_error(iout, iout_test)}


def main():
    try:
        corner = fgbench.Corner()
        volts, amps = fgbench.read_curve(corner)
        fg, calibrated = fgbench.calibrate_gate(corner, TARGET, fgbench.gate_for_current(volts, amps, TARGET),
                                                volts, amps)
        fgbench.check_calibrated(calibrated, TARGET)
        results = {label: idle_run(corner, fg, label, vpp) for label, vpp in CASES.items()}
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    for label, result in results.items():
        print(f"{label}_idle_ua = {1e6 * result['idle']:.6g}")
        print(f"{label}_vpp_ua = {1e6 * result['vpp']:.6g}")
        print(f"{label}_ibias_ua = {1e6 * result['ibias']:.6g}")
        print(f"{label}_iref_na = {1e9 * result['iref']:.6g}")
        print(f"{label}_iout_na = {1e9 * result['iout']:.6g}")
        print(f"{label}_iout_change_pct = {result['change']:.6g}")
    print(f"idle_ua = {1e6 * max(result['idle'] for result in results.values()):.6g}")
    change = 0.0
    for result in results.values():
        change = boot.larger_magnitude(change, result["change"])
    print(f"iout_change_pct = {change:.6g}")


if __name__ == "__main__":
    main()
