import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import boot  # noqa: E402
import fgbench  # noqa: E402
import measure  # noqa: E402

# DAC CURRENT WITH A KNOWN ANSWER
# 100 nA settled, a collapse during the power cycle, 96 nA over the last
# microsecond before a strobe at 10 us
TIMES = [0, 1e-6, 2e-6, 3e-6, 8e-6, 9e-6, 10e-6]
PROBE = [100e-9, 100e-9, 100e-9, 0.0, 90e-9, 96e-9, 96e-9]


def test_settled_and_strobe_windows():
    assert boot.dac_current(TIMES, PROBE, 1e-6, 2e-6) == pytest.approx(100e-9)
    assert boot.dac_current(TIMES, PROBE, 9e-6, 10e-6) == pytest.approx(96e-9)
    assert boot.dac_current(TIMES, PROBE, 8e-6, 9e-6) == pytest.approx(93e-9)


def test_window_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        boot.dac_current(TIMES, PROBE, 9e-6, 11e-6)


def test_settled_check_rejects_swapped_sign_and_factor_two():
    assert boot.check_settled(100.3e-9) == pytest.approx(100.3e-9)
    for wrong in (-100e-9, 50e-9, 200e-9, float("nan")):
        with pytest.raises(fgbench.BenchError):
            boot.check_settled(wrong)


def test_worst_error_in_both_orders():
    assert boot.larger_magnitude(-0.4, 0.2) == -0.4
    assert boot.larger_magnitude(0.2, -0.4) == -0.4
    assert boot.larger_magnitude(0.0, 0.1) == 0.1


def test_record_without_the_probe_column_fails(tmp_path):
    record = tmp_path / "boot.dat"
    record.write_text("time v(cmp_out)\n0 0\n1e-6 0\n2e-6 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(record), ["v(cmp_out)", boot.DAC_PROBE])


# WAIT TO A RUN OF CORRECT DECISIONS
STROBES = [201e-6, 402e-6, 603e-6, 804e-6, 1005e-6]


def test_wait_starts_at_the_first_of_the_last_correct_run():
    decisions = [False, True, False, True, True]
    assert boot.settled_wait(STROBES, decisions, True) == pytest.approx(804e-6)
    assert boot.settled_wait(STROBES, [not decision for decision in decisions], False) == pytest.approx(804e-6)


def test_wait_is_the_first_strobe_when_every_decision_is_right():
    assert boot.settled_wait(STROBES, [True] * 5, True) == pytest.approx(201e-6)


def test_wait_with_the_expected_level_swapped_fails():
    with pytest.raises(measure.MeasureError):
        boot.settled_wait(STROBES, [False, True, False, True, True], False)


def test_wait_rejects_garbled_records():
    with pytest.raises(measure.MeasureError):
        boot.settled_wait(STROBES, [True] * 4, True)
    with pytest.raises(measure.MeasureError):
        boot.settled_wait([], [], True)
    with pytest.raises(measure.MeasureError):
        boot.settled_wait(list(reversed(STROBES)), [True] * 5, True)


# STROBES AND REFERENCES
def test_single_strobe_is_100_us_after_the_later_of_supplies_and_test_en():
    assert boot.strobe_times("vpp_last", 10e-9, 1) == [pytest.approx(boot.SETTLED + 100e-6)]
    assert boot.strobe_times("test_en_late", 10e-9, 1) == [pytest.approx(boot.TEST_EN_RISE + 100e-6)]


def test_repeated_strobes_leave_room_for_reset_and_integration():
    times = boot.strobe_times("test_en_late", 1e-9, 3)
    assert [later - earlier for earlier, later in zip(times, times[1:])] == [pytest.approx(201e-6)] * 2
    assert times[0] - boot.TEST_EN_RISE == pytest.approx(201e-6)


def test_references_scale_the_decade_and_name_their_meters():
    plain = boot.references(10e-9)
    assert plain[0].startswith("BIREF iref 0 i = 1e-08 *") and plain[1].startswith("BIBIAS ibias 0 i = 1e-06 *")
    metered = boot.references(1e-9, meters=True)
    assert "BIREF iref_meter 0 i = 1e-09 *" in metered[0]
    assert "VMIREF iref iref_meter 0" in metered and "VMIBIAS ibias ibias_meter 0" in metered


