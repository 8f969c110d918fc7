import pytest

from doowell import mdc
from doowell.bench import PERIOD, STEADY, falling_edge


class FakeChannel:
    """Detects a strike at or above a threshold that peaks at given phases of the period."""

    def __init__(self, peaks, floor=12e-6):
        self.peaks = peaks  # {phase: peak amplitude}
        self.floor = floor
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
        return 0.8 if amp >= self.needed(phase) else None


def test_worst_phase_between_grid_points():
    channel = FakeChannel({0.3137: 31.4e-6})
    phase, worst = mdc.PhaseSweep(channel, 10e-9, 80e-6).run()
    assert worst == pytest.approx(31.4e-6, abs=1e-6)
    assert worst >= 31.4e-6 - 0.5e-6
    assert phase == pytest.approx(0.3137, abs=0.01)


@pytest.mark.parametrize("peaks", [{0.2: 24e-6, 0.71: 29e-6}, {0.2: 29e-6, 0.71: 24e-6}])
def test_worst_of_two_peaks_in_both_orders(peaks):
    centre = max(peaks, key=peaks.get)
    phase, worst = mdc.PhaseSweep(FakeChannel(peaks), 10e-9, 80e-6).run()
    assert worst == pytest.approx(peaks[centre], abs=1e-6)
    assert phase == pytest.approx(centre, abs=0.01)


def test_latency_is_kept_for_forty_microamps():
    sweep = mdc.PhaseSweep(FakeChannel({0.5: 30e-6}), 10e-9, 80e-6)
    sweep.run()
    assert len(sweep.latency) >= mdc.COARSE_PHASES
    assert set(sweep.latency.values()) == {0.8}


def test_a_channel_that_never_detects_fails():
    class Deaf(FakeChannel):
        def strike(self, amp, start, width, cycles=2.0):
            return None

    with pytest.raises(Exception):
        mdc.PhaseSweep(Deaf({}), 10e-9, 80e-6).run()
