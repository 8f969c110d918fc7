import math

import pytest

from doowell import mdc
from doowell.bench import PERIOD, STEADY, falling_edge
from doowell.signals import MeasurementError


class FakeChannel:
    """Detects a strike at or above a threshold that peaks at given phases of the period."""

    def __init__(self, peaks, floor=12e-6, latency=lambda phase: 0.8):
        self.peaks = peaks  # {phase: peak amplitude}
        self.floor = floor
        self.latency = latency
        self.runs = 0

    def needed(self, phase):
        best = self.floor
        for centre, peak in self.peaks.items():
            distance = min(abs(phase - centre), 1 - abs(phase - centre))
            best = max(best, peak - (peak - self.floor) * distance / 0.2)
        return best

    def strike(self, amp, start, width, cycles=2.0):
        self.runs += 1
        phase = ((start - falling_edge(STEADY - 1)) / PERIOD) % 1.0
        return self.latency(phase) if amp >= self.needed(phase) else None


class Scripted:
    """Returns the given strike results in turn."""

    def __init__(self, results):
        self.results = list(results)

    def strike(self, amp, start, width, cycles=2.0):
        return self.results.pop(0)


# WORST PHASE AND AMPLITUDE
def test_worst_phase_between_grid_points():
    channel = FakeChannel({0.3137: 31.4e-6})
    sweep = mdc.PhaseSweep(channel, 10e-9, 80e-6)
    phase, worst = sweep.run()
    assert channel.needed(phase) <= worst <= channel.needed(phase) + 1e-6
    assert 31.4e-6 - 1.5e-6 <= worst <= 31.4e-6 + 1e-6
    assert phase == pytest.approx(0.3137, abs=1 / 64)
    assert phase in sweep.latency


@pytest.mark.parametrize("peaks", [{0.2: 24e-6, 0.71: 29e-6}, {0.2: 29e-6, 0.71: 24e-6}])
def test_worst_of_two_peaks_in_both_orders(peaks):
    centre = max(peaks, key=peaks.get)
    phase, worst = mdc.PhaseSweep(FakeChannel(peaks), 10e-9, 80e-6).run()
    assert worst == pytest.approx(peaks[centre], abs=1e-6)
    assert phase == pytest.approx(centre, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.0, 80e-6), (50e-6, 60e-6), (0.0, 5e-6)])
def test_threshold_widens_a_wrong_bracket(low, high):
    sweep = mdc.PhaseSweep(FakeChannel({}, floor=23.3e-6), 10e-9, 80e-6)
    assert 23.3e-6 <= sweep.threshold(0.5, low, high) <= 24.3e-6


@pytest.mark.parametrize("peaks, worst_phase, extra", [({}, 0.0, 0), ({0.5: 26e-6}, 0.5, 1)])
def test_only_a_phase_that_misses_is_bisected(peaks, worst_phase, extra):
    channel = FakeChannel(peaks, floor=25.3e-6)
    phase, worst = mdc.PhaseSweep(channel, 10e-9, 80e-6).run()
    assert phase == worst_phase
    assert channel.needed(phase) <= worst <= channel.needed(phase) + 1e-6
    # eight latency runs, six to bisect 0 to 40 uA, then one run at each other phase
    assert channel.runs == 8 + 6 + 7 + 2 * mdc.CLIMB_STEPS + extra


def test_picosecond_sweep_has_no_latency_runs():
    channel = FakeChannel({0.6: 2.9e-3}, floor=2.2e-3)
    sweep = mdc.PhaseSweep(channel, 100e-12, 6e-3, 1, 1 / 40)
    phase, worst = sweep.run()
    assert channel.needed(phase) <= worst <= channel.needed(phase) + 0.15e-3
    assert worst >= 2.9e-3 - 0.25e-3
    assert not sweep.latency


# LATENCY
@pytest.mark.parametrize("slope", [0.3, -0.3])
def test_latency_is_the_worst_over_phase(slope):
    channel = FakeChannel({0.5: 30e-6}, latency=lambda phase: 0.7 + slope * phase)
    sweep = mdc.PhaseSweep(channel, 10e-9, 80e-6)
    sweep.run()
    assert {index / mdc.COARSE_PHASES for index in range(mdc.COARSE_PHASES)} <= set(sweep.latency)
    expected = max(0.7 + slope * phase for phase in sweep.latency)
    assert sweep.worst_latency() == pytest.approx(expected)
    assert sweep.worst_latency() == pytest.approx(0.7 + 0.3 * 0.875 if slope > 0 else 0.7)


def test_latency_missed_at_one_phase_gives_none():
    sweep = mdc.PhaseSweep(FakeChannel({0.5: 45e-6}), 10e-9, 80e-6)
    phase, worst = sweep.run()
    assert sweep.latency[0.5] is None
    assert sweep.worst_latency() is None
    assert worst == pytest.approx(45e-6, abs=1e-6)


def test_no_latency_run_fails():
    with pytest.raises(MeasurementError):
        mdc.PhaseSweep(FakeChannel({}), 100e-12, 6e-3).worst_latency()


# BAD INPUT
def test_a_channel_that_never_detects_fails():
    with pytest.raises(MeasurementError):
        mdc.PhaseSweep(Scripted([None] * 20), 10e-9, 80e-6).run()


@pytest.mark.parametrize("cycles", [-0.2, 0.0, 2.5, math.nan])
def test_a_garbled_latency_fails(cycles):
    with pytest.raises(MeasurementError):
        mdc.PhaseSweep(Scripted([cycles]), 10e-9, 80e-6).detects(0.25, 30e-6)


@pytest.mark.parametrize("first, second", [((20e-6, 0.9), (30e-6, None)), ((30e-6, None), (20e-6, 0.9))])
def test_more_current_missed_than_detected_fails(first, second):
    sweep = mdc.PhaseSweep(Scripted([first[1], second[1]]), 10e-9, 80e-6)
    sweep.detects(0.25, first[0])
    with pytest.raises(MeasurementError):
        sweep.detects(0.25, second[0])
