import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fgbench  # noqa: E402
import model  # noqa: E402


# BISECTION
def test_bisection_finds_a_known_threshold():
    found = model.bisect_flip(lambda value: value > 0.3e-9, -5e-9, 5e-9, steps=20)
    assert found == pytest.approx(0.3e-9, abs=2e-14)


def test_bisection_finds_a_negative_threshold():
    found = model.bisect_flip(lambda value: value > -1.2e-9, -5e-9, 5e-9, steps=20)
    assert found == pytest.approx(-1.2e-9, abs=2e-14)


def test_bisection_rejects_a_swapped_decision():
    with pytest.raises(fgbench.BenchError):
        model.bisect_flip(lambda value: value < 0.3e-9, -5e-9, 5e-9)


def test_bisection_rejects_a_flip_outside_the_window():
    with pytest.raises(fgbench.BenchError):
        model.bisect_flip(lambda value: value > 6e-9, -5e-9, 5e-9)


# INJECTION FIT
HIGH = [1.0e-4, 1.0e-4]


def test_fit_recovers_edge_and_rates():
    edge, rate, fresh_rate, high_rate, width = 3e-6, 2e-5, 2.2e-5, 1e-6, 11
    near = [edge + rate * width, edge + rate * width, edge + rate * 8 * width]
    fresh = [edge + fresh_rate * 8 * width] * 2
    high = [edge + high_rate * 8 * width] * 2
    assert model.fit_injection(width, near, fresh, high) == pytest.approx((edge, rate, fresh_rate, high_rate),
                                                                           rel=1e-9)


def test_fit_tells_fresh_from_near_rate():
    near = [2.3e-4, 2.3e-4, 1.77e-3]
    fast = model.fit_injection(11, near, [3.6e-3, 3.6e-3], HIGH)[2]
    slow = model.fit_injection(11, near, [1.8e-3, 1.8e-3], HIGH)[2]
    assert fast == pytest.approx(2 * slow, rel=0.05)


def test_fit_holds_a_stalled_top_at_zero():
    assert model.fit_injection(11, [2.3e-4, 2.3e-4, 1.77e-3], [1.8e-3, 1.8e-3], [-1e-6, 0.0])[3] == 0.0


def test_fit_rejects_a_step_of_the_wrong_sign():
    with pytest.raises(fgbench.BenchError):
        model.fit_injection(11, [2.3e-4, -2.3e-4, 1.77e-3], [1.8e-3, 1.8e-3], HIGH)


def test_fit_rejects_missing_steps():
    with pytest.raises(fgbench.BenchError):
        model.fit_injection(11, [2.3e-4, 2.3e-4], [1.8e-3, 1.8e-3], HIGH)
    with pytest.raises(fgbench.BenchError):
        model.fit_injection(11, [2.3e-4, 2.3e-4, 1.77e-3], [1.8e-3, 1.8e-3], HIGH[:1])


# INTERPOLATION
def test_log_interpolation_between_decades():
    points = [(1e-9, 1.0), (100e-9, 3.0)]
    assert model.interpolate_log(points, 10e-9) == pytest.approx(2.0)
    assert model.interpolate_log(list(reversed(points)), 10e-9) == pytest.approx(2.0)


def test_log_interpolation_holds_the_ends():
    points = [(1e-9, 1.0), (100e-9, 3.0)]
    assert model.interpolate_log(points, 1e-12) == 1.0
    assert model.interpolate_log(points, 1e-6) == 3.0


# MODEL OUTPUT
OUTPUT = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(model.MODEL_FIGURES))


def test_model_output_is_read():
    figures = model.parse_model_output(OUTPUT)
    assert figures["done"] == 0.5
    assert figures["time_ms"] == len(model.MODEL_FIGURES) - 0.5


def test_model_output_missing_a_figure_fails():
    with pytest.raises(fgbench.BenchError):
        model.parse_model_output(OUTPUT.replace("pulses = ", "pulse = "))


def test_model_output_garbled_fails():
    with pytest.raises(fgbench.BenchError):
        model.parse_model_output(OUTPUT.replace("error_pct = ", "error_pct = x"))


# DAC BITS
UNIT = {0: 1e-12, 1: 6.25e-9 + 1e-12, 2: 12.5e-9 + 1e-12, 4: 25e-9 + 1e-12, 8: 50e-9 + 1e-12, 16: 100e-9 + 1e-12}


def test_bits_take_the_fingered_scale_and_the_unit_shares():
    zero, bits = model.scale_bits({0: 2e-12, 16: 106.7e-9 + 2e-12}, UNIT)
    assert zero == pytest.approx(2e-12)
    assert bits[4] == pytest.approx(106.7e-9)
    assert bits[0] == pytest.approx(106.7e-9 / 16)
    assert bits[3] == pytest.approx(106.7e-9 / 2)


def test_bits_read_negative_currents_as_sourced():
    zero, bits = model.scale_bits({0: -2e-12, 16: -100e-9 - 2e-12}, {code: -value for code, value in UNIT.items()})
    assert zero == pytest.approx(2e-12)
    assert bits[1] == pytest.approx(12.5e-9)


def test_bits_keep_a_unit_error_of_bit_0():
    unit = {**UNIT, 1: 6.25e-9 * 1.03 + 1e-12}
    _, bits = model.scale_bits({0: 0.0, 16: 100e-9}, unit)
    assert bits[0] / (bits[4] / 16) == pytest.approx(1.03)


def test_bits_missing_a_code_fail():
    unit = {code: value for code, value in UNIT.items() if code != 8}
    with pytest.raises(fgbench.BenchError):
        model.scale_bits({0: 0.0, 16: 100e-9}, unit)


def test_bits_out_of_weight_fail():
    with pytest.raises(fgbench.BenchError):
        model.scale_bits({0: 0.0, 16: 100e-9}, {**UNIT, 2: 25e-9})
