import numpy as np
import pytest

from doowell import bench
from doowell.ngspice import SimulationError


class FakeLatches:
    """Latch A trips above 47.3 mV and latch B above -12.0 mV of well voltage."""

    def __init__(self, thresholds=None):
        self.thresholds = thresholds or {"a": 47.3, "b": -12.0}
        self.runs = 0

    def __call__(self, level):
        self.runs += 1
        return {latch: level > threshold for latch, threshold in self.thresholds.items()}


def test_trip_points_find_known_thresholds():
    latches = FakeLatches()
    found = bench.trip_points(latches, {"a": 50.0, "b": 50.0}, 32.0, 0.5)
    assert found["a"] == pytest.approx(47.3, abs=0.25)
    assert found["b"] == pytest.approx(-12.0, abs=0.25)
    assert latches.runs <= 18


def test_trip_points_share_runs_between_latches():
    close = {"a": 47.3, "b": 52.1}
    together = FakeLatches(close)
    bench.trip_points(together, {"a": 50.0, "b": 50.0}, 16.0, 0.5)
    alone = FakeLatches({"a": 47.3})
    bench.trip_points(alone, {"a": 50.0}, 16.0, 0.5)
    assert together.runs < 2 * alone.runs


def test_trip_points_in_both_orders():
    first = bench.trip_points(FakeLatches({"a": 41.0, "b": 58.0}), {"a": 50.0, "b": 50.0}, 16.0, 0.25)
    second = bench.trip_points(FakeLatches({"a": 58.0, "b": 41.0}), {"a": 50.0, "b": 50.0}, 16.0, 0.25)
    assert first["a"] == pytest.approx(second["b"], abs=0.25)
    assert first["b"] == pytest.approx(second["a"], abs=0.25)
    assert first["b"] - first["a"] == pytest.approx(17.0, abs=0.3)


def test_trip_points_widen_far_from_the_guess():
    found = bench.trip_points(FakeLatches({"a": -91.0}), {"a": 50.0}, 8.0, 0.5)
    assert found["a"] == pytest.approx(-91.0, abs=0.25)


def test_trip_points_fail_without_a_trip_or_out_of_order():
    with pytest.raises(SimulationError):
        bench.trip_points(lambda level: {"a": False}, {"a": 50.0}, 24.0, 0.5)

    def not_monotonic(level):
        return {"a": 47.3 < level < 55.0, "b": level > 62.0}

    with pytest.raises(SimulationError):
        bench.trip_points(not_monotonic, {"a": 50.0, "b": 50.0}, 16.0, 0.5)


def codes_read(start, first):
    codes = []
    for read in range(start + 1):
        time = first + (read - 0.5) * bench.PERIOD
        code = 0
        for bit in range(5):
            initial, toggled, delay, rise, fall, width, period = bench.staircase_bit(bit, first, start)
            phase = (time - delay) % period if time >= delay else None
            level = toggled if phase is not None and phase < width + rise else initial
            code |= int(level) << bit
        codes.append(code)
    return codes


@pytest.mark.parametrize("start", [31, 20, 16, 13, 1, 0])
def test_staircase_bits_count_down(start):
    assert codes_read(start, 17.8e-9) == list(range(start, -1, -1))


class FakeStrikeBench(bench.ChannelBench):
    """A channel bench whose transient is a given ALARM waveform, ending where the run stopped."""

    def __init__(self, rise, end):
        self.vdd = 1.8
        self.commands = []
        self.rise, self.end = rise, end
        self.session = self
        self.runs = 0

    def command(self, text):
        self.commands.append(text)

    def alter(self, source, values):
        pass

    def run(self, stop):
        self.runs += 1
        self.time = np.linspace(0.0, min(stop, self.end), 2001)
        self.alarm = np.where(self.time >= (self.rise if self.rise is not None else np.inf), self.vdd, 0.0)
        return self.time

    def wave(self, node):
        return self.alarm


def test_strike_latency_in_cycles():
    start = 70e-9
    latency = FakeStrikeBench(start + 0.5 * bench.PERIOD, start + 0.6 * bench.PERIOD).strike(40e-6, start, 10e-9)
    assert latency == pytest.approx(0.5, abs=0.01)


def test_strike_missed_runs_to_its_end_and_stop_is_cleared():
    fake = FakeStrikeBench(None, 1.0)
    assert fake.strike(10e-6, 70e-9, 10e-9) is None
    assert fake.commands[0].startswith("stop when v(alarm)") and fake.commands[-1] == "delete all"


def test_strike_alarm_after_two_cycles_is_a_miss():
    start = 70e-9
    assert FakeStrikeBench(start + 2.2 * bench.PERIOD, 1.0).strike(40e-6, start, 10e-9) is None


def test_strike_fails_on_an_early_alarm_or_a_short_run():
    with pytest.raises(SimulationError):
        FakeStrikeBench(10e-9, 12e-9).strike(40e-6, 70e-9, 10e-9)
    with pytest.raises(SimulationError):
        FakeStrikeBench(None, 90e-9).strike(40e-6, 70e-9, 10e-9)


def test_reads_within_counts_each_latch_on_its_own_edges():
    end = bench.rising_edge(5) + bench.READ_DELAY
    time = np.linspace(0.0, end, 101)
    assert bench.ChannelBench.reads_within(time, "a", bench.DISCARDS, 14) == 4
    assert bench.ChannelBench.reads_within(time, "b", bench.DISCARDS, 14) == 3
    assert bench.ChannelBench.reads_within(time, "a", bench.DISCARDS, 2) == 2


class FakeStaircaseBench(bench.ChannelBench):
    """A bench whose transient stops at trip (both TRIP outputs high) and whose resume runs to its stop."""

    def __init__(self, trip):
        self.vdd = 1.8
        self.commands = []
        self.trip = trip
        self.session = self
        self.runs = 0

    def command(self, text):
        self.commands.append(text)
        if text == "resume":
            stop = float(self.commands[-2].split(">")[1])
            self.time = np.linspace(0.0, stop, 101)

    def run(self, stop):
        self.runs += 1
        self.time = np.linspace(0.0, min(stop, self.trip), 101)
        return self.time

    def vector(self, name):
        return self.time


def test_staircase_run_ends_one_read_after_both_trips():
    trip = bench.falling_edge(9) + 2e-9
    time = FakeStaircaseBench(trip).run_until_both_trip(1e-6, 50e-9)
    assert time[-1] == pytest.approx(trip + bench.READ_DELAY + 1e-9, rel=1e-6)
    assert bench.ChannelBench.reads_within(time, "b", bench.DISCARDS, 14) == 8


def test_staircase_run_without_both_trips_runs_to_its_stop():
    fake = FakeStaircaseBench(1.0)
    time = fake.run_until_both_trip(300e-9, 50e-9)
    assert time[-1] == pytest.approx(300e-9)
    assert "resume" not in fake.commands and fake.commands[-1] == "delete all"
    assert fake.commands[0].startswith("stop when v(tripa)") and "v(tripb)" in fake.commands[0]
