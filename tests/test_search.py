import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from doowell.calibrator import (CHECK, CHECK_HIGH, CHECK_LOW, CHECK_QUIET, CONFIRM, DISCARD, FINISHED, GUARD, QUIET, SETTLE,
                                SYNC, TOP_CODE, WAITING, Calibration, FinalCheck, IncompleteSearch, Latch,
                                LatchSearch, SearchError, search)

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "search_tb.sv"
SOURCES = [BENCH, ROOT / "rtl" / "calibrator.sv"]
AFTER_FINISH = (True, False, True, True)  # decisions after both checks finish, which must not move a code
MAX_READS = 80


# RECORDED SEQUENCES

def record(decide_a, decide_b, after=AFTER_FINISH):
    """Both latches' decisions read by read under the calibrator's codes, to both checks' end and a
    few reads more, with the Calibration that made them.

    decide(code, n, phase) gives a latch's decision at a code, where n counts the decisions already
    made at that code (0 for the first decision after a change) and phase is the latch's phase at
    that read ("searching", then the final check's phases).
    """
    calibration = Calibration()
    decide = {"a": decide_a, "b": decide_b}
    trips = {"a": [], "b": []}
    last = {"a": None, "b": None}
    n = {"a": 0, "b": 0}
    while not calibration.done:
        assert len(trips["b"]) < MAX_READS, "a calibration longer than any the calibrator can make"
        for name in "ab":
            latch = calibration.latches[name]
            n[name] = n[name] + 1 if latch.code == last[name] else 0
            last[name] = latch.code
            trips[name].append(bool(decide[name](latch.code, n[name], latch.phase)))
            calibration.read(name, trips[name][-1])
    return {name: trips[name] + list(after) for name in "ab"}, calibration


def steady(trip_code):
    """A latch that trips at every decision at trip_code and below."""
    return lambda code, n, phase=None: code <= trip_code


def never(code, n, phase=None):
    return False


def step_trip(code, n, phase=None):
    """Steady decisions quiet at 14 and 15 and tripping at 11 to 13, and one trip after the step to 14."""
    return code <= 13 or (code == 14 and n == 0)


def fails_twice(code, n, phase=None):
    """Trips through four decisions at 17 but not the fifth, one trip after the step to 16, then 12 and below."""
    return code <= 12 or (code == 17 and n <= CONFIRM - 1) or (code == 16 and n == 0)


def confirm_fails_at_zero(code, n, phase=None):
    """Quiet down to code 0, where only the first decision trips."""
    return code == 0 and n == 0


def strike(trip_code, strike_code):
    """A latch that trips at trip_code and below, and through the search's first CONFIRM + 1
    decisions at strike_code, as a strike long enough to pass the confirm."""
    return lambda code, n, phase: code <= trip_code or (phase == "searching" and code == strike_code
                                                         and n <= CONFIRM)


def quiet_in(trip_code, quiet_phase, reads=None):
    """A latch that trips at trip_code and below, but not in one phase of the check (at the listed
    counts n of that phase's code, or all)."""
    return lambda code, n, phase: code <= trip_code and not (phase == quiet_phase and (reads is None or n in reads))


def trips_in(trip_code, trip_phase, reads=None):
    """A latch that trips at trip_code and below, and in one phase of the check too."""
    return lambda code, n, phase: code <= trip_code or (phase == trip_phase and (reads is None or n in reads))


def codes_from(*runs):
    """Codes in force read by read, from (code, reads) pairs."""
    return [code for code, reads in runs for _ in range(reads)]


def descent(top, bottom):
    """One read at each code from top down to bottom."""
    return list(range(top, bottom - 1, -1))


# ICARUS BENCH

@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog and shutil.which("vvp"), "iverilog and vvp must be installed"
    image = tmp_path_factory.mktemp("search") / "search_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                   check=True, capture_output=True, text=True)
    return image


def bits(trips):
    return "".join("1" if trip else "0" for trip in trips)


