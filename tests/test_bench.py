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


class FakeBench:
    """Stands in for the channel bench: sources are recorded, nothing is simulated."""

    def __init__(self):
        self.vdd = 1.8
        self.sources = {}
        self.runs = 0

    def alter(self, source, values):
        self.sources[source] = list(values)

    def set_well(self, *args):
        pass

    def set_clear(self, *args):
        pass


class FakeTransient(bench.Transient):
    """A transient whose latches trip above a threshold in mV that depends on their code.

    The well follows its current at once through 10 kOhm, plus an offset of 1.5 mV. A latch whose
    code has just changed trips on its next decision, as a code step alone can.
    """

    def __init__(self, thresholds, codes, current=0.0, one_off=False):
        super().__init__(FakeBench(), codes, current)
        self.thresholds = thresholds
        self.one_off = one_off

    def advance(self, until):
        self.reached = max(self.reached, until)

    def code_at(self, latch, time):
        code = 0
        for bit, points in enumerate(self.bits[latch]):
            times, values = np.array(points + [[1.0, points[-1][1]]]).T
            code |= int(np.interp(time, times, values) > self.vdd / 2) << bit
        return code

    def well(self, latch, n):
        at = bench.decision_edge(latch, n) - bench.WELL_LEAD
        self.advance(at)
        times, values = np.array(self.current + [[1.0, self.current[-1][1]]]).T
        return float(np.interp(at, times, values)) * 10e3 + 1.5e-3

    def decision(self, latch, n):
        edge = bench.decision_edge(latch, n)
        self.advance(edge + bench.READ_DELAY)
        code = self.code_at(latch, edge)
        if self.one_off and self.code_at(latch, edge - bench.PERIOD) != code:
            return True
        return 1e3 * self.well(latch, n) - 1.5 > self.thresholds[latch](code)


def linear(balance, step=6.0):
    """Threshold in mV of a latch that trips at zero well level from its balance code down."""
    return lambda code: (code - balance - 0.5) * step


def test_code_times_follow_the_calibrator_edges():
    assert bench.code_time("a", 3) == pytest.approx(bench.falling_edge(3) + bench.CODE_DELAY)
    assert bench.code_time("b", 3) == pytest.approx(bench.rising_edge(4) + bench.CODE_DELAY)
    assert bench.code_time("a", 3) < bench.code_time("b", 3)


