#!/usr/bin/env python3
"""Model bench: block simulations at the corner give the real-number model its
parameters, the model programs with the sequencer RTL in Icarus, and the whole
circuit programs from 90% on transistors for comparison.

usage: model.py          pulses from 90% of 100 nA, model against transistors
       model.py range    a fresh cell at 1 nA, 10 nA, 100 nA and 1 uA (code 16)
       model.py ladder   a fresh cell at codes 8 to 31 of the 100 nA decade, and
                         again at 2.5 times the injection rate"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fgbench  # noqa: E402
import measure  # noqa: E402
import program  # noqa: E402

IREF = 100e-9
START_FRACTION = 0.90
T_VERIFY = {1e-9: 196, 10e-9: 46, 100e-9: 16, 1e-6: 16}   # strobe at 200, 50, 20 and 20 us
DECADES = [1e-9, 10e-9, 100e-9, 1e-6]
TOP = 1e-6                      # top of the range, where the injection rate is measured again
FAST_RATE = 2.5                 # fastest sample against typical, for the stage boundaries
BISECTION_STEPS = 11
OFFSET_WINDOW = 0.05            # share of the target searched for the comparator's flip
CURVE_FLOOR = 1e-18
MODEL_SOURCES = ["rtl/fgtrim_seq.sv", "model/fgtrim_model.sv", "benches/model_run.sv"]


# READ CURVE AND MIRROR
def fet_curve(corner):
    """Read FET alone from no stored charge (FG at VDDA) to 2.2 V of Vsg."""
    volts, amps = fgbench.read_curve(corner, name="model_read_curve", low=corner.vdd - 2.2, high=corner.vdd)
    return volts, [max(value, CURVE_FLOOR) for value in amps]


def mirror_ratio(corner, vsum, currents):
    """Current into SUM in the verify state over IOUT in mission mode, from the
    read mirror alone with its input current from the bench."""
    lines = fgbench.deck_head(corner, "read mirror, SUM against IOUT") + [
        ".param iread=100n steer=1",
        "VDDA vdda 0 {vdd}",
        "IIB vdda ib 200n",
        "IREAD vdda rdc {iread}",
        "BTEST test 0 V={steer*vdd}",
        "BTESTB testb 0 V={(1-steer)*vdd}",
        f"VSUM sum 0 {vsum:.4f}",
        "VIOUT iout 0 1.5",
        "XMIR rdc min sum iout test testb ib vdda 0 read_mirror",
        ".control"]
    for index, current in enumerate(currents):
        lines += [f"alterparam iread={current:.6e}", "alterparam steer=1", "reset", "op",
                  f"let verify{index} = i(VSUM)", f"print verify{index}",
                  "alterparam steer=0", "reset", "op",
                  f"let mission{index} = i(VIOUT)", f"print mission{index}"]
    lines += [".endc", ".end"]
    log = fgbench.run_ngspice("\n".join(lines) + "\n", "model_mirror", corner.folder)
    names = [f"{state}{index}" for index in range(len(currents)) for state in ("verify", "mission")]
    found = fgbench.values(log, names)
    ratios = [found[f"verify{index}"] / found[f"mission{index}"] for index in range(len(currents))]
    for current, ratio in zip(currents, ratios):
        if not 0.9 < ratio < 1.1:
            raise fgbench.BenchError(f"mirror SUM over IOUT is {ratio:.4g} at {current:g} A")
    return ratios


def mission_scale(corner, volts, amps, targets, known=None):
    """IOUT in mission mode over the read FET's curve, one transient of the
    read path a decade with the FG set for that current."""
    scales = {}
    for target in targets:
        if known and target in known:
            gate, current = known[target]
        else:
            gate = fgbench.gate_for_current(volts, amps, target)
            gate, current = fgbench.calibrate_gate(corner, target, gate, volts, amps, rounds=0)
        scales[target] = current / fgbench.current_at_gate(volts, amps, gate)
    return scales


def interpolate_log(points, current):
    """Value at a current from (current, value) points, linear in log current, ends held."""
    points = sorted(points)
    if current <= points[0][0]:
        return points[0][1]
    if current >= points[-1][0]:
        return points[-1][1]
    for (c0, v0), (c1, v1) in zip(points, points[1:]):
        if c0 <= current <= c1:
            share = math.log(current / c0) / math.log(c1 / c0)
            return v0 + share * (v1 - v0)
    raise fgbench.BenchError(f"no interpolation at {current:g} A")


# TARGET DAC
DAC_CODES = (0, 1, 2, 4, 8, 16)


def dac_bits(corner, iref, vsum):
    """Zero and the output current of each bit alone, from the DAC block with
    its reference. Code 16 comes from the fingered DAC of the top level and the
    bits' shares from single-finger stacks (spice/target_dac_unit.spice)."""
    lines = fgbench.deck_head(corner, "target DAC bits") + [
        f".include {fgbench.ROOT}/spice/target_dac_unit.spice",
        ".param code=1",
        "VDDA vdda 0 {vdd}",
        f"IIREF iref 0 {iref:.6e}",
        f"IIREFU irefu 0 {iref:.6e}",
        "IIB ib 0 100n",
        "IIBU ibu 0 100n",
        f"VOUT out 0 {vsum:.4f}",
        f"VMIN min 0 {vsum:.4f}",
        f"VOUTU outu 0 {vsum:.4f}",
        f"VMINU minu 0 {vsum:.4f}",
        "VPARK park 0 0",
        "VPARKB parkb 0 {vdd}"]
    for bit in range(5):
        weight = 1 << bit
        lines += [f"VB{bit} b{bit} 0 {{vdd*(floor(code/{weight}) - 2*floor(code/{2 * weight}))}}",
                  f"VB{bit}B b{bit}b 0 {{vdd - vdd*(floor(code/{weight}) - 2*floor(code/{2 * weight}))}}"]
    codes = " b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b park parkb"
    # EN high and ENB low, as in test mode
    lines += [f"XDAC iref{codes} out min ib vdda 0 vdda 0 target_dac",
              f"XUNIT irefu{codes} outu minu ibu vdda 0 vdda 0 target_dac_unit",
              ".control"]
    for code in DAC_CODES:
        lines += [f"alterparam code={code}", "reset", "op", f"let code{code} = i(VOUT)",
                  f"let unit{code} = i(VOUTU)", f"print code{code} unit{code}"]
    lines += [".endc", ".end"]
    log = fgbench.run_ngspice("\n".join(lines) + "\n", "model_dac", corner.folder)
    found = fgbench.values(log, [f"{kind}{code}" for kind in ("code", "unit") for code in DAC_CODES])
    fingered = {code: found[f"code{code}"] for code in DAC_CODES}
    unit = {code: found[f"unit{code}"] for code in DAC_CODES}
    return scale_bits(fingered, unit)


