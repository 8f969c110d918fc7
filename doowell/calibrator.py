import numbers

import numpy as np

TOP_CODE = 31  # code in force from reset
GUARD = 9  # codes added to a confirmed trip
CONFIRM = 4  # reads between a trip and its confirming read
DISCARD = 2  # reads dropped after the settle count
SETTLE = 8  # cycles after the synchronised release before the first read, outside this model
SYNC = 2  # cycles of the synchroniser on the release of RST_N and EN, outside this model
CHECK = 3  # reads at c - 1 in the final check, the last of which must trip
QUIET = 2  # reads at c + G after the check's trip, each of which must be quiet

# PARAMETER RANGES
# The RTL's elaboration check allows these ranges, and sizes its counters from the parameters.
_GUARD_RANGE = range(1, TOP_CODE + 1)
_CONFIRM_RANGE = range(1, 16)
_DISCARD_RANGE = range(0, 16)
_CHECK_RANGE = range(1, 8)


class SearchError(ValueError):
    """A garbled search: a parameter out of range or a decision that is not a boolean."""


class IncompleteSearch(SearchError):
    """A recorded sequence of decisions that ends before the latch's search stops."""


def _integer(name, value, allowed):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SearchError(f"{name} must be an integer, not {value!r}")
    if int(value) not in allowed:
        raise SearchError(f"{name} must be within {allowed.start} to {allowed.stop - 1}, not {value!r}")
    return int(value)


def _decision(trip):
    # A comparison of sampled voltages gives numpy's bool, which is not a subclass of bool.
    if isinstance(trip, (bool, np.bool_)):
        return bool(trip)
    raise SearchError(f"a decision must be a boolean, not {trip!r}")


class LatchSearch:
    """The trim search of one latch from its first discarded read on, up to its stop, as the RTL's
    SEARCHING phase.

    A bench reads code before each decision and passes the decision to read(). The RTL always starts
    at TOP_CODE, and start lets a bench begin lower. A confirmed trip holds its code c, and
    final_code (c + guard, or the bounding code of an error) is where the final check (FinalCheck)
    leaves the latch.
    """

    def __init__(self, start=TOP_CODE, guard=GUARD, confirm=CONFIRM, discard=DISCARD):
        self.start = _integer("start", start, range(0, TOP_CODE + 1))
        self.guard = _integer("guard", guard, _GUARD_RANGE)
        self.confirm = _integer("confirm", confirm, _CONFIRM_RANGE)
        self.discard = _integer("discard", discard, _DISCARD_RANGE)
        self._code = self.start
        self._discarded = 0
        self._held = 0  # reads since an unconfirmed trip, 0 while stepping
        self._stopped = False
        self._error = False
        self._trip_code = None
        self._final_code = None
        self.reads = 0  # reads taken so far, discarded ones included
        self.stop_read = None  # index of the read that stopped the search

    @property
    def code(self):
        """The code in force at the next read."""
        return self._code

    @property
    def stopped(self):
        return self._stopped

    @property
    def error(self):
        return self._error

    @property
    def trip_code(self):
        """The code of the confirmed trip, or None (no confirmed trip yet, or none down to code 0)."""
        return self._trip_code

    @property
    def final_code(self):
        """The code that calibration ends at once the search has stopped, else None.

        A latch with a confirmed trip holds its trip code until the other latch stops too.
        """
        return self._final_code

    def _step_down(self):
        self._held = 0
        if self._code == 0:
            self._code = self.guard
            self._final_code = self.guard
            self._error = True
            self._stopped = True
        else:
            self._code -= 1

    def _confirm(self):
        self._held = 0
        self._stopped = True
        self._trip_code = self._code
        if self._code > TOP_CODE - self.guard:
            self._code = TOP_CODE
            self._final_code = TOP_CODE
            self._error = True
        else:
            self._final_code = self._code + self.guard

    def read(self, trip):
        """Take one read's decision, made at the code in force, and return the code for the next read."""
        trip = _decision(trip)
        if self._stopped:
            pass
        elif self._discarded != self.discard:
            self._discarded += 1
        elif self._held == 0:
            if trip:
                self._held = 1
            else:
                self._step_down()
        elif self._held != self.confirm:
            self._held += 1
        elif trip:
            self._confirm()
        else:
            self._step_down()
        if self._stopped and self.stop_read is None:
            self.stop_read = self.reads
        self.reads += 1
        return self._code

    def __repr__(self):
        return (f"LatchSearch(code={self._code}, reads={self.reads}, held={self._held}, "
                f"stopped={self._stopped}, error={self._error}, trip_code={self._trip_code})")


def search(trips, start=TOP_CODE, guard=GUARD, *, confirm=CONFIRM, discard=DISCARD):
    """((final code, trip code or None, error), codes in force read by read) from recorded decisions.

    The decisions are one boolean a read from the first discarded read on. Decisions after the stop
    leave the code as it is. A sequence that ends before the stop raises IncompleteSearch.
    """
    latch = LatchSearch(start, guard, confirm, discard)
    codes = []
    for trip in trips:
        codes.append(latch.code)
        latch.read(trip)
    if not latch.stopped:
        raise IncompleteSearch(f"{len(codes)} reads end before the search stops, at code {latch.code}")
    return (latch.final_code, latch.trip_code, latch.error), codes


