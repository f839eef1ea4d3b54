import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fgbench  # noqa: E402
import measure  # noqa: E402
import mission_idle  # noqa: E402

# CURRENTS WITH A KNOWN ANSWER
# VDDA delivers 1.6 uA, so ngspice gives its source -1.6 uA; IBIAS leaves
# through its meter at +1.0 uA and IOUT comes in from the load at 0.1 uA.
# A branch current that alternates between time points averages out over
# whole microseconds.
TIMES = [index * 0.5e-6 for index in range(9)]
VDDA = [-1.6e-6 + (0.2e-6 if index % 2 else -0.2e-6) for index in range(9)]
IBIAS = [1.0e-6] * 9
IOUT = [-0.1e-6] * 9
WINDOW = (0.0, 4e-6)


def test_supply_reads_positive_and_averages_the_alternation():
    assert mission_idle.drawn(TIMES, VDDA, WINDOW) == pytest.approx(1.6e-6, rel=1e-9)


def test_idle_current_takes_off_ibias_and_iout():
    supplies = [mission_idle.drawn(TIMES, VDDA, WINDOW)]
    pins = [mission_idle.sunk(TIMES, IBIAS, WINDOW), -mission_idle.sunk(TIMES, IOUT, WINDOW)]
    assert mission_idle.idle_current(supplies, pins) == pytest.approx(0.5e-6, rel=1e-9)


def test_a_swapped_source_sign_shows():
    # a supply read with the wrong sign would give -1.6 uA and a negative idle current
    assert mission_idle.drawn(TIMES, [-value for value in VDDA], WINDOW) == pytest.approx(-1.6e-6, rel=1e-9)
    assert mission_idle.idle_current([1.6e-6, 0.8e-6], [1.0e-6, 0.1e-6]) == pytest.approx(1.3e-6)


def test_window_must_be_whole_microseconds_inside_the_record():
    with pytest.raises(measure.MeasureError):
        mission_idle.drawn(TIMES, VDDA, (0.0, 3.5e-6))
    with pytest.raises(measure.MeasureError):
        mission_idle.drawn(TIMES, VDDA, (2e-6, 6e-6))
    with pytest.raises(measure.MeasureError):
        mission_idle.drawn(TIMES, VDDA, (3e-6, 3e-6))


def test_idle_current_needs_both_sides():
    with pytest.raises(measure.MeasureError):
        mission_idle.idle_current([], [1e-6])
    with pytest.raises(measure.MeasureError):
        mission_idle.idle_current([1e-6], [])


# ENABLE CHECK
FALL = mission_idle.FALL
ENABLE_TIMES = [0.0, FALL - 1e-6, FALL, FALL + 1e-6, FALL + 30e-6, FALL + 70e-6]


def test_enable_check_passes_a_clean_fall():
    mission_idle.check_enable(ENABLE_TIMES, [3.3, 3.3, 3.3, 0.0, 0.0, 0.0], 3.3, FALL + 30e-6)


def test_enable_check_rejects_a_stuck_or_swapped_enable():
    with pytest.raises(fgbench.BenchError):
        mission_idle.check_enable(ENABLE_TIMES, [3.3] * 6, 3.3, FALL + 30e-6)
    with pytest.raises(fgbench.BenchError):
        mission_idle.check_enable(ENABLE_TIMES, [0.0, 0.0, 0.0, 3.3, 3.3, 3.3], 3.3, FALL + 30e-6)
    with pytest.raises(fgbench.BenchError):
        mission_idle.check_enable(ENABLE_TIMES, [3.3, 3.3, 3.3, 0.0, 0.0, 1.2], 3.3, FALL + 30e-6)


def test_supply_lines_keep_one_sink_a_pin_and_the_tester_test_en():
    lines = mission_idle.supply_lines("0")
    sinks = [line for line in lines if line.split()[0][0] in "IB" and line.split()[1] in ("iref", "ibias",
                                                                                            "iref_meter", "ibias_meter")]
    assert len(sinks) == 2 and all("_meter 0 i =" in line for line in sinks)
    assert "VVPP vpp 0 0" in lines and "RTEN ten_src test_en 1k" in lines
    assert not any(line.startswith("RTEN test_en vddl") for line in lines)


def test_replaced_takes_either_kind_of_shared_sink():
    for line in ("IIREF iref 0 100n", "BIIBIAS ibias 0 i=1u*tanh(v(ibias)/0.1)", "RTEN test_en vddl 10k", "* note"):
        assert mission_idle.replaced(line)
    for line in ("VDDA vdda 0 {vdd}", "VMIREF iref iref_meter 0", "RIOUT iout iout_load 10k"):
        assert not mission_idle.replaced(line)
