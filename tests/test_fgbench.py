import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fgbench  # noqa: E402
import program  # noqa: E402

# EXPONENTIAL READ CURVE WITH A KNOWN SLOPE
# I = 100 nA at 2.2 V, falling e-fold every 0.1 V as the gate rises
VOLTS = [1.8 + 0.01 * i for i in range(81)]
AMPS = [100e-9 * math.exp(-(v - 2.2) / 0.1) for v in VOLTS]


def test_gate_for_current_hits_known_points():
    assert fgbench.gate_for_current(VOLTS, AMPS, 100e-9) == pytest.approx(2.2, abs=1e-9)
    assert fgbench.gate_for_current(VOLTS, AMPS, 100e-9 * math.e) == pytest.approx(2.1, abs=1e-9)


def test_gate_for_current_either_sweep_order():
    assert fgbench.gate_for_current(VOLTS[::-1], AMPS[::-1], 50e-9) == pytest.approx(
        fgbench.gate_for_current(VOLTS, AMPS, 50e-9))


def test_gate_for_current_off_the_curve_fails():
    with pytest.raises(fgbench.BenchError):
        fgbench.gate_for_current(VOLTS, AMPS, 1e-3)


def test_current_at_gate_and_slope():
    assert fgbench.current_at_gate(VOLTS, AMPS, 2.3) == pytest.approx(100e-9 / math.e, rel=1e-6)
    assert fgbench.gm_over_i(VOLTS, AMPS, 2.2) == pytest.approx(10.0, rel=1e-6)
    with pytest.raises(fgbench.BenchError):
        fgbench.current_at_gate(VOLTS, AMPS, 5.0)


def test_values_reads_last_and_fails_on_missing():
    log = "pm_deg = 61.5\nother = 2\npm_deg = 62.5\n"
    assert fgbench.values(log, ["pm_deg"]) == {"pm_deg": 62.5}
    with pytest.raises(fgbench.BenchError):
        fgbench.values(log, ["ugf_hz"])


ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d",
       "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25", "SIGNOFF_VPP": "5.25", "SIGNOFF_VDDL": "1.8"}


def test_corner_reads_environment():
    corner = fgbench.Corner(ENV)
    assert (corner.vdd, corner.vpp, corner.temp) == (3.3, 5.25, 25.0)


def test_corner_missing_or_garbled_fails():
    missing = dict(ENV)
    del missing["SIGNOFF_VPP"]
    with pytest.raises(fgbench.BenchError):
        fgbench.Corner(missing)
    with pytest.raises(fgbench.BenchError):
        fgbench.Corner(dict(ENV, SIGNOFF_VDD="three"))


def test_operating_point_check():
    fgbench.check_operating_point([0, 1e-6], [3.3, 3.3], 3.3)
    with pytest.raises(fgbench.BenchError):
        fgbench.check_operating_point([0, 1e-6], [6.9, 6.9], 3.3)


def test_width_table_lookup_and_missing_entry():
    row = fgbench.width_table_row(fgbench.Corner(ENV))
    assert row["cycles"] >= 1 and row["fg_uv_per_cycle"] > 0
    with pytest.raises(fgbench.BenchError):
        fgbench.width_table_row(fgbench.Corner(dict(ENV, SIGNOFF_VPP="5.1")))


def test_width_table_garbled_row_fails(tmp_path, monkeypatch):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / "t_inject.csv").write_text("vpp,temp,target,cycles,fg_uv_per_cycle\n"
                                                       "5.25,25,1e-07,ten,24.9\n")
    monkeypatch.setattr(fgbench, "ROOT", str(tmp_path))
    with pytest.raises(fgbench.BenchError):
        fgbench.width_table_row(fgbench.Corner(ENV))


def test_schedule_orders_program_phase():
    schedule = fgbench.Schedule()
    schedule.program_pulse(3)
    rises = {name: [t for t, level in events if level == 1] for name, events in schedule.events.items()}
    falls = {name: [t for t, level in events[1:] if level == 0] for name, events in schedule.events.items()}
    order_in = ["p_rd", "p_cg", "p_wp", "p_bd", "p_id"]
    assert [rises[name][0] for name in order_in] == sorted(rises[name][0] for name in order_in)
    assert rises["p_id"][0] - rises["p_bd"][0] == pytest.approx(2e-6)
    assert [falls[name][0] for name in reversed(order_in)] == sorted(falls[name][0] for name in order_in)


# NGSPICE LOG CLASSIFICATION
REVERSAL = "Error: time reversal (3.8e-05->3.79e-05) in Icarus Shim VPI!"
SINGULAR = "Warning: singular matrix:  check node xtop.ns"


def test_known_retries_are_counted():
    text = fgbench.check_log("\n".join(["Doing analysis", REVERSAL, REVERSAL, SINGULAR, "done"]))
    assert fgbench.values(text, ["cosim_time_reversals", "singular_matrix_retries"]) == {
        "cosim_time_reversals": 2, "singular_matrix_retries": 1}


