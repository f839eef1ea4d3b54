"""Shared pieces of the command benches: corner, decks, ngspice runs, searches."""
import csv
import math
import os
import re
import subprocess
import sys

import measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

CELLS = ["fg_cell", "fg_switches", "prog_bias", "ota", "bias_gen", "target_dac",
         "read_mirror", "current_comparator", "level_shifter", "supply_monitor"]


class BenchError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


class Corner:
    """The corner that the sign-off command hands to a command bench."""

    def __init__(self, env=os.environ):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.folder = env["SIGNOFF_DIR"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vpp = float(env["SIGNOFF_VPP"])
            self.vddl = float(env["SIGNOFF_VDDL"])
        except KeyError as missing:
            raise BenchError(f"environment lacks {missing.args[0]}; run through signoff")
        except ValueError as garbled:
            raise BenchError(f"corner value is not a number: {garbled}")
        self.seed = env.get("SIGNOFF_SEED", "")


def deck_head(corner, title, extra=()):
    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT}/models/fg_injection.spice",
             f".include {ROOT}/spice/fgtrim.spice"]
    lines += list(extra)
    lines += [".option num_threads=1"]
    return lines


def osdi_control():
    path = os.path.join(ROOT, "build", "hci.osdi")
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing; run make")
    return f"pre_osdi {path}"


