import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fgbench  # noqa: E402
import measure  # noqa: E402
import vddl_loss  # noqa: E402

# SWITCH GATES WITH A KNOWN ANSWER
# VHI at 5 V; VDDL falls at 10 us; one gate falls to its mission low at
# 10.6 us, the other rises to its mission high at 10.8 us
TIMES = [0, 1e-6, 10e-6, 10.2e-6, 10.4e-6, 10.6e-6, 10.8e-6, 11e-6, 12e-6]
VHI = [5.0] * len(TIMES)
LOW_GATE = [0.0, 0.0, 5.0, 5.0, 4.0, 0.3, 0.1, 0.0, 0.0]
HIGH_GATE = [5.0, 5.0, 0.0, 0.0, 0.0, 1.0, 4.6, 5.0, 5.0]
WAVES = {"low": LOW_GATE, "high": HIGH_GATE}
LEVELS = {"low": False, "high": True}


def test_settle_time_takes_the_last_gate():
    assert vddl_loss.settle_time(TIMES, WAVES, LEVELS, VHI, 10e-6, 12e-6) == pytest.approx(0.8e-6)


def test_settle_time_with_swapped_levels_never_settles():
    swapped = {"low": True, "high": False}
    assert vddl_loss.settle_time(TIMES, WAVES, swapped, VHI, 10e-6, 12e-6) is None


def test_settle_time_none_when_still_out_at_the_end():
    assert vddl_loss.settle_time(TIMES, WAVES, LEVELS, VHI, 10e-6, 10.6e-6) is None


def test_settle_time_ignores_a_return_to_the_band_before_the_last_excursion():
    bouncing = {"low": [0.0, 0.0, 5.0, 0.2, 3.0, 0.0, 0.0, 0.0, 0.0]}
    assert vddl_loss.settle_time(TIMES, bouncing, {"low": False}, VHI, 10e-6, 12e-6) == pytest.approx(0.6e-6)


def test_settle_time_fails_outside_the_record_or_without_a_gate():
    with pytest.raises(measure.MeasureError):
        vddl_loss.settle_time(TIMES, WAVES, LEVELS, VHI, 13e-6, 14e-6)
    with pytest.raises(measure.MeasureError):
        vddl_loss.settle_time(TIMES, {"low": LOW_GATE}, LEVELS, VHI, 10e-6, 12e-6)


def test_mission_levels_read_and_reject_a_midway_gate():
    waves = {name: [0.0, 0.0] for name in vddl_loss.GATE_WAVES}
    waves[vddl_loss.GATE_WAVES[0]] = [5.0, 5.0]
    levels = vddl_loss.mission_levels([0, 2e-6], waves, [5.0, 5.0], 1e-6)
    assert levels[vddl_loss.GATE_WAVES[0]] is True
    assert levels[vddl_loss.GATE_WAVES[1]] is False
    waves[vddl_loss.GATE_WAVES[1]] = [2.5, 2.5]
    with pytest.raises(fgbench.BenchError):
        vddl_loss.mission_levels([0, 2e-6], waves, [5.0, 5.0], 1e-6)


def test_shift_sign_and_scale():
    # 264 uV fine step; the run with VDDL lost ends 132 uV lower, half a step of charge added
    assert vddl_loss.shift_in_steps(2.0, 2.0 - 132e-6, 264e-6) == pytest.approx(0.5)
    assert vddl_loss.shift_in_steps(2.0 - 132e-6, 2.0, 264e-6) == pytest.approx(-0.5)


def test_shift_fails_on_missing_value_or_step():
    with pytest.raises(measure.MeasureError):
        vddl_loss.shift_in_steps(float("nan"), 2.0, 264e-6)
    with pytest.raises(measure.MeasureError):
        vddl_loss.shift_in_steps(2.0, 2.0, 0.0)


def test_reference_ends_the_pulse_in_reverse_order_at_the_fall():
    schedule, fall = vddl_loss.pulse_schedule(64 * 11, reference=True)
    assert fall == pytest.approx((3 + 5 + 32 * 11) * fgbench.CLOCK)
    offs = {name: max(when for when, level in events if level == 0)
            for name, events in schedule.events.items() if name.startswith("p_")}
    assert offs["p_id"] == pytest.approx(fall)
    assert offs["p_id"] < offs["p_bd"] < offs["p_wp"] < offs["p_cg"] < offs["p_rd"]


def test_controls_follow_vddl_down_after_the_fall():
    schedule, fall = vddl_loss.pulse_schedule(8, reference=False)
    lines = vddl_loss.collapsing_sources(schedule, fall)
    source = next(line for line in lines if line.startswith("VP_ID "))
    points = source[source.index("(") + 1:source.index(")")].split()
    assert points[-2:] == [f"{fall + vddl_loss.VDDL_EDGE:.9e}", "0"]
    assert points[-3] == "{vddl}"
    late = fgbench.Schedule()
    late.set("p_rd", 1, at=2 * fall)
    with pytest.raises(fgbench.BenchError):
        vddl_loss.collapsing_sources(late, fall)


def test_vhi_above_its_supplies_is_a_solver_failure():
    vddl_loss.check_vhi([0, 1e-6, 2e-6], [5.25, 5.29, 5.25], 5.25, "run")
    with pytest.raises(fgbench.BenchError):
        vddl_loss.check_vhi([0, 1e-6, 2e-6], [5.25, 7.0, 5.25], 5.25, "run")


def test_mission_state_at_the_end_needs_every_gate():
    waves = {name: [0.0, 0.0] for name in vddl_loss.GATE_WAVES}
    waves["v(xtop.vhi)"] = [3.3, 3.3]
    levels = {name: False for name in vddl_loss.GATE_WAVES}
    assert vddl_loss.mission_levels_hold([0, 2e-6], waves, levels, 1e-6)
    levels[vddl_loss.GATE_WAVES[3]] = True
    assert not vddl_loss.mission_levels_hold([0, 2e-6], waves, levels, 1e-6)


# VDDL FALL
def test_vddl_fall_is_linear_with_dense_breakpoints():
    pairs = [pair.split() for pair in vddl_loss.vddl_fall(100e-6, points=4, edge=1e-6)]
    times = [float(when) for when, _ in pairs]
    assert times == pytest.approx([0, 100e-6, 100.25e-6, 100.5e-6, 100.75e-6, 101e-6])
    assert [level for _, level in pairs] == ["{vddl}", "{vddl}", "{vddl*0.7500}", "{vddl*0.5000}",
                                             "{vddl*0.2500}", "0"]