def scale_bits(fingered, unit):
    """Zero and bit currents for the model, from code currents of the fingered
    DAC (codes 0 and 16) and of the single-finger DAC (codes 0 and every bit
    alone). Each bit keeps its share of the single-finger bit 4 and is scaled
    to the fingered bit 4."""
    try:
        sign = 1.0 if fingered[16] > 0 else -1.0
        zero = sign * fingered[0]
        top = sign * fingered[16] - zero
        unit_zero = sign * unit[0]
        shares = [sign * unit[1 << bit] - unit_zero for bit in range(5)]
    except KeyError as missing:
        raise fgbench.BenchError(f"DAC code {missing.args[0]} was not simulated")
    if top <= 0 or shares[4] <= 0:
        raise fgbench.BenchError(f"DAC bit 4 gives {top:g} A fingered and {shares[4]:g} A on single fingers")
    bits = [share * top / shares[4] for share in shares]
    # Binary weights are checked against bit 4 alone; the scale itself is a figure.
    for bit, current in enumerate(bits):
        if not 0.8 < current * (1 << (4 - bit)) / bits[4] < 1.2:
            raise fgbench.BenchError(f"DAC bit {bit} gives {current:g} A against {bits[4]:g} A for bit 4")
    return zero, bits


# COMPARATOR
def comparator_decision(corner, delta, t_verify, name="model_comparator"):
    """One verify of the comparator block with the net current read minus
    target pulled out of SUM; returns the decision and the VCMP level."""
    strobe = (4 + t_verify) * 1e-6
    stop = strobe + 1.0e-6
    rise = strobe + 10e-9
    lines = fgbench.deck_head(corner, "current comparator verify") + [
        "VDDA vdda 0 {vdd}",
        "VDDL vddl 0 {vddl}",
        "IIB vdda ib 200n",
        f"IDELTA sum 0 {delta:.6e}",
        "* mirror and DAC outputs on SUM",
        "CSUMLOAD sum 0 50f",
        "* reset for 4 us, integrate, strobe",
        "VRST rst_src 0 pwl(0 {vdd} 4e-6 {vdd} 4.01e-6 0)",
        "VRSTB rstb_src 0 pwl(0 0 4e-6 0 4.01e-6 {vdd})",
        f"VCLK clk_src 0 pwl(0 0 {strobe:.9e} 0 {rise:.9e} {{vdd}})",
        f"VCLKB clkb_src 0 pwl(0 {{vdd}} {strobe:.9e} {{vdd}} {rise:.9e} 0)",
        "RRST rst_src rst 1k",
        "RRSTB rstb_src rstb 1k",
        "RCLK clk_src clk 1k",
        "RCLKB clkb_src clkb 1k",
        "* EN high and ENB low, as in test mode",
        "XCMP sum rst rstb clk clkb out ib vdda 0 vdda vddl 0 current_comparator",
        "COUT out 0 5f",
        ".nodeset v(xcmp.qh)=0 v(xcmp.ql)={vdd}",
        ".control",
        "set wr_singlescale",
        f"tran 20n {stop:.6e} 0 200n",
        f"meas tran decision find v(out) at={strobe + 0.9e-6:.6e}",
        "meas tran vcmp find v(sum) at=3.9e-6",
        ".endc",
        ".end"]
    log = fgbench.run_ngspice("\n".join(lines) + "\n", name, corner.folder)
    found = fgbench.values(log, ["decision", "vcmp"])
    return found["decision"] > corner.vddl / 2, found["vcmp"]