def run_bench(image, trips_a, trips_b):
    """The RTL's (code, trip) at each read of each latch, and its outputs at CAL_DONE and later."""
    result = subprocess.run([shutil.which("vvp"), "-n", str(image), f"+A={bits(trips_a)}", f"+B={bits(trips_b)}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    output = result.stdout
    reads = {"a": [], "b": []}
    for latch, index, code, trip in re.findall(r"^READ ([AB]) (\d+) code=(\S+) trip=(\S+)$", output, re.MULTILINE):
        listed = reads[latch.lower()]
        assert int(index) == len(listed), output
        listed.append((int(code), trip == "1"))

    def state(label):
        found = re.findall(rf"^{label} (.*)$", output, re.MULTILINE)
        assert len(found) == 1, output
        return {key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", found[0])}

    for label in ("UNSTABLE", "EARLY_CLR"):
        assert re.findall(rf"^{label} (\d+)$", output, re.MULTILINE) == ["0"], output
    return {**reads, "done": state("DONE"), "hold": state("HOLD"), "output": output}


def model_codes(trips):
    """Codes in force read by read from the model, and the Calibration, for recorded decisions of both latches."""
    calibration = Calibration()
    codes = {"a": [], "b": []}
    for k in range(len(trips["a"])):
        for name in "ab":
            codes[name].append(calibration.latches[name].code)
            calibration.read(name, trips[name][k])
    return codes, calibration


CASES = {
    # name: (latch A, latch B, (final, trip, error) of A's search, of B's, reads that stop A and B, CAL_ERR)
    "ordinary": (steady(12), steady(9), (21, 12, False), (18, 9, False), 25, 28, False),
    "step_trip_a": (step_trip, steady(10), (22, 13, False), (19, 10, False), 28, 27, False),
    "step_trip_b": (steady(10), step_trip, (19, 10, False), (22, 13, False), 27, 28, False),
    "fails_twice_a": (fails_twice, steady(15), (21, 12, False), (24, 15, False), 33, 22, False),
    "fails_twice_b": (steady(15), fails_twice, (24, 15, False), (21, 12, False), 22, 33, False),
    "first_counted_read": (steady(31), steady(12), (31, 31, True), (21, 12, False), 6, 25, True),
    "first_counted_read_b": (steady(12), steady(31), (21, 12, False), (31, 31, True), 25, 6, True),
    "bound_22_a": (steady(22), steady(12), (31, 22, False), (21, 12, False), 15, 25, False),
    "bound_22_b": (steady(12), steady(22), (21, 12, False), (31, 22, False), 25, 15, False),
    "bound_23_a": (steady(23), steady(12), (31, 23, True), (21, 12, False), 14, 25, True),
    "bound_23_b": (steady(12), steady(23), (21, 12, False), (31, 23, True), 25, 14, True),
    "bound_22_23": (steady(22), steady(23), (31, 22, False), (31, 23, True), 15, 14, True),
    "never_a": (never, steady(11), (GUARD, None, True), (20, 11, False), 33, 26, True),
    "never_b": (steady(11), never, (20, 11, False), (GUARD, None, True), 26, 33, True),
    "both_in_error": (never, steady(26), (GUARD, None, True), (31, 26, True), 33, 11, True),
    "a_before_b": (steady(20), steady(7), (29, 20, False), (16, 7, False), 17, 30, False),
    "b_before_a": (steady(7), steady(20), (16, 7, False), (29, 20, False), 30, 17, False),
    "adjacent_a_higher": (steady(14), steady(13), (23, 14, False), (22, 13, False), 23, 24, False),
    "adjacent_b_higher": (steady(13), steady(14), (22, 13, False), (23, 14, False), 24, 23, False),
    "same_code": (steady(12), steady(12), (21, 12, False), (21, 12, False), 25, 25, False),
    "code_zero": (steady(0), confirm_fails_at_zero, (GUARD, 0, False), (GUARD, None, True), 37, 37, True),
    "code_zero_both": (steady(0), steady(0), (GUARD, 0, False), (GUARD, 0, False), 37, 37, False),
    # FINAL CHECK
    # A strike that passes the confirm one code above the trip passes the check; two codes above, it fails.
    "strike_one_code_a": (strike(10, 11), steady(9), (20, 11, False), (18, 9, False), 26, 28, False),
    "strike_one_code_b": (steady(9), strike(10, 11), (18, 9, False), (20, 11, False), 28, 26, False),
    "strike_two_codes_a": (strike(10, 12), steady(9), (21, 12, False), (18, 9, False), 25, 28, True),
    "strike_two_codes_b": (steady(9), strike(10, 12), (18, 9, False), (21, 12, False), 28, 25, True),
    # Quiet at every read at c - 1, or at the last only; tripping only at the last passes.
    "no_check_trip_a": (quiet_in(12, CHECK_LOW), steady(9), (21, 12, False), (18, 9, False), 25, 28, True),
    "no_check_trip_b": (steady(9), quiet_in(12, CHECK_LOW), (18, 9, False), (21, 12, False), 28, 25, True),
    "last_check_read_quiet": (quiet_in(12, CHECK_LOW, {CHECK - 1}), steady(9), (21, 12, False), (18, 9, False),
                              25, 28, True),
    "first_check_reads_quiet": (quiet_in(12, CHECK_LOW, set(range(CHECK - 1))), steady(9), (21, 12, False),
                                (18, 9, False), 25, 28, False),
    # A trip at c + G at either quiet read fails; one while waiting for the other latch does not count.
    "quiet_read_trips_a": (trips_in(12, CHECK_QUIET, {0}), steady(9), (21, 12, False), (18, 9, False), 25, 28, True),
    "quiet_read_trips_b": (steady(9), trips_in(12, CHECK_QUIET, {QUIET - 1}), (18, 9, False), (21, 12, False),
                           28, 25, True),
    "waiting_trips": (trips_in(20, WAITING), steady(7), (29, 20, False), (16, 7, False), 17, 30, False),
    # The first quiet reads at c + G come before c - 1, so a trip there fails too.
    "high_read_trips_a": (trips_in(12, CHECK_HIGH, {0}), steady(9), (21, 12, False), (18, 9, False), 25, 28, True),
    "high_read_trips_b": (steady(9), trips_in(12, CHECK_HIGH, {QUIET - 1}), (18, 9, False), (21, 12, False),
                          28, 25, True),
}


@pytest.mark.parametrize("name", list(CASES))
def test_rtl_and_model_agree_read_by_read(bench_image, name):
    decide_a, decide_b, expect_a, expect_b, stop_a, stop_b, error = CASES[name]
    trips, closed = record(decide_a, decide_b)
    expected = {"a": (expect_a, stop_a), "b": (expect_b, stop_b)}
    rtl = run_bench(bench_image, trips["a"], trips["b"])
    codes, calibration = model_codes(trips)

    for latch in "ab":
        modelled = calibration.latches[latch]
        searched = modelled.search
        # Known answers of the search, which the benches take at the stop
        assert (searched.final_code, searched.trip_code, searched.error) == expected[latch][0], f"latch {latch}"
        assert searched.stop_read == expected[latch][1], f"latch {latch}"
        # The open-loop model repeats the closed loop that recorded the decisions
        assert modelled.finish_read == closed.latches[latch].finish_read
        # Reads, decisions and codes
        assert [trip for _, trip in rtl[latch]] == trips[latch], f"latch {latch}\n{rtl['output']}"
        assert [code for code, _ in rtl[latch]] == codes[latch], f"latch {latch}\n{rtl['output']}"
        # The code returns to the stop's code and holds after the check
        assert codes[latch][modelled.finish_read + 1:] == [searched.final_code] * (len(codes[latch]) - modelled.finish_read - 1)

    assert calibration.error == error
    final = {"CAL_DONE": 1, "CAL_ERR": int(error), "TRIMA": expect_a[0], "TRIMB": expect_b[0], "CLR": 0}
    assert {key: rtl["done"][key] for key in final} == final, rtl["output"]
    assert {key: rtl["hold"][key] for key in final} == final, rtl["output"]
    assert rtl["done"]["cycle"] == SYNC + SETTLE + calibration.done_cycle(), rtl["output"]


def test_check_codes_read_by_read():
    # Latch A stops first and waits at its trip code 12 until B stops at its read 28; each then reads QUIET
    # decisions at c + G, CHECK at c - 1 and QUIET at c + G again.
    trips, calibration = record(steady(12), steady(9), after=())
    codes, _ = model_codes(trips)
    stop_a, stop_b = 25, 28
    assert codes["a"][stop_a + 1:] == codes_from((12, stop_b - stop_a + 1), (21, QUIET), (11, CHECK), (21, QUIET))
    assert codes["b"][stop_b + 1:] == codes_from((9, 1), (18, QUIET), (8, CHECK), (18, QUIET))
    # A sees B's stop at its next read, B at its own next read, so both finish at the same read.
    assert calibration.latches["a"].finish_read == stop_b + 1 + QUIET + CHECK + QUIET
    assert calibration.latches["b"].finish_read == stop_b + 1 + QUIET + CHECK + QUIET
    assert calibration.done_cycle() == stop_b + 3 + QUIET + CHECK + QUIET


def test_a_latch_in_error_keeps_its_code_through_the_check():
    trips, calibration = record(never, steady(11), after=())
    codes, _ = model_codes(trips)
    assert set(codes["a"][34:]) == {GUARD}
    assert calibration.latches["a"].finish_read == 34
    assert 10 in codes["b"] and calibration.error


def test_longest_calibration_fits_64_cycles():
    # Both latches trip only at code 0, the longest search; the channel bench counts from the release.
    trips, calibration = record(steady(0), steady(0))
    assert not calibration.error
    assert SYNC + SETTLE + calibration.done_cycle() <= 64


def record_search(decide):
    """One latch's decisions read by read under the search's codes, up to its stop."""
    latch = LatchSearch()
    trips, last, n = [], None, 0
    while not latch.stopped:
        assert len(trips) < MAX_READS, "a search longer than any the calibrator can make"
        n = n + 1 if latch.code == last else 0
        last = latch.code
        trips.append(bool(decide(latch.code, n)))
        latch.read(trips[-1])
    return trips


def test_one_trip_after_a_step_codes_read_by_read():
    result, codes = search(record_search(step_trip))
    assert result == (22, 13, False)
    assert codes == codes_from((31, DISCARD + 1)) + descent(30, 15) + codes_from((14, CONFIRM + 1), (13, CONFIRM + 1))


def test_confirm_failing_twice_codes_read_by_read():
    result, codes = search(record_search(fails_twice))
    assert result == (21, 12, False)
    assert codes == (codes_from((31, DISCARD + 1)) + descent(30, 18) + codes_from((17, CONFIRM + 1), (16, CONFIRM + 1))
                     + descent(15, 13) + codes_from((12, CONFIRM + 1)))


# THE MODEL ALONE

def test_constants_are_the_rtl_parameters():
    text = (ROOT / "rtl" / "calibrator.sv").read_text()
    for name, value in {"GUARD": GUARD, "CONFIRM": CONFIRM, "DISCARD": DISCARD, "SETTLE": SETTLE,
                        "CHECK": CHECK}.items():
        assert re.search(rf"parameter int {name}\s*=\s*{value}\b", text), name
    assert re.search(rf"TOP_CODE\s*=\s*5'd{TOP_CODE}\b", text)
    assert re.search(rf"localparam int QUIET\s*=\s*{QUIET}\b", text)
    assert re.search(r"logic \[1:0\] reset_sync, run_sync;", text) and SYNC == 2
    assert (GUARD, CONFIRM, DISCARD, CHECK, QUIET, TOP_CODE) == (9, 4, 2, 3, 2, 31)


def test_known_answer_catches_off_by_one_in_discards_and_confirm():
    # Both discarded reads trip, the counted reads are quiet from 31 to 12, and at 11 a trip is
    # followed by three quiet reads and a trip at the confirming read.
    trips = [True, True] + [False] * 20 + [True, False, False, False, True]
    result, codes = search(trips)
    assert result == (20, 11, False)
    assert codes == [31, 31, 31] + descent(30, 12) + [11] * 5
    # Sequence ending before the confirming read
    with pytest.raises(IncompleteSearch):
        search(trips[:-1])
    # Trip held for four decisions but quiet at the confirming read
    result, codes = search([False, False] + [False] * 20 + [True, True, True, True, False] + [True] * 5)
    assert result == (19, 10, False)
    assert codes == [31, 31, 31] + descent(30, 12) + [11] * 5 + [10] * 5


def test_first_counted_read_and_discards():
    # Trip at the first counted read
    assert search([False, False, True, False, False, False, True])[0] == (31, 31, True)
    # The second read's trip is discarded, and the third read's trip fails at the seventh read, so
    # the search confirms at 30, which is above the bound too.
    assert search([False, True, True, True, True, True, False, True, True, True, True, True])[0] == (31, 30, True)


def test_start_below_the_top():
    result, codes = search([False, False] + [code <= 13 for code in descent(20, 13)] + [True] * 4, start=20)
    assert result == (22, 13, False)
    assert codes == [20, 20] + descent(20, 13) + [13] * 4
    assert search([True] * 7, start=22)[0] == (31, 22, False)
    assert search([True] * 7, start=23)[0] == (31, 23, True)
    assert search([False] * 3, start=0) == ((GUARD, None, True), [0, 0, 0])
    assert search([True] * 7, start=0)[0] == (GUARD, 0, False)
    assert search([True] * 7, start=5, guard=11)[0] == (16, 5, False)


def test_latch_state_before_and_after_the_stop():
    latch = LatchSearch()
    assert (latch.code, latch.stopped, latch.error, latch.trip_code, latch.final_code) == (31, False, False, None, None)
    for trip in [False, False, False, True, True, True, True]:
        latch.read(trip)
    assert (latch.code, latch.stopped, latch.final_code, latch.trip_code) == (30, False, None, None)
    latch.read(np.bool_(True))
    assert (latch.code, latch.stopped, latch.error, latch.trip_code, latch.final_code) == (31, True, True, 30, 31)
    for trip in [False, True, False, False]:
        latch.read(trip)
        assert latch.code == 31 and latch.final_code == 31 and latch.error
    assert latch.reads == 12 and latch.stop_read == 7


def test_never_tripping_ends_at_the_guard():
    result, codes = search([False] * (DISCARD + 32))
    assert result == (GUARD, None, True)
    assert codes == [31] * (DISCARD + 1) + descent(30, 0)
    with pytest.raises(IncompleteSearch):
        search([False] * (DISCARD + 31))


@pytest.mark.parametrize("trips", [[], [False], [False, False], [False] * 10, [False, False, True, True, True, True]])
def test_a_sequence_that_ends_before_the_stop_raises(trips):
    with pytest.raises(IncompleteSearch):
        search(trips)


@pytest.mark.parametrize("bad", [1, 0, None, "1", 1.0, np.int64(1)])
def test_a_decision_that_is_not_a_boolean_raises(bad):
    with pytest.raises(SearchError):
        search([False, False, bad] + [True] * 4)
    with pytest.raises(SearchError):
        LatchSearch().read(bad)


@pytest.mark.parametrize("start", [-1, 32, 31.0, True, "31", None])
def test_a_start_out_of_range_raises(start):
    with pytest.raises(SearchError):
        search([True] * 7, start=start)
    with pytest.raises(SearchError):
        LatchSearch(start=start)


@pytest.mark.parametrize("parameters", [{"guard": 32}, {"guard": 0}, {"guard": -1}, {"confirm": 0}, {"confirm": 16},
                                        {"discard": 16}, {"discard": -1}])
def test_parameters_out_of_the_rtl_ranges_raise(parameters):
    with pytest.raises(SearchError):
        LatchSearch(**parameters)
    with pytest.raises(SearchError):
        Calibration(**parameters)


@pytest.mark.parametrize("check", [0, 8, 1.0, True])
def test_a_check_count_out_of_range_raises(check):
    with pytest.raises(SearchError):
        Calibration(check=check)


def test_the_check_starts_only_after_the_stop_and_reads_alternate():
    with pytest.raises(SearchError):
        FinalCheck(LatchSearch())
    calibration = Calibration()
    with pytest.raises(SearchError):
        calibration.read("b", False)
    calibration.read("a", False)
    with pytest.raises(SearchError):
        calibration.read("a", False)


def test_check_alone_known_answers():
    stopped = LatchSearch(start=12)
    for trip in [False, False, True, True, True, True, True]:
        stopped.read(trip)
    assert (stopped.final_code, stopped.trip_code, stopped.error) == (21, 12, False)
    check = FinalCheck(stopped)
    # Waits at its trip code while the other latch searches
    assert stopped.code == 12 and check.code == 12
    assert [check.read(True, False) for _ in range(3)] == [12, 12, 12] and check.phase == WAITING
    # c + G for QUIET reads once the other latch has stopped, then c - 1 for CHECK reads; only the last counts
    assert check.read(False, True) == 21 and check.phase == CHECK_HIGH
    assert [check.read(False, True) for _ in range(QUIET)] == [21] * (QUIET - 1) + [11]
    assert check.phase == CHECK_LOW
    assert [check.read(trip, True) for trip in [False] * (CHECK - 1) + [True]] == [11] * (CHECK - 1) + [21]
    assert check.phase == CHECK_QUIET and not check.error
    assert [check.read(False, True) for _ in range(QUIET)] == [21] * QUIET
    assert check.finished and not check.error and check.reads == 3 + 1 + QUIET + CHECK + QUIET
    # A finished check ignores its decisions
    assert check.read(True, True) == 21 and not check.error


def test_rtl_rejects_parameters_out_of_range(tmp_path):
    for override in ["GUARD=0", "GUARD=32", "CONFIRM=0", "CONFIRM=16", "DISCARD=16", "SETTLE=256", "CHECK=0", "CHECK=8"]:
        image = tmp_path / "bad.vvp"
        compiled = subprocess.run([shutil.which("iverilog"), "-g2012", "-s", "calibrator", f"-Pcalibrator.{override}",
                                   "-o", str(image), str(ROOT / "rtl" / "calibrator.sv")], capture_output=True, text=True)
        if compiled.returncode == 0:
            # Icarus 12 skips elaboration tasks, so the RTL's $fatal stops the run at time 0
            ran = subprocess.run([shutil.which("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60)
            assert ran.returncode != 0 and "FATAL" in ran.stdout + ran.stderr, override
        else:
            assert "outside its range" in compiled.stdout + compiled.stderr, override


def test_rtl_and_model_agree_with_other_parameters(tmp_path):
    # Wider counters than the defaults: a confirm of 8 reads, a settle of 16 cycles, 3 discards, a guard
    # of 11 and a one-read check, with a confirm that fails once and a strike two codes above the trip.
    parameters = {"guard": 11, "confirm": 8, "discard": 3, "check": 1}
    image = tmp_path / "search_tb.vvp"
    subprocess.run([shutil.which("iverilog"), "-g2012", "-o", str(image),
                    "-DCAL_PARAMETERS=.GUARD(11),.CONFIRM(8),.DISCARD(3),.SETTLE(16),.CHECK(1)", "-DCAL_SETTLE=16"]
                   + [str(source) for source in SOURCES], check=True, capture_output=True, text=True)
    decide_a = lambda code, n, phase: code <= 10 or (code == 15 and n <= 3)
    decide_b = lambda code, n, phase: code <= 7 or (phase == "searching" and code == 9 and n <= 8)
    calibration = Calibration(**parameters)
    trips, last, n = {"a": [], "b": []}, {}, {"a": 0, "b": 0}
    while not calibration.done:
        assert len(trips["b"]) < 120
        for name, decide in (("a", decide_a), ("b", decide_b)):
            latch = calibration.latches[name]
            n[name] = n[name] + 1 if latch.code == last.get(name) else 0
            last[name] = latch.code
            trips[name].append(decide(latch.code, n[name], latch.phase))
            calibration.read(name, trips[name][-1])
    a, b = calibration.latches["a"], calibration.latches["b"]
    assert (a.search.final_code, a.search.trip_code, a.error) == (21, 10, False)
    assert (b.search.final_code, b.search.trip_code, b.error) == (20, 9, True)
    rtl = run_bench(image, trips["a"], trips["b"])
    codes = {"a": [], "b": []}
    replay = Calibration(**parameters)
    for k in range(len(trips["a"])):
        for name in "ab":
            codes[name].append(replay.latches[name].code)
            replay.read(name, trips[name][k])
    for name in "ab":
        assert [code for code, _ in rtl[name]] == codes[name], rtl["output"]
    assert rtl["done"]["CAL_ERR"] == 1 and rtl["done"]["TRIMA"] == 21 and rtl["done"]["TRIMB"] == 20
    assert rtl["done"]["cycle"] == SYNC + 16 + calibration.done_cycle(), rtl["output"]


def test_errors_are_value_errors():
    assert issubclass(IncompleteSearch, SearchError) and issubclass(SearchError, ValueError)
