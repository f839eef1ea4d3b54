import os
import sys
import tempfile

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

# RAMP AND PULSE WITH KNOWN ANSWERS
TIMES = [i * 1e-6 for i in range(11)]
RAMP = [i * 0.1 for i in range(11)]
PULSE = [0, 0, 1.8, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 0]


def test_crossings_on_rise_and_fall():
    assert measure.crossings(TIMES, PULSE, 0.9, "rise") == pytest.approx([1.5e-6, 7.5e-6])
    assert measure.crossings(TIMES, PULSE, 0.9, "fall") == pytest.approx([4.5e-6, 9.5e-6])


def test_crossing_rejects_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings(TIMES, PULSE, 0.9, "both")


def test_value_at_interpolates_and_rejects_outside():
    assert measure.value_at(TIMES, RAMP, 2.5e-6) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.value_at(TIMES, RAMP, 20e-6)


def test_mean_of_ramp_is_its_midpoint():
    assert measure.mean_between(TIMES, RAMP, 2e-6, 6e-6) == pytest.approx(0.4)
    assert measure.mean_between(TIMES, RAMP, 0, TIMES[-1]) == pytest.approx(0.5)


def test_extremes_in_both_orders():
    rising = [0.1, 0.5, 0.3]
    falling = [0.3, 0.5, 0.1]
    t = [0, 1, 2]
    assert measure.extreme_between(t, rising, 0, 2, "max") == 0.5
    assert measure.extreme_between(t, falling, 0, 2, "max") == 0.5
    assert measure.extreme_between(t, rising, 0, 2, "min") == 0.1
    assert measure.extreme_between(t, falling, 0, 2, "min") == 0.1


def test_word_is_lsb_first():
    assert measure.word([1.8, 0, 0, 0, 0, 0, 0, 0], 0.9) == 1
    assert measure.word([0, 0, 0, 0, 0, 0, 0, 1.8], 0.9) == 128
    assert measure.word([1.8, 1.8, 0, 1.8, 0, 0, 0, 0], 0.9) == 11


def test_percent_error_sign_and_scale():
    assert measure.percent_error(103e-9, 100e-9) == pytest.approx(3.0)
    assert measure.percent_error(98e-9, 100e-9) == pytest.approx(-2.0)
    with pytest.raises(measure.MeasureError):
        measure.percent_error(float("nan"), 100e-9)


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def test_load_reads_columns():
    path = write("time v(a) v(b)\n0 1 2\n1e-6 3 4\n2e-6 5 6\n")
    data = measure.load_wrdata(path, ["a", "b"])
    assert data["b"] == [2, 4, 6]
    assert data["time"][-1] == 2e-6


def test_load_rejects_missing_garbled_and_short():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata("/nonexistent/wave.dat", ["a"])
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(write("time v(a)\n0 1\n1e-6 nan?\n2e-6 3\n"), ["a"])
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(write("time v(a)\n0 1\n1e-6\n2e-6 3\n"), ["a"])
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(write("time v(a) v(b)\n0 1 2\n1e-6 1 2\n2e-6 3 4\n"), ["a"])


def test_steps_in_order_and_missing_input_fails():
    assert measure.steps([1.0, 0.75, 0.5, 0.5]) == pytest.approx([-0.25, -0.25, 0.0])
    assert measure.steps([0.5, 1.0]) == pytest.approx([0.5])
    for bad in ([1.0], [], [1.0, float("nan")]):
        with pytest.raises(measure.MeasureError):
            measure.steps(bad)


def test_median_odd_even_and_empty():
    assert measure.median([3.0, 1.0, 2.0]) == 2.0
    assert measure.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(measure.MeasureError):
        measure.median([])