def bisect_flip(decide, low, high, steps=BISECTION_STEPS):
    """The input between low and high at which decide turns true, by bisection;
    decide must be false at low and true at high."""
    if decide(low) or not decide(high):
        raise fgbench.BenchError(f"no single flip between {low:g} and {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def comparator_offset(corner, target, t_verify):
    """Read minus target current at which the latch flips."""
    levels = []

    def decide(delta):
        decision, vcmp = comparator_decision(corner, delta, t_verify)
        levels.append(vcmp)
        return decision

    offset = bisect_flip(decide, -OFFSET_WINDOW * target, OFFSET_WINDOW * target)
    return offset, levels[0]


# INJECTION STEP
def injection_steps(corner, fg_start, widths, name, positive=True):
    """FG change at each verify strobe of a pulse train with the given widths."""
    schedule = fgbench.Schedule()
    schedule.set("test", 1)
    schedule.wait(3)
    strobes = [schedule.verify(T_VERIFY[100e-9])]
    for width in widths:
        schedule.program_pulse(width)
        strobes.append(schedule.verify(T_VERIFY[100e-9]))
    schedule.wait(1)
    lines = fgbench.deck_head(corner, "injection step per pulse")
    lines += fgbench.supplies() + schedule.sources() + fgbench.code_ties(16)
    data = fgbench.run_transient(corner, name, lines, fg_start, ["v(xtop.fg)"], schedule.time)
    fg = [measure.value_at(data["time"], data["v(xtop.fg)"], strobe) for strobe in strobes]
    steps = [-step for step in measure.steps(fg)]
    if positive and min(steps) <= 0:
        raise fgbench.BenchError(f"a pulse did not lower the FG: steps {steps}")
    return steps


def fit_injection(t_inject, near, fresh, high):
    """Edge step and rate a cycle from FG steps near the target at widths 1, 1
    and 8 times t_inject, and the rates of a fresh cell and of a cell at the top
    of the range, each from two steps of 8 times."""
    long = 8 * t_inject
    if len(near) != 3 or len(fresh) != 2 or len(high) != 2 or min(near + fresh) <= 0:
        raise fgbench.BenchError(f"injection steps garbled: near {near}, fresh {fresh}, high {high}")
    short_step = 0.5 * (near[0] + near[1])
    rate_near = (near[2] - short_step) / (long - t_inject)
    edge = short_step - rate_near * t_inject
    rate_fresh = (0.5 * (fresh[0] + fresh[1]) - edge) / long
    if rate_near <= 0 or rate_fresh <= 0:
        raise fgbench.BenchError(f"injection rate not positive: {rate_near:g}, {rate_fresh:g} V a cycle")
    # Near the top of the range the servo can run out of CG swing, so this rate
    # may be zero; the model holds it at zero or above.
    rate_high = max(0.0, (0.5 * (high[0] + high[1]) - edge) / long)
    return edge, rate_near, rate_fresh, rate_high


def injection(corner, fg_near, fg_high, t_inject):
    long = 8 * t_inject
    near = injection_steps(corner, fg_near, [t_inject, t_inject, long], "model_step_near")
    fresh = injection_steps(corner, corner.vdd, [long, long], "model_step_fresh")
    high = injection_steps(corner, fg_high, [long, long], "model_step_high", positive=False)
    return fit_injection(t_inject, near, fresh, high)


# MODEL
def write_params(path, corner, injected, blocks, volts, amps, scale_points):
    fg_near, fg_high, edge, rate_near, rate_fresh, rate_high = injected
    with open(path, "w") as handle:
        handle.write(f"# real-number model parameters written by benches/model.py from block simulations at "
                     f"{corner.name}{' sample ' + corner.seed if corner.seed else ''}\n")
        handle.write(f"step_edge {edge:.6e}\nrate_near {rate_near:.6e}\nrate_fresh {rate_fresh:.6e}\n")
        handle.write(f"rate_high {rate_high:.6e}\nfg_high {fg_high:.6f}\n")
        handle.write(f"fg_near {fg_near:.6f}\nfg_fresh {corner.vdd:.6f}\ncmp_offset {blocks['offset']:.6e}\n")
        handle.write(f"dac_zero {blocks['zero']:.6e}\n")
        for bit, current in enumerate(blocks["bits"]):
            handle.write(f"dac_bit{bit} {current:.6e}\n")
        for gate, current in zip(volts, amps):
            out = current * interpolate_log(scale_points, current)
            handle.write(f"curve {gate:.6f} {out * blocks['ratio']:.6e} {out:.6e}\n")


def compile_model(corner):
    image = os.path.join(corner.folder, "model_run.vvp")
    sources = [os.path.join(fgbench.ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise fgbench.BenchError(f"iverilog failed: {result.stderr.strip()}")
    return image


MODEL_FIGURES = ["done", "fail", "stage", "count", "pulses_coarse", "pulses_medium", "pulses_fine", "pulses",
                 "coarse_end_ratio", "medium_end_ratio", "iout_na", "error_pct", "last_step_pct", "time_ms"]


def run_model(image, params, code, t_inject, t_verify, target, fg=None, rate_scale=1.0, trace=None):
    arguments = ["vvp", "-n", image, f"+params={params}", f"+code={code}", f"+t_inject={t_inject}",
                 f"+t_verify={t_verify}", f"+target={target:.6e}", f"+rate_scale={rate_scale:g}"]
    if fg is not None:
        arguments.append(f"+fg={fg:.7f}")
    if trace is not None:
        arguments.append(f"+trace={trace}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise fgbench.BenchError(f"model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    return parse_model_output(result.stdout)


def parse_model_output(text):
    figures = {}
    for name in MODEL_FIGURES:
        hits = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if not hits:
            raise fgbench.BenchError(f"model run printed no {name}")
        try:
            figures[name] = float(hits[-1])
        except ValueError:
            raise fgbench.BenchError(f"model run printed {name} = {hits[-1]}")
    return figures


def block_parameters(corner, target):
    """Comparator, DAC and mirror at one decade, with SUM at the comparator's VCMP."""
    t_verify = T_VERIFY[target]
    offset, vcmp = comparator_offset(corner, target, t_verify)
    zero, bits = dac_bits(corner, target, vcmp)
    ratio = mirror_ratio(corner, vcmp, [target])[0]
    return {"offset": offset, "vcmp": vcmp, "zero": zero, "bits": bits, "ratio": ratio, "t_verify": t_verify}


# MODES
def main_figure(corner):
    """Model and transistors from the same 90% start at 100 nA."""
    target = IREF
    t_inject = fgbench.width_table_row(corner)["cycles"]
    volts, amps = fet_curve(corner)
    wanted = START_FRACTION * target
    fg_start, start_current = fgbench.calibrate_gate(corner, wanted, fgbench.gate_for_current(volts, amps, wanted),
                                                     volts, amps)
    fgbench.check_calibrated(start_current, wanted)
    scales = list(mission_scale(corner, volts, amps, [wanted], known={wanted: (fg_start, start_current)}).items())
    blocks = block_parameters(corner, target)
    ratio = blocks["ratio"]
    injected = injection_at(corner, volts, amps, scales, fg_start, t_inject)
    edge, rate_near, rate_fresh = injected[2:5]
    params = os.path.join(corner.folder, "model_100n.params")
    write_params(params, corner, injected, blocks, volts, amps, scales)
    image = compile_model(corner)
    model = run_model(image, params, 16, t_inject, blocks["t_verify"], target, fg=fg_start)
    if model["done"] != 1:
        raise fgbench.BenchError(f"the model did not reach DONE from 90%: {model}")

    fgbench.link_sequencer(corner.folder)
    log = fgbench.run_ngspice(program.program_deck(corner, 16, fg_start, t_inject), "program", corner.folder)
    data = measure.load_wrdata(os.path.join(corner.folder, "program.dat"), program.WAVES)
    transistors = program.analyse(corner, target, data, volts, amps, t_inject)
    if transistors.get("done") != 1:
        raise fgbench.BenchError("the transistor run did not reach DONE, so there is no pulse count to compare")
    figures = {"model_pulses": model["pulses"], "transistor_pulses": transistors["pulses"],
               "pulse_error_pct": 100 * (model["pulses"] / transistors["pulses"] - 1),
               "model_error_pct": model["error_pct"], "transistor_error_pct": transistors["error_pct"],
               "model_last_step_pct": model["last_step_pct"],
               "transistor_last_step_pct": transistors["last_step_pct"],
               "rate_uv_per_cycle": 1e6 * rate_near, "rate_fresh_uv_per_cycle": 1e6 * rate_fresh,
               "rate_1u_uv_per_cycle": 1e6 * injected[5],
               "edge_step_uv": 1e6 * edge, "fine_step_uv": 1e6 * (edge + rate_near * t_inject),
               "cmp_offset_pct": 100 * blocks["offset"] / target,
               "dac16_error_pct": 100 * ((blocks["zero"] + blocks["bits"][4]) / target - 1),
               "mirror_sum_over_iout_pct": 100 * (ratio - 1), "t_inject_cycles": t_inject}
    figures.update(fgbench.values(log, ["cpu_s"]))
    return figures


def injection_at(corner, volts, amps, scales, fg_near, t_inject):
    """The injection step near the target, in a fresh cell and at the top of the
    range, with the FG voltages it was measured at."""
    fg_high = fgbench.gate_for_current(volts, amps, TOP / interpolate_log(scales, TOP))
    edge, rate_near, rate_fresh, rate_high = injection(corner, fg_near, fg_high, t_inject)
    return fg_near, fg_high, edge, rate_near, rate_fresh, rate_high


def decade_params(corner, volts, amps, target, injected, scales):
    blocks = block_parameters(corner, target)
    params = os.path.join(corner.folder, f"model_{target:g}.params")
    write_params(params, corner, injected, blocks, volts, amps, scales)
    return params, blocks


def shared_blocks(corner, volts, amps, decades):
    """Read-path scale at each decade, and the injection step measured near
    100 nA, in a fresh cell and at 1 uA."""
    scales = list(mission_scale(corner, volts, amps, decades).items())
    t_inject = fgbench.width_table_row(corner)["cycles"]
    fg_near = fgbench.gate_for_current(volts, amps, IREF / interpolate_log(scales, IREF))
    return scales, injection_at(corner, volts, amps, scales, fg_near, t_inject)


def range_figures(corner):
    volts, amps = fet_curve(corner)
    scales, injected = shared_blocks(corner, volts, amps, DECADES)
    image = compile_model(corner)
    figures = {}
    worst = 0.0
    for target in DECADES:
        params, blocks = decade_params(corner, volts, amps, target, injected, scales)
        t_inject = fgbench.width_table_row(corner, decade=target)["cycles"]
        model = run_model(image, params, 16, t_inject, blocks["t_verify"], target)
        label = {1e-9: "1n", 10e-9: "10n", 100e-9: "100n", 1e-6: "1u"}[target]
        for name in ("done", "error_pct", "pulses", "time_ms", "last_step_pct"):
            figures[f"{name}_{label}"] = model[name]
        figures[f"cmp_offset_pct_{label}"] = 100 * blocks["offset"] / target
        figures[f"dac16_error_pct_{label}"] = 100 * ((blocks["zero"] + blocks["bits"][4]) / target - 1)
        error = model["error_pct"] if model["done"] == 1 else math.copysign(100.0, model["error_pct"])
        worst = max(worst, abs(error))
    figures["worst_error_pct"] = worst
    figures["rate_uv_per_cycle"] = 1e6 * injected[3]
    figures["rate_1u_uv_per_cycle"] = 1e6 * injected[5]
    return figures


def ladder_figures(corner):
    volts, amps = fet_curve(corner)
    scales, injected = shared_blocks(corner, volts, amps, [IREF])
    params, blocks = decade_params(corner, volts, amps, IREF, injected, scales)
    t_inject = fgbench.width_table_row(corner)["cycles"]
    image = compile_model(corner)
    figures = {"codes_done": 0, "worst_error_pct": 0.0, "most_coarse": 0, "most_medium": 0, "most_fine": 0,
               "longest_ms": 0.0, "fast_coarse_end_ratio": 0.0, "fast_medium_end_ratio": 0.0, "fast_codes_done": 0}
    for code in range(8, 32):
        target = IREF * code / 16
        trace = os.path.join(corner.folder, "trace_code16.txt") if code == 16 else None
        model = run_model(image, params, code, t_inject, blocks["t_verify"], target, trace=trace)
        print(f"code {code}: done {model['done']:g} stage {model['stage']:g} pulses {model['pulses_coarse']:g}/"
              f"{model['pulses_medium']:g}/{model['pulses_fine']:g} error {model['error_pct']:.3f}% "
              f"time {model['time_ms']:.2f} ms", file=sys.stderr)
        figures["codes_done"] += int(model["done"] == 1)
        figures["worst_error_pct"] = max(figures["worst_error_pct"], abs(model["error_pct"]))
        figures["most_coarse"] = max(figures["most_coarse"], model["pulses_coarse"])
        figures["most_medium"] = max(figures["most_medium"], model["pulses_medium"])
        figures["most_fine"] = max(figures["most_fine"], model["pulses_fine"])
        figures["longest_ms"] = max(figures["longest_ms"], model["time_ms"])
        fast = run_model(image, params, code, t_inject, blocks["t_verify"], target, rate_scale=FAST_RATE)
        figures["fast_codes_done"] += int(fast["done"] == 1)
        figures["fast_coarse_end_ratio"] = max(figures["fast_coarse_end_ratio"], fast["coarse_end_ratio"])
        figures["fast_medium_end_ratio"] = max(figures["fast_medium_end_ratio"], fast["medium_end_ratio"])
    return figures


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "compare"
    if mode not in ("compare", "range", "ladder"):
        fgbench.fail(__doc__)
    try:
        corner = fgbench.Corner()
        figures = {"compare": main_figure, "range": range_figures, "ladder": ladder_figures}[mode](corner)
    except (fgbench.BenchError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        fgbench.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
