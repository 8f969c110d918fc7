import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from doowell.calibrator import (CONFIRM, DISCARD, FINAL_READS, GUARD, SETTLE, TOP_CODE, IncompleteSearch,
                                LatchSearch, SearchError, search)

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "search_tb.sv"
SOURCES = [BENCH, ROOT / "rtl" / "calibrator.sv"]
AFTER_STOP = (True, False, True, True)  # decisions after a latch stops, which must not move its code
MAX_READS = 80


# RECORDED SEQUENCES

def record(decide, start=TOP_CODE, after=AFTER_STOP):
    """A latch's decisions read by read under the search's codes, then a few after it stops.

    decide(code, n) gives the decision at a code, where n counts the decisions already made at that
    code (0 for the first decision after a step).
    """
    latch = LatchSearch(start)
    trips, last, n = [], None, 0
    while not latch.stopped:
        assert len(trips) < MAX_READS, "a search longer than any the calibrator can make"
        n = n + 1 if latch.code == last else 0
        last = latch.code
        trips.append(bool(decide(latch.code, n)))
        latch.read(trips[-1])
    return trips + list(after)


def steady(trip_code):
    """A latch that trips at every decision at trip_code and below."""
    return lambda code, n: code <= trip_code


def never(code, n):
    return False


def step_trip(code, n):
    """Steady decisions quiet at 14 and 15 and tripping at 11 to 13, and one trip after the step to 14."""
    return code <= 13 or (code == 14 and n == 0)


def fails_twice(code, n):
    """Trips through four decisions at 17 but not the fifth, one trip after the step to 16, then 12 and below."""
    return code <= 12 or (code == 17 and n <= CONFIRM - 1) or (code == 16 and n == 0)


def confirm_fails_at_zero(code, n):
    """Quiet down to code 0, where only the first decision trips."""
    return code == 0 and n == 0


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

    unstable = re.findall(r"^UNSTABLE (\d+)$", output, re.MULTILINE)
    assert unstable == ["0"], output
    return {**reads, "done": state("DONE"), "hold": state("HOLD"), "output": output}


def done_cycle(stop_a, stop_b):
    """Posedge after EN rises at which CAL_DONE rises, FINAL_READS reads after the later stop.

    Latch A's read k is the falling edge after posedge SETTLE + k, and latch B's read k is posedge
    SETTLE + 1 + k, which CAL_DONE's flop sees only at the next posedge.
    """
    return max(SETTLE + 1 + stop_a + FINAL_READS, SETTLE + 2 + stop_b + FINAL_READS)


def model(trips):
    latch = LatchSearch()
    codes = []
    for trip in trips:
        codes.append(latch.code)
        latch.read(trip)
    assert latch.stopped
    return latch, codes


CASES = {
    # name: (latch A, latch B, (final, trip, error) of A, of B, read that stops A, B)
    "ordinary": (steady(12), steady(9), (21, 12, False), (18, 9, False), 25, 28),
    "step_trip_a": (step_trip, steady(10), (22, 13, False), (19, 10, False), 28, 27),
    "step_trip_b": (steady(10), step_trip, (19, 10, False), (22, 13, False), 27, 28),
    "fails_twice_a": (fails_twice, steady(15), (21, 12, False), (24, 15, False), 33, 22),
    "fails_twice_b": (steady(15), fails_twice, (24, 15, False), (21, 12, False), 22, 33),
    "first_counted_read": (steady(31), steady(12), (31, 31, True), (21, 12, False), 6, 25),
    "first_counted_read_b": (steady(12), steady(31), (21, 12, False), (31, 31, True), 25, 6),
    "bound_22_a": (steady(22), steady(12), (31, 22, False), (21, 12, False), 15, 25),
    "bound_22_b": (steady(12), steady(22), (21, 12, False), (31, 22, False), 25, 15),
    "bound_23_a": (steady(23), steady(12), (31, 23, True), (21, 12, False), 14, 25),
    "bound_23_b": (steady(12), steady(23), (21, 12, False), (31, 23, True), 25, 14),
    "bound_22_23": (steady(22), steady(23), (31, 22, False), (31, 23, True), 15, 14),
    "never_a": (never, steady(11), (GUARD, None, True), (20, 11, False), 33, 26),
    "never_b": (steady(11), never, (20, 11, False), (GUARD, None, True), 26, 33),
    "a_before_b": (steady(20), steady(7), (29, 20, False), (16, 7, False), 17, 30),
    "b_before_a": (steady(7), steady(20), (16, 7, False), (29, 20, False), 30, 17),
    "adjacent_a_higher": (steady(14), steady(13), (23, 14, False), (22, 13, False), 23, 24),
    "adjacent_b_higher": (steady(13), steady(14), (22, 13, False), (23, 14, False), 24, 23),
    "same_code": (steady(12), steady(12), (21, 12, False), (21, 12, False), 25, 25),
    "code_zero": (steady(0), confirm_fails_at_zero, (GUARD, 0, False), (GUARD, None, True), 37, 37),
}