def test_other_errors_fail():
    for line in ("Error: unknown subckt: x1 fgtrim", "doAnalyses: TRAN:  Timestep too small",
                 "ngspice: simulation(s) aborted", "Unable to open input file fgtrim_seq.vvp"):
        with pytest.raises(fgbench.BenchError):
            fgbench.check_log("\n".join([REVERSAL, line]))


OVERFLOW = "Error: 6.27112e+218, 2 out of range for ^\n    in line b.xtop.xota.xrzero.brbody"


def test_resistor_overflow_counts_only_when_stepping_recovers():
    recovered = "\n".join(["Note: Starting dynamic gmin stepping", OVERFLOW,
                           "Warning: Dynamic gmin stepping failed", "Note: True gmin stepping completed"])
    text = fgbench.check_log(recovered)
    assert fgbench.values(text, ["operating_point_retries"]) == {"operating_point_retries": 1}
    with pytest.raises(fgbench.BenchError):
        fgbench.check_log("\n".join(["Note: Starting dynamic gmin stepping", OVERFLOW,
                                     "Warning: Dynamic gmin stepping failed"]))


def test_rails_check_passes_inside_and_names_the_excursion():
    fgbench.check_within_rails([0, 1e-6], {"v(fg)": [2.2, 3.7]}, -0.7, 5.95)
    for bad in ([2.2, -3.4], [2.2, 6.1]):
        with pytest.raises(fgbench.BenchError, match="v\\(fg\\)"):
            fgbench.check_within_rails([0, 1e-6], {"v(fg)": bad}, -0.7, 5.95)


# RECORD CHECKS
def test_supply_check_passes_within_50_mv_and_fails_past_it_either_way():
    fgbench.check_supply([0, 1e-6, 2e-6], [5.25, 5.29, 5.21], [5.25, 5.25, 5.25], "VPP")
    for bad in ([5.25, 5.40, 5.25], [5.25, 5.19, 5.25]):
        with pytest.raises(fgbench.BenchError, match="VPP"):
            fgbench.check_supply([0, 1e-6, 2e-6], bad, [5.25, 5.25, 5.25], "VPP")


def test_supply_check_follows_a_moving_source():
    fgbench.check_supply([0, 1e-6], [5.25, 0.02], [5.25, 0.0], "VPP")
    with pytest.raises(fgbench.BenchError):
        fgbench.check_supply([0, 1e-6], [5.25, 5.25], [5.25, 0.0], "VPP")


def test_step_spread_passes_even_steps_and_names_the_outlier():
    fgbench.check_step_spread([-0.25e-3, -0.26e-3, -0.24e-3, -0.7e-3])
    for steps in ([-0.25e-3, -0.8e-3, -0.25e-3, -0.26e-3], [-0.8e-3, -0.25e-3, -0.25e-3, -0.26e-3]):
        with pytest.raises(fgbench.BenchError, match="pulse"):
            fgbench.check_step_spread(steps)
    with pytest.raises(fgbench.BenchError, match="pulse 3"):
        fgbench.check_step_spread([-0.25e-3, -0.25e-3, 2.0e-3, -0.25e-3])


def test_calibration_check_passes_near_target_and_fails_far():
    assert fgbench.check_calibrated(100.5e-9, 100e-9) == 100.5e-9
    assert fgbench.check_calibrated(99.5e-9, 100e-9) == 99.5e-9
    for wrong in (263e-9, 50e-9, 0.6e-9, -100e-9, float("nan")):
        with pytest.raises(fgbench.BenchError):
            fgbench.check_calibrated(wrong, 100e-9)


def test_points_per_pulse():
    assert program.points_per_pulse([0.0] * 120, 4) == pytest.approx(30.0)
    assert program.points_per_pulse([0.0] * 120, 40) == pytest.approx(3.0)
    with pytest.raises(fgbench.BenchError):
        program.points_per_pulse([0.0] * 120, 0)


# CELL AND PROGRAM-BIAS STRING WITHIN A JUNCTION DROP
class RailCorner:
    vdd = 3.0
    vpp = 5.0


def string_record(inner):
    waves = {name: [3.0, 4.8, 3.0] for name in fgbench.PROG_BIAS_NODES}
    waves["v(xtop.xpb.ref2)"] = inner
    return [0, 1e-6, 2e-6], waves


def test_prog_bias_string_passes_a_real_record():
    times, waves = string_record([3.0, 4.87, 3.0])
    fgbench.check_prog_bias(times, waves, RailCorner())


def test_prog_bias_string_rejects_the_false_solution_either_way():
    # the false solution met in the boot bench at ss_cold: inner nodes at +129 and -126 V
    for inner in ([3.0, 129.4, 3.0], [3.0, 4.87, -126.2]):
        times, waves = string_record(inner)
        with pytest.raises(fgbench.BenchError):
            fgbench.check_prog_bias(times, waves, RailCorner())