def test_code_levels_and_range():
    assert bench.code_levels(19) == [1, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        bench.code_levels(32)


def test_changes_behind_the_time_reached_fail():
    run = FakeTransient({"a": linear(12), "b": linear(12)}, {"a": 20, "b": 20})
    run.advance(100e-9)
    with pytest.raises(SimulationError):
        run.set_code("a", 19, 90e-9)
    with pytest.raises(SimulationError):
        run.set_current(50e-9, [(1e-9, 1e-6)])


def test_current_changes_hold_the_present_value_and_drop_later_points():
    run = FakeTransient({"a": linear(12), "b": linear(12)}, {"a": 20, "b": 20})
    run.set_current(10e-9, [(10e-9, 2e-6)])
    run.set_current(15e-9, [(5e-9, 0.0)])
    assert run.current == [[0.0, 0.0], [10e-9, 0.0], [15e-9, pytest.approx(1e-6)], [20e-9, 0.0]]
    written = run.bench.sources["iadapt[pwl]"]
    assert len(written) == 2 * bench.PWL_POINTS
    assert written[:8] == [0.0, 0.0, 10e-9, 0.0, 15e-9, pytest.approx(1e-6), 20e-9, 0.0]
    assert written[-1] == 0.0 and written[-2] > 1.0


def test_pwl_values_drop_the_points_behind_and_keep_their_length():
    points = [[0.0, 0.0], [10e-9, 1.0], [20e-9, 2.0], [30e-9, 3.0]]
    values = bench.pwl_values(points, 25e-9)
    assert values[:4] == [20e-9, 2.0, 30e-9, 3.0]
    assert len(values) == 2 * bench.PWL_POINTS and values[-1] == 3.0
    times = values[::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    with pytest.raises(SimulationError):
        bench.pwl_values([[index * 1e-9, 0.0] for index in range(bench.PWL_POINTS + 2)], 0.0)


def search(thresholds, start=bench.SEARCH_START, one_off=False):
    fake = bench.ChannelBench.__new__(bench.ChannelBench)
    made = []

    def transient(code_a, code_b, current=0.0, max_step=bench.MAX_STEP):
        made.append(FakeTransient(thresholds, {"a": code_a, "b": code_b}, current, one_off))
        return made[-1]

    fake.transient = transient
    result, run = fake.search(start)
    return result, run, made


def test_search_gives_the_calibrator_codes_in_both_orders():
    result, run, made = search({"a": linear(12), "b": linear(7)})
    assert result == {"a": (21, 12, False), "b": (16, 7, False)}
    assert run.code_at("a", 1.0) == 21 and run.code_at("b", 1.0) == 16
    swapped, _, _ = search({"a": linear(7), "b": linear(12)})
    assert swapped == {"a": (16, 7, False), "b": (21, 12, False)}
    assert len(made) == 1


def test_search_holds_after_a_one_off_trip_and_steps_on():
    # every code step trips once, so each step costs a confirm that fails, as in the calibrator
    result, _, _ = search({"a": linear(11), "b": linear(9)}, start=14, one_off=True)
    assert result == {"a": (20, 11, False), "b": (18, 9, False)}


def test_search_starts_higher_when_it_trips_at_once():
    result, _, made = search({"a": linear(18), "b": linear(10)}, start=15)
    assert result["a"] == (27, 18, False) and result["b"] == (19, 10, False)
    assert [run.code_at("a", 0.0) for run in made] == [15, 23]


def test_search_flags_a_trip_above_the_guard_bound():
    result, _, made = search({"a": linear(25), "b": linear(10)}, start=15)
    assert result["a"] == (31, 25, True)
    assert [run.code_at("a", 0.0) for run in made] == [15, 23, 31]


def ramp(thresholds, rising=True, lead=None, slope=2.0, start_mv=0.0):
    run = FakeTransient({latch: (lambda code, value=value: value) for latch, value in thresholds.items()},
                        {"a": 20, "b": 20}, start_mv * 1e-3 / 10e3)
    return run.ramp("".join(sorted(thresholds)), 3, 10e3, slope, {"a": 1.5, "b": 1.5}, rising=rising, lead=lead)


def test_ramp_reads_known_thresholds_within_its_slope_in_both_orders():
    first = ramp({"a": 47.3, "b": 55.9}, lead=(30.0, 3))
    second = ramp({"a": 55.9, "b": 47.3}, lead=(30.0, 3))
    assert first.levels["a"] == pytest.approx(47.3, abs=1.0) and first.levels["b"] == pytest.approx(55.9, abs=1.0)
    assert second.levels["a"] == pytest.approx(55.9, abs=1.0) and second.levels["b"] == pytest.approx(47.3, abs=1.0)
    assert first.widths["a"] == pytest.approx(2.0, abs=0.01)
    assert first.last > 3


def test_ramp_falls_to_a_threshold_below_its_start():
    found = ramp({"a": 21.0}, rising=False, start_mv=30.0, slope=0.5)
    assert found.levels["a"] == pytest.approx(21.0, abs=0.25)
    assert found.levels["a"] < 30.0


def test_ramp_fails_past_its_start_or_without_a_change():
    with pytest.raises(bench.NoTripPoint):
        ramp({"a": 10.0}, start_mv=30.0)
    with pytest.raises(bench.NoTripPoint):
        ramp({"a": 500.0}, slope=1.0)


def test_ramp_fails_when_a_latch_goes_back_over_a_wide_band():
    run = FakeTransient({"a": lambda code: 40.0, "b": lambda code: 40.0}, {"a": 20, "b": 20})
    decide = run.decision
    run.decision = lambda latch, n: decide(latch, n) and n % 2 == 0
    with pytest.raises(SimulationError):
        run.ramp("a", 3, 10e3, 4.0, {"a": 1.5})


def test_ramp_counts_a_narrow_band_from_its_last_change():
    run = FakeTransient({"a": lambda code: 40.0, "b": lambda code: 40.0}, {"a": 20, "b": 20}, 38.0e-3 / 10e3)
    decide = run.decision
    stray = []

    def decision(latch, n):
        # one stray trip about half a millivolt below the trip point
        if not stray and 1e3 * run.well(latch, n) - 1.5 > 39.5:
            stray.append(1e3 * run.well(latch, n) - 1.5)
            return True
        return decide(latch, n)

    run.decision = decision
    found = run.ramp("a", 3, 10e3, 0.25, {"a": 1.5})
    assert found.levels["a"] == pytest.approx(40.0, abs=0.13)
    assert found.bands["a"] == pytest.approx(40.0 - stray[0], abs=0.26)
    assert 0.25 < found.bands["a"] < 0.8


def test_strongarm_crossing_reads_a_code_from_either_side_of_its_prediction():
    from doowell import strongarm
    for predicted in (30.0, 40.0):
        run = FakeTransient({"a": linear(12), "b": linear(12)}, {"a": 20, "b": 20})
        early = []
        found = strongarm.crossing(run, 10e3, {"a": 1.5, "b": 1.5}, 18, 20, predicted, 1.0, early=early)
        assert found == pytest.approx(linear(12)(18), abs=0.5)
        assert run.code_at("a", 1.0) == 18 and run.code_at("b", 1.0) == 20
        assert early == []


def test_strongarm_crossing_counts_a_trip_made_by_the_code_step():
    from doowell import strongarm
    run = FakeTransient({"a": linear(12), "b": linear(12)}, {"a": 20, "b": 20}, one_off=True)
    early = []
    found = strongarm.crossing(run, 10e3, {"a": 1.5, "b": 1.5}, 18, 20, 33.0, 1.0, early=early)
    assert found == pytest.approx(linear(12)(18), abs=0.5)
    assert early == [0]


def convergence_bench(threshold):
    fake = bench.ChannelBench.__new__(bench.ChannelBench)
    made = []

    def transient(code_a, code_b, current=0.0, max_step=bench.MAX_STEP):
        made.append(FakeTransient({"a": lambda code: threshold, "b": lambda code: threshold},
                                  {"a": code_a, "b": code_b}, current))
        return made[-1]

    fake.transient = transient
    return fake, made


def test_convergence_reads_a_rising_ramp_from_above_or_below():
    from doowell import convergence
    for start, runs in ((38.6, 1), (40.9, 2), (43.5, 3)):
        fake, made = convergence_bench(40.0)
        level, band = convergence.trip_point(fake, 10e3, start, 0.25)
        assert level == pytest.approx(40.0, abs=0.13)
        assert band == 0.0 and len(made) == runs
        assert made[-1].current[-1][1] > made[-1].current[0][1]


def test_convergence_fails_when_every_start_trips():
    from doowell import convergence
    fake, made = convergence_bench(-100.0)
    with pytest.raises(bench.NoTripPoint):
        convergence.trip_point(fake, 10e3, 40.0, 0.25)
    assert len(made) == convergence.STARTS


def test_next_code_time_follows_a_change_not_yet_reached():
    run = FakeTransient({"a": linear(12), "b": linear(12)}, {"a": 20, "b": 20})
    first = run.next_code_time("a")
    run.set_code("a", 18, first)
    second = run.next_code_time("a")
    assert second == pytest.approx(first + bench.PERIOD)
    run.set_code("a", 14, second)
    assert run.code_at("a", 1.0) == 14 and run.code_at("a", second - 1e-9) == 18
    assert run.next_code_time("b") == pytest.approx(first + bench.PERIOD / 2)


def test_strongarm_crossing_right_after_the_search():
    from doowell import strongarm
    result, run, _ = search({"a": linear(12), "b": linear(9)})
    assert result["a"] == (21, 12, False) and result["b"] == (18, 9, False)
    found = strongarm.crossing(run, 10e3, {"a": 1.5, "b": 1.5}, 4, 18, -45.0, 1.0)
    assert found == pytest.approx(linear(12)(4), abs=0.5)
    assert run.code_at("a", 1.0) == 4 and run.code_at("b", 1.0) == 18