def link_sequencer(folder):
    """d_cosim lowercases its path string, so the image is linked into the run
    folder under a lowercase name."""
    image = os.path.join(ROOT, "build", "fgtrim_seq.vvp")
    if not os.path.exists(image):
        raise BenchError(f"{image} is missing; run make")
    link = os.path.join(folder, "fgtrim_seq.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image, link)


def child_cpu_seconds():
    """User plus system CPU time of every finished child process so far."""
    times = os.times()
    return times.children_user + times.children_system


def run_ngspice(deck_text, name, folder, timeout=3600):
    """Runs one deck in batch mode and returns its log; a failed run raises."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    before = child_cpu_seconds()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s")
    cpu = child_cpu_seconds() - before
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    return check_log(text, name, log) + f"cpu_s = {cpu:.2f}\n"


def check_log(text, name="deck", log="its log"):
    """Raises on any error in an ngspice log but the two known retries, and
    returns the log with their counts appended."""
    # The Icarus shim cannot step back when ngspice rejects a time point just
    # after a clock edge, and reports it as an error. The RTL only samples its
    # inputs on clock edges, where the analog outputs are settled, so these
    # lines alone are counted and not taken as a failed run.
    reversals = len(re.findall(r"^Error: time reversal .* in Icarus Shim VPI!$", text, re.MULTILINE))
    text = re.sub(r"^Error: time reversal .* in Icarus Shim VPI!$", "", text, flags=re.MULTILINE)
    # A singular matrix inside a transient makes ngspice cut the step and retry,
    # so those warnings are counted too. A run that cannot recover still stops
    # with one of the errors below, and a false start fails the operating-point check.
    singular = len(re.findall(r"^Warning: singular matrix:", text, re.MULTILINE))
    text = re.sub(r"^Warning: singular matrix:.*$", "", text, flags=re.MULTILINE)
    # An xhigh_po body expression can overflow while ngspice tries dynamic gmin
    # stepping for the operating point. That attempt is dropped, and the result
    # stands only where a later stepping method completed.
    overflow = r"^Error: .* out of range for \^\n\s*in line b\.\S*\.brbody$"
    op_retries = len(re.findall(overflow, text, re.MULTILINE))
    if op_retries and re.search(r"^Note: (True gmin|Source) stepping completed", text, re.MULTILINE):
        text = re.sub(overflow, "", text, flags=re.MULTILINE)
    # An operating point that falls back on a transient one ignores the FG's
    # .ic and leaves slow nodes unsettled, so the run cannot stand.
    if re.search(r"^Note: Transient op started", text, re.MULTILINE):
        raise BenchError(f"{name}: the operating point did not converge, see {log}")
    for pattern in (r"^Error", r"Unable to open", r"singular matrix", r"Timestep too small", r"simulation\(s\) aborted",
                    r"doAnalyses: .*failed"):
        hit = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if hit:
            raise BenchError(f"{name}: ngspice reported '{hit.group(0)}', see {log}")
    return (text + f"\ncosim_time_reversals = {reversals}\nsingular_matrix_retries = {singular}\n"
            f"operating_point_retries = {op_retries}\n")


def values(log, names):
    """Reads 'name = number' lines that a deck printed; a missing one raises."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not hits:
            raise BenchError(f"the deck printed no value for {name}")
        found[name] = float(hits[-1])
    return found


def read_curve(corner, vsd=0.25, name="read_curve", extra=(), low=None, high=None):
    """DC sweep of the read FET in the verify state: FG voltage against drain current."""
    low = corner.vdd - 2.2 if low is None else low
    high = corner.vdd - 0.4 if high is None else high
    deck = deck_head(corner, "read FET curve", extra) + [
        "VDDA vdda 0 {vdd}",
        "VFG fg 0 {vdd - 1}",
        f"VDR vdda dr_meter {vsd}",
        "VAM dr_meter dr 0",
        "XCELL fg vdda vdda vdda vdda vdda vdda vdda vdda dr 0 fg_cell",
        ".control",
        "set wr_singlescale",
        f"dc VFG {low:.4f} {high:.4f} 2m",
        "wrdata curve.dat i(VAM)",
        ".endc",
        ".end"]
    run_ngspice("\n".join(deck) + "\n", name, corner.folder)
    volts, amps = [], []
    with open(os.path.join(corner.folder, "curve.dat")) as handle:
        for line in handle:
            parts = line.split()
            if len(parts) >= 2:
                volts.append(float(parts[0]))
                amps.append(-float(parts[1]))
    if len(volts) < 10:
        raise BenchError("read curve has too few points")
    return volts, amps


def gate_for_current(volts, amps, target):
    """FG voltage at which the read current equals target, by log interpolation."""
    points = [(v, a) for v, a in zip(volts, amps) if a > 0]
    for (v0, a0), (v1, a1) in zip(points, points[1:]):
        if (a0 - target) * (a1 - target) <= 0 and a0 != a1:
            y0, y1, yt = math.log(a0), math.log(a1), math.log(target)
            return v0 + (v1 - v0) * (yt - y0) / (y1 - y0)
    raise BenchError(f"the read curve never crosses {target:g} A")


def current_at_gate(volts, amps, gate):
    for v0, a0, v1, a1 in zip(volts, amps, volts[1:], amps[1:]):
        if (v0 - gate) * (v1 - gate) <= 0 and v0 != v1 and a0 > 0 and a1 > 0:
            y = math.log(a0) + (math.log(a1) - math.log(a0)) * (gate - v0) / (v1 - v0)
            return math.exp(y)
    raise BenchError(f"gate voltage {gate:g} V is off the read curve")


# PHASE SCHEDULES
# Benches other than the program bench drive the phase controls from tester
# waveforms with the sequencer's own order, one 1 us clock per step.
CONTROLS = ["p_rd", "p_cg", "p_wp", "p_bd", "p_id", "cmp_rst", "cmp_clk", "test"]
CLOCK = 1e-6
EDGE = 10e-9


class Schedule:
    def __init__(self):
        self.events = {name: [(0.0, 0)] for name in CONTROLS}
        self.time = 0.0

    def set(self, name, level, at=None):
        when = self.time if at is None else at
        self.events[name].append((when, level))

    def wait(self, cycles):
        self.time += cycles * CLOCK

    def program_pulse(self, t_inject, inject=True):
        """The sequencer's program phase; inject=False keeps the injector drain
        on VWP but walks every other switch through the same steps."""
        for name in ("p_rd", "p_cg", "p_wp", "p_bd"):
            self.set(name, 1)
            self.wait(1)
        # with the step clock of p_bd, two clocks of servo settling, as the sequencer
        self.wait(1)
        if inject:
            self.set("p_id", 1)
        self.wait(t_inject)
        for name in ("p_id", "p_bd", "p_wp", "p_cg", "p_rd"):
            if name != "p_id" or inject:
                self.set(name, 0)
            self.wait(1)

    def verify(self, t_verify):
        """Returns the strobe time."""
        self.set("cmp_rst", 1)
        self.wait(4)
        self.set("cmp_rst", 0)
        self.wait(t_verify)
        self.set("cmp_clk", 1)
        strobe = self.time
        self.wait(1)
        self.set("cmp_clk", 0)
        return strobe

    def sources(self, high="{vddl}", supply=None):
        """PWL sources of the controls. With supply, each control is a logic
        output on that node, so its high level follows the node's voltage."""
        if supply is not None:
            lines = Schedule.sources(self, high="1")
            for name in self.events:
                source = f"V{name.upper()} {name}_src 0 "
                lines = [line.replace(source, f"V{name.upper()} {name}_level 0 ") for line in lines]
                lines.append(f"B{name.upper()} {name}_src 0 V=v({name}_level)*v({supply})")
            return lines
        lines = []
        for name, events in self.events.items():
            points = []
            level_now = 0
            for when, level in sorted(events, key=lambda item: item[0]):
                value = high if level else "0"
                if when == 0.0:
                    points = [f"0 {value}"]
                else:
                    before = high if level_now else "0"
                    points.append(f"{when:.9e} {before}")
                    points.append(f"{when + EDGE:.9e} {value}")
                level_now = level
            lines.append(f"V{name.upper()} {name}_src 0 pwl({' '.join(points)})")
            lines.append(f"R{name.upper()} {name}_src {name} 1k")
        return lines


def code_ties(code, prefix="c"):
    return [f"R{prefix}{index} {prefix}{index} {'vddl' if (code >> index) & 1 else '0'} 10k"
            for index in range(5)]


def top_instance(code_prefix="c"):
    return ("XTOP vpp vdda vddl 0 iref ibias iout "
            + " ".join(f"{code_prefix}{i}" for i in range(5))
            + " p_rd p_cg p_wp p_bd p_id cmp_rst cmp_clk test cmp_out test_en supply_ok fgtrim\n" + NODESET)


# The xhigh_po model can settle the operating point hundreds of volts off, so
# the well, NS and VHI nets start from their real values.
NODESET = (".nodeset v(xtop.vwp)={vdd} v(xtop.ns)={vdd} v(xtop.vref)={vdd-0.2} v(xtop.vhi)={max(vpp,vdd)}"
           " v(xtop.cgo)={vdd-0.2} v(xtop.xota.first)={max(vpp,vdd)-1.2} v(xtop.xota.zero)={max(vpp,vdd)-1.2}")


def check_within_rails(times, waves, low, high):
    """No node of the cell can leave the supplies by more than a junction drop.
    A record that does shows a time step the solver accepted wrongly, whose
    charge the FG then keeps, so the run fails."""
    for name, series in waves.items():
        for when, value in zip(times, series):
            if not low <= value <= high:
                raise BenchError(f"{name} reached {value:.3f} V at {1e6 * when:.3f} us, outside "
                                 f"{low:.2f} to {high:.2f} V: solver failure")


def check_supply(times, node, source, name, tolerance=0.05):
    """A supply pin that leaves its source by more than the tolerance shows a
    time step the solver accepted wrongly."""
    for when, value, wanted in zip(times, node, source):
        if abs(value - wanted) > tolerance:
            raise BenchError(f"{name} at {value:.3f} V against its source at {wanted:.3f} V at "
                             f"{1e6 * when:.3f} us: solver failure")


def check_step_spread(fg_steps, factor=3.0):
    """Every pulse injects about the same charge, so one FG step of more than
    factor times the run's median shows charge the solver added."""
    sizes = [abs(step) for step in fg_steps]
    typical = measure.median(sizes)
    for index, size in enumerate(sizes):
        if size > factor * typical:
            raise BenchError(f"pulse {index + 1} moved the FG by {1e3 * size:.3f} mV, over {factor:g} times "
                             f"the median step of {1e3 * typical:.3f} mV: solver failure")


def width_table_row(corner, decade=100e-9):
    """The width table's row for the corner's VPP and temperature, at the target decade."""
    path = os.path.join(ROOT, "tables", "t_inject.csv")
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        for row in rows:
            if (abs(float(row["vpp"]) - corner.vpp) < 1e-6 and abs(float(row["temp"]) - corner.temp) < 1e-6
                    and abs(float(row["target"]) - decade) / decade < 1e-6):
                entry = {"cycles": int(row["cycles"]), "fg_uv_per_cycle": float(row["fg_uv_per_cycle"])}
                break
        else:
            raise BenchError(f"width table has no entry for VPP {corner.vpp} V, {corner.temp} C, {decade:g} A")
    except OSError as error:
        raise BenchError(f"width table unreadable: {error}")
    except (KeyError, ValueError, TypeError) as error:
        raise BenchError(f"width table row garbled: {error}")
    if not 1 <= entry["cycles"] <= 255 or entry["fg_uv_per_cycle"] <= 0:
        raise BenchError(f"width table entry {entry} out of range")
    return entry


def check_operating_point(times, vwp, vdd, when=0.5e-6):
    """A start whose well is not on VDDA is a false operating point."""
    value = measure.value_at(times, vwp, when)
    if abs(value - vdd) > 0.05:
        raise BenchError(f"false operating point: VWP at {value:.3f} V with VDDA at {vdd} V")


def iref_value(iref):
    """IREF in amperes, from a number or a SPICE value with an n or u suffix."""
    text = str(iref).strip().lower()
    scale = {"n": 1e-9, "u": 1e-6}.get(text[-1:], 1.0)
    try:
        return float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        raise BenchError(f"IREF {iref!r} is not a current")


def supplies(iref="100n", vpp="{vpp}"):
    return ["VDDA vdda 0 {vdd}",
            "VDDL vddl 0 {vddl}",
            f"VVPP vpp 0 {vpp}",
            "* references with a real compliance, so a branch turned off leaves its pin low",
            f"BIIREF iref 0 i={iref_value(iref):.6g}*tanh(v(iref)/0.1)",
            "BIIBIAS ibias 0 i=1u*tanh(v(ibias)/0.1)",
            "VIOUT iout_load 0 1.5",
            "RIOUT iout iout_load 10k",
            "* test mode enabled from the tester's logic supply",
            "RTEN test_en vddl 10k",
            "* comparator and supply-good outputs loaded as by the sequencer inputs",
            "CCMPOUT cmp_out 0 5f",
            "CSUPPLYOK supply_ok 0 5f"]


def mission_supplies(iref="100n", vpp="{vpp}"):
    """The same supplies with test_en held low, the mission mode."""
    return ["RTEN test_en 0 10k" if line.startswith("RTEN ") else line for line in supplies(iref, vpp)]


# The kit's xhigh_po model conducts less at very high voltage, so a series
# string has a second solution with its inner nodes at tens of volts either
# way. Newton can land there after a long time step, and the rest of the run
# then holds a current the circuit cannot carry.
PROG_BIAS_NODES = ["v(xtop.vref)", "v(xtop.ns)"] + [f"v(xtop.xpb.{net}{index})" for net in ("ref", "deg")
                                                   for index in (1, 2, 3)]


CELL_NODES = ["v(xtop.fg)", "v(xtop.cg)", "v(xtop.vwp)"]


def check_nodes_within_junction(times, waves, names, corner):
    check_within_rails(times, {name: waves[name] for name in names}, -0.7, max(corner.vpp, corner.vdd) + 0.7)


def check_cell_rails(times, waves, corner):
    """FG, CG and VWP stay within a junction drop of the supplies, or the
    record shows a time step the solver accepted wrongly."""
    check_nodes_within_junction(times, waves, CELL_NODES, corner)


def check_prog_bias(times, waves, corner):
    """The program-bias string stays within a junction drop of the supplies,
    or the record shows the false solution above."""
    check_nodes_within_junction(times, waves, PROG_BIAS_NODES, corner)


def initial_conditions(fg, digits=6):
    """The FG's charge, VDDL_LOST low as it is with good supplies, and the
    well on VDDA, where the switches hold it in the verify and mission states.
    Held only for the operating point, VDDL_LOST keeps the supply monitor's
    nA-level nodes from tipping every level shifter during gmin stepping,
    after which ngspice fell back on a transient operating point, and VWP
    keeps Newton off the program-bias string's false solutions, which
    nodesets alone moved from one crossing corner to another.
    check_operating_point still reads VWP after its release."""
    return f".ic v(xtop.fg)={fg:.{digits}f} v(xtop.vddl_lost)=0 v(xtop.vwp)={{vdd}}"


def run_transient(corner, name, lines, fg, waves, stop, step="20n", tmax="200n", fg_digits=6, control=()):
    """Runs the top level from an FG start and returns the waves, with VWP and
    the program-bias string, once the operating-point and string checks have
    passed."""
    waves = list(waves) + [wave for wave in ["v(xtop.vwp)"] + PROG_BIAS_NODES if wave not in waves]
    deck = lines + [top_instance(), initial_conditions(fg, fg_digits),
                    ".control", osdi_control(), *control, "set wr_singlescale", "set wr_vecnames",
                    "save " + " ".join(waves), f"tran {step} {stop:.6e} 0 {tmax}",
                    f"wrdata {name}.dat " + " ".join(waves), ".endc", ".end"]
    run_ngspice("\n".join(deck) + "\n", name, corner.folder)
    data = measure.load_wrdata(os.path.join(corner.folder, f"{name}.dat"), waves)
    check_operating_point(data["time"], data["v(xtop.vwp)"], corner.vdd)
    check_prog_bias(data["time"], data, corner)
    return data


def calibrate_gate(corner, target, guess, volts, amps, iref="100n", rounds=2, extra=()):
    """Moves the FG start so that IOUT, through the read mirror in mission mode,
    equals target. Each round is a short transient and a step along the read
    curve's slope. Returns the FG voltage and the last IOUT measured."""
    gate = guess
    for round_index in range(rounds + 1):
        lines = deck_head(corner, "read current calibration", extra)
        lines += supplies(iref=iref) + Schedule().sources() + code_ties(16)
        data = run_transient(corner, "calibration", lines, gate, ["i(VIOUT)"], 40e-6,
                             step="50n", tmax="500n", fg_digits=7)
        current = -measure.mean_between(data["time"], data["i(VIOUT)"], 25e-6, 39e-6)
        if current <= 0:
            raise BenchError(f"IOUT reads {current:g} A in mission mode")
        if round_index == rounds:
            break
        gate += math.log(current / target) / gm_over_i(volts, amps, gate)
    return gate, current


def check_calibrated(current, target, tolerance=0.01):
    """A calibration that ends more than tolerance away from its target would
    measure the wrong cell."""
    if not abs(current / target - 1) <= tolerance:
        raise BenchError(f"calibration ends at {1e9 * current:.4g} nA against {1e9 * target:.4g} nA")
    return current


def gm_over_i(volts, amps, gate, delta=0.005):
    """d ln(I)/dVg of the read FET, positive for a pFET read as current falling with Vg."""
    return math.log(current_at_gate(volts, amps, gate - delta)
                    / current_at_gate(volts, amps, gate + delta)) / (2 * delta)