@pytest.mark.parametrize("name", list(CASES))
def test_rtl_and_model_agree_read_by_read(bench_image, name):
    decide_a, decide_b, expect_a, expect_b, stop_a, stop_b = CASES[name]
    trips = {"a": record(decide_a), "b": record(decide_b)}
    expected = {"a": (expect_a, stop_a), "b": (expect_b, stop_b)}
    rtl = run_bench(bench_image, trips["a"], trips["b"])

    latches = {}
    for latch in "ab":
        searched, codes = search(trips[latch])
        modelled, _ = model(trips[latch])
        latches[latch] = modelled
        # Known answers
        assert searched == expected[latch][0], f"latch {latch}"
        assert modelled.stop_read == expected[latch][1], f"latch {latch}"
        # Reads, decisions and codes
        assert [trip for _, trip in rtl[latch]] == trips[latch], f"latch {latch}\n{rtl['output']}"
        assert [code for code, _ in rtl[latch]] == codes, f"latch {latch}\n{rtl['output']}"
        # Code held after the stop
        assert codes[modelled.stop_read + 1:] == [searched[0]] * len(AFTER_STOP)

    error = expect_a[2] or expect_b[2]
    final = {"CAL_DONE": 1, "CAL_ERR": int(error), "TRIMA": expect_a[0], "TRIMB": expect_b[0], "CLR": 0}
    assert {key: rtl["done"][key] for key in final} == final, rtl["output"]
    assert {key: rtl["hold"][key] for key in final} == final, rtl["output"]
    assert rtl["done"]["cycle"] == done_cycle(latches["a"].stop_read, latches["b"].stop_read), rtl["output"]


def test_one_trip_after_a_step_codes_read_by_read():
    result, codes = search(record(step_trip, after=()))
    assert result == (22, 13, False)
    assert codes == codes_from((31, DISCARD + 1)) + descent(30, 15) + codes_from((14, CONFIRM + 1), (13, CONFIRM + 1))


def test_confirm_failing_twice_codes_read_by_read():
    result, codes = search(record(fails_twice, after=()))
    assert result == (21, 12, False)
    assert codes == (codes_from((31, DISCARD + 1)) + descent(30, 18) + codes_from((17, CONFIRM + 1), (16, CONFIRM + 1))
                     + descent(15, 13) + codes_from((12, CONFIRM + 1)))


# THE MODEL ALONE

def test_constants_are_the_rtl_parameters():
    text = (ROOT / "rtl" / "calibrator.sv").read_text()
    for name, value in {"GUARD": GUARD, "CONFIRM": CONFIRM, "DISCARD": DISCARD, "SETTLE": SETTLE}.items():
        assert re.search(rf"parameter int {name}\s*=\s*{value}\b", text), name
    assert re.search(rf"TOP_CODE\s*=\s*5'd{TOP_CODE}\b", text)
    assert (GUARD, CONFIRM, DISCARD, TOP_CODE) == (9, 4, 2, 31)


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
    assert latch.final and latch.final_reads == FINAL_READS and latch.reads == 12 and latch.stop_read == 7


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


@pytest.mark.parametrize("parameters", [{"guard": 32}, {"guard": -1}, {"confirm": 0}, {"confirm": 8}, {"discard": 4}])
def test_parameters_out_of_the_rtl_widths_raise(parameters):
    with pytest.raises(SearchError):
        LatchSearch(**parameters)


def test_errors_are_value_errors():
    assert issubclass(IncompleteSearch, SearchError) and issubclass(SearchError, ValueError)