def rail_record(vwp):
    times = [0, 1e-6, 2e-6]
    return times, {"v(xtop.fg)": [1.8, 3.3, 1.8], "v(xtop.cg)": [3.0, 4.5, 3.0], "v(xtop.vwp)": vwp}


def test_cell_rails_pass_a_real_record():
    times, data = rail_record([3.0, 4.99, 3.0])
    fgbench.check_cell_rails(times, data, RailCorner())


def test_cell_rails_reject_a_well_below_ground():
    # the false solution met at ss_cold: VWP at -2.7 V with VDDA at 3.0 V
    times, data = rail_record([3.0, 4.99, -2.73])
    with pytest.raises(fgbench.BenchError):
        fgbench.check_cell_rails(times, data, RailCorner())
    times, data = rail_record([3.0, 5.8, 3.0])
    with pytest.raises(fgbench.BenchError):
        fgbench.check_cell_rails(times, data, RailCorner())


@pytest.mark.parametrize("check, record, missing", [
    (fgbench.check_prog_bias, lambda: string_record([3.0, 4.87, 3.0]), "v(xtop.xpb.deg3)"),
    (fgbench.check_cell_rails, lambda: rail_record([3.0, 4.99, 3.0]), "v(xtop.cg)")])
def test_rail_checks_fail_on_a_missing_wave(check, record, missing):
    times, waves = record()
    del waves[missing]
    with pytest.raises(KeyError):
        check(times, waves, RailCorner())


# TESTER ORDER AFTER DONE
class OrderCorner:
    vdd = 3.3
    vpp = 5.25
    vddl = 1.8


def make_tester_record(vpp_off=14e-6, test_en_off=35e-6, vpp_tie=62e-6):
    times = [1e-6 * step for step in range(0, 101)]
    vpp = [5.25 if when < vpp_off else (0.0 if when < vpp_tie else 3.3) for when in times]
    test_en = [1.8 if when < test_en_off else 0.0 for when in times]
    return times, vpp, test_en


def test_tester_order_passes_the_datasheet_order():
    times, vpp, test_en = make_tester_record()
    program.check_tester_order(times, vpp, test_en, 0.0, OrderCorner())


def test_tester_order_rejects_swapped_or_missing_steps():
    for record in (make_tester_record(test_en_off=10e-6),     # test_en low before VPP is removed
                   make_tester_record(vpp_off=30e-6),         # VPP still on in the removal window
                   make_tester_record(test_en_off=60e-6),     # test mode in the mission window
                   make_tester_record(vpp_tie=95e-6)):        # VPP never tied
        with pytest.raises(fgbench.BenchError):
            program.check_tester_order(*record, 0.0, OrderCorner())


def test_schedule_sources_follow_a_supply():
    schedule = fgbench.Schedule()
    schedule.set("p_rd", 1, at=1e-6)
    lines = schedule.sources(supply="vddl")
    assert "VP_RD p_rd_level 0 pwl(0 0 1.000000000e-06 0 1.010000000e-06 1)" in lines
    assert "BP_RD p_rd_src 0 V=v(p_rd_level)*v(vddl)" in lines
    assert "RP_RD p_rd_src p_rd 1k" in lines
    assert not any(line.startswith("VP_RD p_rd_src") for line in lines)


def test_iref_value_reads_suffixes_and_rejects_garble():
    assert fgbench.iref_value("100n") == pytest.approx(100e-9)
    assert fgbench.iref_value("1u") == pytest.approx(1e-6)
    assert fgbench.iref_value("1e-08") == pytest.approx(10e-9)
    with pytest.raises(fgbench.BenchError):
        fgbench.iref_value("tenn")


# OPERATING POINT
def test_log_with_a_transient_operating_point_fails():
    good = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert "cosim_time_reversals = 0" in fgbench.check_log(good)
    with pytest.raises(fgbench.BenchError, match="operating point"):
        fgbench.check_log("Warning: source stepping failed\nNote: Transient op started\n")


def test_mission_supplies_tie_test_en_low_only():
    test = fgbench.supplies(vpp="0")
    mission = fgbench.mission_supplies(vpp="0")
    assert "RTEN test_en vddl 10k" in test and "RTEN test_en vddl 10k" not in mission
    assert "RTEN test_en 0 10k" in mission
    assert [line for line in test if not line.startswith("RTEN ")] == \
        [line for line in mission if not line.startswith("RTEN ")]


def test_initial_conditions_hold_fg_monitor_and_well():
    line = fgbench.initial_conditions(1.5)
    assert line.startswith(".ic ") and "v(xtop.fg)=1.500000" in line
    assert "v(xtop.vddl_lost)=0" in line and "v(xtop.vwp)={vdd}" in line
