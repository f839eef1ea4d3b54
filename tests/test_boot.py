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
