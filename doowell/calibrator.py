import numbers

import numpy as np

TOP_CODE = 31  # code in force from reset
GUARD = 9  # codes added to a confirmed trip
CONFIRM = 4  # reads between a trip and its confirming read
DISCARD = 2  # reads dropped after the settle count
SETTLE = 8  # cycles after EN rises before the first read, outside this model
FINAL_READS = 2  # reads after the stop before CAL_DONE may rise

# PARAMETER RANGES
# The RTL holds GUARD in 5 bits, the held count in 3 and the discard count in 2, and a held count of 0
# means stepping, so parameters outside these ranges would not mean what they say there.
_GUARD_RANGE = range(0, TOP_CODE + 1)
_CONFIRM_RANGE = range(1, 8)
_DISCARD_RANGE = range(0, 4)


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
    """The trim search of one latch from its first discarded read on, as next_search() in the RTL.

    A bench reads code before each decision and passes the decision to read(). The RTL always starts
    at TOP_CODE, and start lets a bench begin lower.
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
        self._final_reads = 0
        self._error = False
        self._trip_code = None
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
        """The code once the search has stopped, else None."""
        return self._code if self._stopped else None

    @property
    def final_reads(self):
        """Reads taken after the search stopped, counted up to FINAL_READS as the RTL counts them."""
        return self._final_reads

    @property
    def final(self):
        """True once the latch's part of the calibrator's both_final holds."""
        return self._stopped and self._final_reads == FINAL_READS

    def _step_down(self):
        self._held = 0
        if self._code == 0:
            self._code = self.guard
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
            self._error = True
        else:
            self._code += self.guard

    def read(self, trip):
        """Take one read's decision, made at the code in force, and return the code for the next read."""
        trip = _decision(trip)
        if self._stopped:
            if self._final_reads != FINAL_READS:
                self._final_reads += 1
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
