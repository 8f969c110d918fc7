import numpy as np
import pytest

from doowell import signals
from doowell.signals import MeasurementError


def ramp():
    time = np.linspace(0.0, 10e-9, 101)
    return time, time * 1e8  # 0 to 1 V


def test_crossing_of_a_ramp_and_its_edge():
    time, value = ramp()
    assert signals.first_crossing(time, value, 0.25) == pytest.approx(2.5e-9)
    assert signals.first_crossing(time, value, 0.25, edge="fall") is None
    assert signals.first_crossing(time[::-1] * -1 + 10e-9, value[::-1] * 1.0, 0.25, edge="fall") == pytest.approx(7.5e-9)


def test_crossing_after_a_time():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time / 2)
    assert signals.first_crossing(time, value, 0.0, "rise", after=0.5) == pytest.approx(2.0, abs=1e-9)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasurementError):
        signals.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        signals.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasurementError):
        signals.crossings([0, 2, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasurementError):
        signals.crossings([0, 1], [0, 1], 0.5, edge="up")


def test_logic_levels_and_undecided():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.8, 1.8, 0.9])
    assert list(signals.logic(time, value, [0.0, 1.5], 1.8)) == [False, True]
    with pytest.raises(MeasurementError):
        signals.logic(time, value, [3.0], 1.8)
    with pytest.raises(MeasurementError):
        signals.logic(time, value, [4.0], 1.8)


def test_average_of_a_known_waveform():
    time = np.array([0.0, 1.0, 1.0 + 1e-12, 3.0])
    value = np.array([2.0, 2.0, 4.0, 4.0])
    assert signals.average(time, value, 0.0, 3.0) == pytest.approx(10.0 / 3, rel=1e-6)
    assert signals.average(time, value, 2.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        signals.average(time, value, 2.0, 5.0)


def test_worst_in_both_orders():
    assert signals.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert signals.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert signals.worst({"a": 1.0, "b": 3.0}, key=min) == ("a", 1.0)
    with pytest.raises(MeasurementError):
        signals.worst({})


def test_bisection_finds_a_known_threshold():
    assert signals.bisect(lambda amp: amp >= 27.3, 0.0, 80.0, 10) == pytest.approx(27.3, abs=0.1)
    assert signals.bisect(lambda amp: amp >= 27.3, 0.0, 80.0, 6) >= 27.3
    with pytest.raises(MeasurementError):
        signals.bisect(lambda amp: False, 0.0, 80.0, 6)


def test_slope_sign_and_size():
    assert signals.slope([0, 1, 2], [0.0, -6.5, -13.0]) == pytest.approx(-6.5)
    assert signals.slope([2, 1, 0], [13.0, 6.5, 0.0]) == pytest.approx(6.5)
    with pytest.raises(MeasurementError):
        signals.slope([1, 1], [0, 1])


def test_guard_figures_of_a_linear_and_a_square_trim():
    linear = {code: 6.5 * (code - 12) - 2.0 for code in range(32)}
    out = signals.guard_figures(linear, 12)
    assert out["lsb"] == pytest.approx(6.5)
    assert out["step_balance"] == pytest.approx(6.5)
    assert out["guard_slope"] == pytest.approx(0.0, abs=1e-9)
    bent = {code: 6.5 * (code - 12) + 0.25 * (code - 12) ** 2 for code in range(32)}
    out = signals.guard_figures(bent, 12)
    assert out["guard_slope"] == pytest.approx(0.25 * 2 * 8)  # d/dc of 8-step sum of a c^2 term
    assert out["lsb"] == pytest.approx(6.5 + 0.25 * 8)
    falling = {code: -value for code, value in bent.items()}
    with pytest.raises(MeasurementError):
        signals.guard_figures(falling, 12)


def test_guard_slope_picks_the_steepest_either_way():
    base = {code: 6.5 * code for code in range(32)}
    low = {**base, **{code: 6.5 * code + 3.0 for code in range(10)}}   # a jump below code 10
    high = {**base, **{code: 6.5 * code + 3.0 for code in range(22, 32)}}  # a jump above code 21
    assert signals.guard_figures(low, 12)["guard_slope"] == pytest.approx(0.9)
    assert signals.guard_figures(high, 12)["guard_slope"] == pytest.approx(0.9)


def test_guard_slope_smooths_one_noisy_point():
    noisy = {code: 6.5 * code for code in range(32)}
    noisy[20] += 1.0
    assert signals.guard_figures(noisy, 12)["guard_slope"] < 0.35


def test_guard_figures_need_every_code_of_the_span():
    partial = {code: 6.5 * code for code in range(26)}
    with pytest.raises(MeasurementError):
        signals.guard_figures(partial, 12)
