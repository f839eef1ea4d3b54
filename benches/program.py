#!/usr/bin/env python3
"""Program bench: the whole circuit with the sequencer programs from 90% of the
target to DONE, after which the program pin is removed and IOUT measured.

usage: program.py [CODE [IREF]]   (target code, 16 by default, for IREF times CODE/16;
                                 IREF 100e-9 by default, or 1e-6 for the 1 uA decade)"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402

IREF = 100e-9
DECADES = (100e-9, 1e-6)      # decades whose verify fits T_VERIFY
START_FRACTION = 0.90
T_VERIFY = 16                 # cycles at 100 nA
MAX_PULSES = 120              # simulated window; a run that needs more reports done = 0
CYCLES_PER_PULSE = 16 + T_VERIFY + 6
SKIPPED_STAGES = 2            # coarse and medium, one verify each from 90%
TEST_EN_AT = 9e-6
START_AT = TEST_EN_AT + 103.2e-6  # the DAC and comparator start with test_en and need 100 us


def bits(prefix, value, count, vddl_node="vddl"):
    lines = []
    for index in range(count):
        rail = vddl_node if (value >> index) & 1 else "0"
        lines.append(f"R{prefix}{index} {prefix}{index} {rail} 10k")
    return lines


def tester_lines(corner, code, t_inject, t_verify, iref=IREF):
    """Supplies, references, clock and tester ties, all at the bench edge."""
    return [
        "* SUPPLIES AND REFERENCES",
        "VDDA vdda 0 {vdd}",
        "VDDL vddl 0 {vddl}",
        "BVPP vpp_src 0 V={vpp}/(1+exp((v(tdly)-0.5*{vddl})/0.02)) + {vdd}/(1+exp((0.5*{vddl}-v(ttie))/0.02))",
        "RVPP vpp_src vpp 100",
        "CVPP vpp 0 100p",
        f"BIIREF iref 0 i={iref:.6g}*tanh(v(iref)/0.1)",
        "BIIBIAS ibias 0 i=1u*tanh(v(ibias)/0.1)",
        "VIOUT iout_load 0 1.5",
        "RIOUT iout iout_load 10k",
        "* TESTER CLOCK AND CONTROLS",
        "* the clock reaches the RTL alone, so it is a digital oscillator",
        "VCLKCTL clk_control 0 0",
        "ACLK clk_control clk tester_clock",
        ".model tester_clock d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180"
        " rise_delay=1n fall_delay=1n)",
        "VRST rst_src 0 pwl(0 0 3u 0 3.01u {vddl})",
        "RRST rst_src rst_n 1k",
        "* test mode only after the reset has emptied the switch register, and out",
        "* of it some 35 us after DONE, once VPP is removed",
        f"VTEN ten_ramp 0 pwl(0 0 {TEST_EN_AT:.4e} 0 {TEST_EN_AT + 10e-9:.4e} {{vddl}})",
        "BTEN ten_src 0 V=v(ten_ramp)/(1+exp((v(tmis)-0.5*{vddl})/0.02))",
        "RTEN ten_src test_en 1k",
        f"VSTART start_src 0 pwl(0 0 {START_AT:.4e} 0 {START_AT + 10e-9:.4e} {{vddl}} {START_AT + 2e-6:.4e} {{vddl}}"
        f" {START_AT + 2.01e-6:.4e} 0)",
        "RSTART start_src start 1k",
        "* tester removes VPP some 14 us after DONE, then ties it to VDDA some 62 us after DONE",
        "RTD done tdly 10k",
        "CTD tdly 0 2n",
        "RMIS done tmis 10k",
        "CMIS tmis 0 5n",
        "RTIE done ttie 10k",
        "CTIE ttie 0 9n",
    ] + bits("c", code, 5) + bits("ti", t_inject, 8) + bits("tv", t_verify, 8)


def dut_lines():
    seq = ("XSEQ clk rst_n test_en start c0 c1 c2 c3 c4 "
           + " ".join(f"ti{i}" for i in range(8)) + " "
           + " ".join(f"tv{i}" for i in range(8))
           + " cmp_out supply_ok done fail stage0 stage1 " + " ".join(f"cnt{i}" for i in range(8)) + " "
           + " ".join(f"dac{i}" for i in range(5))
           + " p_rd p_cg p_wp p_bd p_id cmp_rst cmp_clk test seq_cosim")
    return ["* DEVICE UNDER TEST", seq, fgbench.top_instance("dac")]


WAVES = ["v(xtop.fg)", "v(xtop.vwp)", "v(xtop.cg)", "v(vpp)", "v(vpp_src)", "v(p_id)", "v(cmp_clk)", "v(done)", "v(fail)",
         "i(VIOUT)", "i(VDDA)", "v(stage0)", "v(stage1)", "v(test_en)"] + [f"v(cnt{i})" for i in range(8)] + fgbench.PROG_BIAS_NODES


def program_deck(corner, code, fg_start, t_inject, iref=IREF):
    t_cap = START_AT + 8e-6 + (MAX_PULSES * (CYCLES_PER_PULSE + t_inject) + SKIPPED_STAGES * (T_VERIFY + 6)) * 1e-6
    lines = fgbench.deck_head(corner, "program bench", [f".include {fgbench.ROOT}/benches/seq_cosim.spice",
                                                        '.param seq_vvp="fgtrim_seq.vvp"'])
    lines += tester_lines(corner, code, t_inject, T_VERIFY, iref) + dut_lines()
    lines += [fgbench.initial_conditions(fg_start),
              ".control",
              fgbench.osdi_control(),
              "* The XSPICE devices make ngspice force trtol to 1, whose extra time points",
              "* leave false charge on the FG. A truncation tolerance of 7 removed it but",
              "* let one run step across a switch edge wrongly, so 3 is used.",
              "set xtrtol=3",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(WAVES),
              f"stop when v(done) > {corner.vddl / 2:.4f}",
              f"stop when v(fail) > {corner.vddl / 2:.4f}",
              f"tran 50n {t_cap:.6e} 0 500n",
              "let tnow = time[length(time)-1]",
              f"if tnow < {t_cap - 1e-6:.6e}",
              "  let tend = tnow + 100e-6",
              "  delete all",
              "  stop when time > $&tend",
              "  resume",
              "end",
              "wrdata program.dat " + " ".join(WAVES),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def points_per_pulse(times, pulses):
    """Accepted time points of the whole record over the injection pulses."""
    if pulses < 1:
        raise fgbench.BenchError("no injection pulse to share the time points")
    return len(times) / pulses


def check_tester_order(times, vpp, test_en, t_done, corner):
    """After DONE the tester removes VPP, then takes test_en low, then ties VPP
    to VDDA; each read window must see the state it is named after."""
    windows = ((6e-6, 10e-6, True, True), (20e-6, 26e-6, False, True), (44e-6, 50e-6, False, False),
               (88e-6, 94e-6, None, False))
    for start, stop, vpp_on, test_mode in windows:
        for when in (t_done + start, t_done + stop):
            supply = measure.value_at(times, vpp, when)
            enable = measure.value_at(times, test_en, when)
            if vpp_on is True and abs(supply - corner.vpp) > 0.05:
                raise fgbench.BenchError(f"VPP at {supply:.3f} V at {1e6 * when:.1f} us, not applied")
            if vpp_on is False and supply > 0.05:
                raise fgbench.BenchError(f"VPP at {supply:.3f} V at {1e6 * when:.1f} us, not removed")
            if vpp_on is None and abs(supply - corner.vdd) > 0.05:
                raise fgbench.BenchError(f"VPP at {supply:.3f} V at {1e6 * when:.1f} us, not tied to VDDA")
            if not (enable > 0.9 * corner.vddl if test_mode else enable < 0.1 * corner.vddl):
                raise fgbench.BenchError(f"test_en at {enable:.3f} V at {1e6 * when:.1f} us")


def analyse(corner, target, data, volts, amps, t_inject):
    t = data["time"]
    fgbench.check_operating_point(t, data["v(xtop.vwp)"], corner.vdd)
    fgbench.check_cell_rails(t, data, corner)
    fgbench.check_prog_bias(t, data, corner)
    fgbench.check_supply(t, data["v(vpp)"], data["v(vpp_src)"], "VPP")
    half = corner.vddl / 2
    iout = [-value for value in data["i(VIOUT)"]]
    start_current = measure.mean_between(t, iout, 5e-6, 8.5e-6)
    done_edges = measure.crossings(t, data["v(done)"], half, "rise")
    fail_edges = measure.crossings(t, data["v(fail)"], half, "rise")
    inject_edges = measure.crossings(t, data["v(p_id)"], half, "rise")
    inject_ends = measure.crossings(t, data["v(p_id)"], half, "fall")
    strobes = measure.crossings(t, data["v(cmp_clk)"], half, "rise")
    figures = {"start_pct": measure.percent_error(start_current, target),
               "t_inject_cycles": t_inject}
    count = measure.word([series[-1] for series in (data[f"v(cnt{i})"] for i in range(8))], half)
    figures["pulses"] = count
    figures["stage"] = measure.word([data["v(stage0)"][-1], data["v(stage1)"][-1]], half)
    done = bool(done_edges) and not fail_edges
    figures["done"] = 1 if done else 0
    if inject_edges:
        margin = min(value - measure.extreme_between(t, data["v(xtop.cg)"], a, b, "max")
                     for a, b, value in ((a, b, measure.value_at(t, data["v(vpp)"], a))
                                         for a, b in zip(inject_edges, inject_ends)))
        figures["cg_margin_mv"] = 1000 * margin
        steps = []
        for edge in inject_edges:
            before = measure.value_at(t, data["v(xtop.fg)"], edge - 50e-9)
            low = measure.extreme_between(t, data["v(xtop.fg)"], edge, edge + 1e-6, "min")
            steps.append(low - before)
        figures["fg_step_mv"] = 1000 * min(steps)
    if not done:
        return figures
    t_done = done_edges[0]
    check_tester_order(t, data["v(vpp)"], data["v(test_en)"], t_done, corner)
    figures["iout_vpp_on_na"] = 1e9 * measure.mean_between(t, iout, t_done + 6e-6, t_done + 10e-6)
    removed = measure.mean_between(t, iout, t_done + 20e-6, t_done + 26e-6)
    figures["iout_vpp_removed_na"] = 1e9 * removed
    figures["vpp_removal_pct"] = 100 * abs(removed / (1e-9 * figures["iout_vpp_on_na"]) - 1)
    # programmed error in mission mode, test_en low and VPP removed
    final = measure.mean_between(t, iout, t_done + 44e-6, t_done + 50e-6)
    figures["iout_na"] = 1e9 * final
    figures["error_pct"] = measure.percent_error(final, target)
    figures["test_en_fall_pct"] = abs(measure.percent_error(final, removed))
    tied = measure.mean_between(t, iout, t_done + 88e-6, t_done + 94e-6)
    figures["iout_vpp_tied_na"] = 1e9 * tied
    figures["vpp_tied_pct"] = abs(measure.percent_error(tied, final))
    if len(strobes) < 2:
        raise fgbench.BenchError("fewer than two verify strobes before DONE")
    fg_at_strobes = [measure.value_at(t, data["v(xtop.fg)"], strobe) for strobe in strobes]
    fgbench.check_step_spread(measure.steps(fg_at_strobes))
    fg_before, fg_after = fg_at_strobes[-2:]
    step = fgbench.current_at_gate(volts, amps, fg_after) - fgbench.current_at_gate(volts, amps, fg_before)
    figures["last_step_pct"] = 100 * step / target
    figures["fg_shift_mv"] = 1000 * (measure.value_at(t, data["v(xtop.fg)"], t[-1]) - fg_after)
    if count != len(inject_edges):
        raise fgbench.BenchError(f"count {count} disagrees with {len(inject_edges)} injection pulses")
    figures["sim_ms"] = 1000 * t[-1]
    figures["points_per_pulse"] = points_per_pulse(t, count)
    return figures


def main():
    try:
        code = int(sys.argv[1]) if len(sys.argv) > 1 else 16
        iref = float(sys.argv[2]) if len(sys.argv) > 2 else IREF
    except ValueError:
        fgbench.fail(__doc__)
    if not 1 <= code <= 31:
        fgbench.fail(f"code {code} is outside 1 to 31")
    if not any(abs(iref / decade - 1) < 1e-6 for decade in DECADES):
        fgbench.fail(f"IREF {iref:g} A is not one of the decades {DECADES}")
    target = iref * code / 16
    try:
        corner = fgbench.Corner()
        t_inject = fgbench.width_table_row(corner, decade=iref)["cycles"]
        volts, amps = fgbench.read_curve(corner)
        wanted = START_FRACTION * target
        fg_start, _ = fgbench.calibrate_gate(corner, wanted, fgbench.gate_for_current(volts, amps, wanted),
                                             volts, amps, iref=f"{iref:.6g}")
        fgbench.link_sequencer(corner.folder)
        log = fgbench.run_ngspice(program_deck(corner, code, fg_start, t_inject, iref), "program", corner.folder)
        data = measure.load_wrdata(os.path.join(corner.folder, "program.dat"), WAVES)
        figures = analyse(corner, target, data, volts, amps, t_inject)
        figures.update(fgbench.values(log, ["cosim_time_reversals", "singular_matrix_retries",
                                              "operating_point_retries", "cpu_s"]))
    except (fgbench.BenchError, measure.MeasureError) as error:
        fgbench.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
