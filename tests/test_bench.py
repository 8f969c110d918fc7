import pytest

from doowell import bench
from doowell.ngspice import SimulationError


class FakeLatches:
    """Latch A trips above 47.3 mV and latch B above -12.0 mV of well voltage."""

    def __init__(self):
        self.runs = 0

    def dc_trip(self, latch, current):
        self.runs += 1
        well = current * 10e3
        return well > {"a": 47.3e-3, "b": -12.0e-3}[latch], well


def test_trip_point_finds_a_known_threshold():
    latches = FakeLatches()
    assert bench.trip_point(latches, "a", 10e3, 50.0, 32.0, 6) == pytest.approx(47.3, abs=0.3)
    assert latches.runs == 8


def test_trip_point_moves_its_window_either_way():
    assert bench.trip_point(FakeLatches(), "b", 10e3, 50.0, 24.0, 6) == pytest.approx(-12.0, abs=0.2)
    assert bench.trip_point(FakeLatches(), "a", 10e3, -40.0, 24.0, 6) == pytest.approx(47.3, abs=0.2)


def test_trip_point_at_a_window_edge():
    class Edge(FakeLatches):
        def dc_trip(self, latch, current):
            return current * 10e3 > 25.5e-3, current * 10e3

    assert bench.trip_point(Edge(), "a", 10e3, 50.0, 48.0, 6) == pytest.approx(25.5, abs=0.4)


def test_trip_point_fails_without_a_trip():
    class Quiet(FakeLatches):
        def dc_trip(self, latch, current):
            return False, current * 10e3

    with pytest.raises(SimulationError):
        bench.trip_point(Quiet(), "a", 10e3, 50.0, 24.0, 4)


def test_staircase_bits_count_down():
    first = 17.8e-9
    codes = []
    for read in range(32):
        time = first + (read - 0.5) * bench.PERIOD
        code = 0
        for bit in range(5):
            high, low, delay, rise, fall, width, period = bench.staircase_bit(bit, first)
            phase = (time - delay) % period if time >= delay else None
            level = high if phase is None or phase >= width + rise else low
            code |= int(level) << bit
        codes.append(code)
    assert codes == list(range(31, -1, -1))