# FINAL CHECK
WAITING = "waiting"
CHECK_HIGH = "check_high"
CHECK_LOW = "check_low"
CHECK_QUIET = "check_quiet"
FINISHED = "finished"


class FinalCheck:
    """The final check of one latch after its search has stopped, as the RTL's phases after SEARCHING.

    The latch holds its trip code (or its bounding code) until both latches have stopped. A latch in
    error (no trip down to code 0, or a trip above TOP_CODE - guard) then finishes at its bounding
    code. Any other latch goes to c + guard for QUIET reads, then to c - 1, one code below its
    confirmed trip code c (code 0 for a trip at 0), for `check` reads, the last of which must trip,
    and back to c + guard for QUIET reads. Every read at c + guard must be quiet. A failure sets
    error. The code once finished is the search's final code.
    """

    def __init__(self, search, check=CHECK):
        if not search.stopped:
            raise SearchError("the final check starts once the search has stopped")
        self.check = _integer("check", check, _CHECK_RANGE)
        self.final_code = search.final_code
        self.trip_code = search.trip_code
        self._code = search.code
        self._error = search.error
        self._phase = WAITING
        self._count = 0
        self.reads = 0

    @property
    def code(self):
        """The code in force at the next read."""
        return self._code

    @property
    def error(self):
        return self._error

    @property
    def phase(self):
        return self._phase

    @property
    def finished(self):
        return self._phase == FINISHED

    def read(self, trip, other_stopped):
        """Take one read's decision; other_stopped says that the other latch's search has stopped."""
        trip = _decision(trip)
        if self._phase == WAITING:
            if other_stopped:
                self._count = 0
                if self._error:
                    self._phase = FINISHED
                else:
                    self._code = self.final_code
                    self._phase = CHECK_HIGH
        elif self._phase == CHECK_HIGH:
            self._error = self._error or trip
            if self._count != QUIET - 1:
                self._count += 1
            else:
                self._code = max(self.trip_code - 1, 0)
                self._count = 0
                self._phase = CHECK_LOW
        elif self._phase == CHECK_LOW:
            if self._count != self.check - 1:
                self._count += 1
            else:
                self._error = self._error or not trip
                self._code = self.final_code
                self._count = 0
                self._phase = CHECK_QUIET
        elif self._phase == CHECK_QUIET:
            self._error = self._error or trip
            if self._count != QUIET - 1:
                self._count += 1
            else:
                self._phase = FINISHED
        self.reads += 1
        return self._code

    def __repr__(self):
        return f"FinalCheck(code={self._code}, phase={self._phase}, count={self._count}, error={self._error})"


class Latch:
    """One latch of the calibrator read by read from its first discarded read: its search, then its check."""

    def __init__(self, guard=GUARD, confirm=CONFIRM, discard=DISCARD, check=CHECK):
        self.search = LatchSearch(TOP_CODE, guard, confirm, discard)
        self.check = _integer("check", check, _CHECK_RANGE)
        self.final_check = None
        self.reads = 0
        self.finish_read = None  # index of the read that finished the check

    @property
    def code(self):
        return self.search.code if self.final_check is None else self.final_check.code

    @property
    def stopped(self):
        return self.search.stopped

    @property
    def phase(self):
        return "searching" if self.final_check is None else self.final_check.phase

    @property
    def error(self):
        return self.search.error if self.final_check is None else self.final_check.error

    @property
    def finished(self):
        return self.final_check is not None and self.final_check.finished

    def read(self, trip, other_stopped):
        if self.final_check is None:
            self.search.read(trip)
            if self.search.stopped:
                self.final_check = FinalCheck(self.search, self.check)
        else:
            self.final_check.read(trip, other_stopped)
        if self.finished and self.finish_read is None:
            self.finish_read = self.reads
        self.reads += 1
        return self.code


class Calibration:
    """Both latches in the calibrator's order of reads: latch A's read k at the falling edge, then
    latch B's read k at the next rising edge. CAL_DONE rises at the rising edge after both finish.
    """

    def __init__(self, **parameters):
        self.latches = {"a": Latch(**parameters), "b": Latch(**parameters)}

    def read(self, latch, trip):
        a, b = self.latches["a"], self.latches["b"]
        expected = "a" if a.reads == b.reads else "b"
        if latch != expected:
            raise SearchError(f"latch {expected} reads next, not latch {latch}")
        other = b if latch == "a" else a
        return self.latches[latch].read(trip, other.stopped)

    @property
    def done(self):
        return all(latch.finished for latch in self.latches.values())

    @property
    def error(self):
        return any(latch.error for latch in self.latches.values())

    def done_cycle(self):
        """Rising edges after the first read's settle count at which CAL_DONE rises: latch A's read k
        falls after rising edge k and latch B's read k is rising edge k + 1, which CAL_DONE's flop sees
        at the next rising edge."""
        a, b = self.latches["a"].finish_read, self.latches["b"].finish_read
        if a is None or b is None:
            return None
        return max(a + 1, b + 2)
