"""The channel on a bench of its own, driven code by code from Python in one ngspice session."""
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import signals
from .calibrator import LatchSearch
from .ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 25e-9
FIRST_EDGE = 2e-9  # first rising clock edge
CLEAR_TIME = FIRST_EDGE + 1.5 * PERIOD + 3.5e-9  # CLR falls after both latches have decided twice
GUARD = 9
DISCARDS = 2  # reads after the operating point that the search ignores
STEADY = 3  # index of the fourth decision, the first that is read as steady operation
SEARCH_START = 14  # the fewest reads a sample over the trip codes of 90 samples; a trip at once restarts higher
RESTART_CODES = 8
SEARCH_READS_MAX = 48
READ_DELAY = 0.24 * PERIOD  # TRIP is read this long after its latch's edge
EDGE = 50e-12
CODE_DELAY = 0.3e-9  # code changes this long after the clock edge, as from the calibrator's flops
MAX_STEP = 0.25e-9  # longer steps let a decided latch flip to its other state between events
LONGEST = 400 * PERIOD  # a read-by-read transient stops at its reads, well before this
SETTLE_DECISIONS = 3  # a code step moves the next decision by up to 6 mV and the one after by up to 0.75 mV
CONFIRMS = 1  # decisions that must repeat a change on a ramp
RAMP_CYCLES = 64
MAX_BAND_MV = 1.0  # widest band of mixed decisions on a ramp before the reading fails
PWL_POINTS = 12  # pairs in every source that a read-by-read transient changes
WELL_LEAD = 0.1e-9  # the well is read this long before a latch's edge, ahead of its kick
SEGMENT_LEAD = 0.5e-9  # a change of the well current starts this long after the time reached
FORCE_LEAD = 14e-9  # a forcing pulse starts this long before latch A's edge, in its reset phase
FORCE_WIDTH = 1e-9
FORCE_CURRENT = 100e-6


def environment():
    """The corner that signoff asks for; a missing variable fails."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("not run by signoff: " + " ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def rising_edge(n):
    return FIRST_EDGE + n * PERIOD


def falling_edge(n):
    return rising_edge(n) + PERIOD / 2


def decision_edge(latch, n):
    """Clock edge of a latch's decision n after the operating point; A decides on rising edges."""
    return {"a": rising_edge, "b": falling_edge}[latch](n)


def decision_after(latch, time):
    """Index of a latch's first decision whose edge comes after a time."""
    n = 0
    while decision_edge(latch, n) <= time:
        n += 1
    return n


def code_time(latch, decision):
    """When a latch's code changes after a read, as from the calibrator's flops.

    Latch A is read at the falling edge after its decision and latch B at the next rising edge.
    """
    return {"a": falling_edge, "b": lambda n: rising_edge(n + 1)}[latch](decision) + CODE_DELAY


def held_points(value):
    """Points past any run that pad a PWL source to its fixed length, holding a value."""
    return [(1.0 + 1e-3 * index, value) for index in range(PWL_POINTS)]


def pwl_values(points, reached):
    """A PWL source's values from its points, without those wholly behind the time reached.

    Every alter writes the same number of values, the length that the deck declares.
    """
    kept = [point for point in points if point[0] > reached]
    behind = [point for point in points if point[0] <= reached]
    kept = behind[-1:] + kept
    if len(kept) > PWL_POINTS:
        raise SimulationError(f"{len(kept)} PWL points ahead, more than {PWL_POINTS}")
    padded = kept + held_points(kept[-1][1])[:PWL_POINTS - len(kept)]
    return [float(value) for point in padded for value in point]


def held_source(name, nodes, value):
    """A PWL source line of the fixed length that read-by-read transients alter."""
    return f"{name} {nodes} PWL(" + " ".join(f"{time:g} {value}" for time, _ in held_points(0.0)) + ")"


def code_levels(code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(5)]


def deck_text(env, title, saves, solver="klu"):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT}/build/lib/kitcells.spice", f".include {ROOT}/benches/lib/fixtures.spice",
             f".include {ROOT}/spice/channel.spice", ""]
    lines += [
        "Vdd VDD 0 {vdd}",
        "Vddf VDDF 0 DC {vdd} AC 1",
        f"Vclk CLKS 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "Xclk CLKS CLK VDDF 0 driver",
        "Ven ENS 0 {vdd}",
        "Xen ENS EN VDDF 0 driver",
        f"Vclr CLRS 0 PWL(0 {{vdd}} {CLEAR_TIME:.6g} {{vdd}} {CLEAR_TIME + EDGE:.6g} 0)",
        "Xclr CLRS CLR VDDF 0 driver",
        "Xwell WELL VDDF 0 wellmodel",
        "* A source on no circuit node marks the strike's edges, so that a short strike is never stepped over.",
        "Vmark MARK 0 PULSE(0 1 1u 1n 1n 10n 1)",
        "Xsink IBIAS VDDF 0 biassink",
        "* The well current of read-by-read transients, beside the well model's own sources.",
        held_source("Iadapt", "VDDF xwell.pw", 0),
        "* Current pulses into latch A's output latch force its previous decision (hysteresis reads).",
        held_source("Iforcetrip", "xch.xsa.xlogic.tripb 0", 0),
        held_source("Iforcequiet", "xch.xsa.xlogic.tripq 0", 0),
    ]
    for latch in "ab":
        for bit in range(5):
            name = f"{latch}{bit}"
            lines.append(held_source(f"Vt{name}", f"T{name}S 0", "{vdd}"))
            lines.append(f"Xt{name} T{name}S TRIM{latch.upper()}{bit} VDDF 0 driver")
    lines += [
        "Xch VDD 0 WELL IBIAS EN CLK TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0 CLR TRIPA TRIPB ALARM channel",
        "Xla TRIPA VDDF 0 load", "Xlb TRIPB VDDF 0 load", "Xlal ALARM VDDF 0 load",
        # device bypass and KLU halve the CPU time of a transient; .noise needs the default solver
        # reltol 5e-4 with trtol 1.5 keeps a decision within 0.25 mV of a reference at reltol 1e-5 and a
        # 10 ps step at every corner, for about a tenth more CPU than trtol 1, which read 0.3 to 0.5 mV low at tt
        ".option method=gear noinit reltol=5e-4 trtol=1.5" + (" klu bypass=1" if solver == "klu" else ""),
        ".save " + " ".join(f"v({node})" for node in saves),
        ".end",
    ]
    return "\n".join(lines) + "\n"


class NoTripPoint(SimulationError):
    pass


class ChannelBench:
    """The channel with bench-driven codes, loaded once; sources are altered between transients."""

    def __init__(self, name, saves=("tripa", "tripb", "alarm", "well"), solver="klu"):
        self.env = environment()
        self.vdd = self.env["vdd"]
        self.saves = saves
        os.chdir(self.env["dir"])
        self.session = Session(self.env["dir"] / f"{name}.log")
        self.load(name, solver)
        self.runs = 0

    def load(self, name, solver):
        """Writes the deck with a solver and loads it; the session then runs it, and every source
        starts from the deck's own values."""
        deck = self.env["dir"] / f"{name}.sp"
        deck.write_text(deck_text(self.env, f"Doowell {name} bench", self.saves, solver))
        self.session.load(deck)

    def alter(self, source, values):
        self.session.command(f"alter @{source} = [ " + " ".join(f"{value:.12g}" for value in values) + " ]")

    def run(self, stop):
        """A transient from the operating point; every run starts afresh."""
        self.session.command(f"tran 100p {stop:.6g} 0 {MAX_STEP:g}")
        self.runs += 1
        return self.session.vector("time")

    def wave(self, node):
        return self.session.vector(node)

    def set_clear(self, release=CLEAR_TIME):
        self.alter("vclr[pwl]", [0, self.vdd, release, self.vdd, release + EDGE, 0])

    def set_well(self, current=0.0, strike=0.0, start=1e-6, width=10e-9):
        self.alter("i.xwell.iramp[pwl]", [0, current, 1e-9, current, 2e-9, current])
        self.alter("i.xwell.istrike[exp]", [0, strike, start, width / 20, start + width, width / 20])
        self.alter("vmark[pulse]", [0, 1, start, width / 20, width / 20, width, 1])
        for source in ("iadapt", "iforcetrip", "iforcequiet"):
            self.alter(f"{source}[pwl]", pwl_values([[0.0, 0.0]], 0.0))

    def set_codes(self, code_a, code_b):
        """Both codes held from the operating point, for the runs that follow."""
        for latch, code in (("a", code_a), ("b", code_b)):
            for bit, level in enumerate(code_levels(code)):
                self.alter(f"vt{latch}{bit}[pwl]", pwl_values([[0.0, level * self.vdd]], 0.0))

    def reads(self, time, latch, first, count):
        """Decisions of one latch, read after each of its edges."""
        node = {"a": "tripa", "b": "tripb"}[latch]
        at = np.array([decision_edge(latch, n) + READ_DELAY for n in range(first, first + count)])
        return signals.logic(time, self.wave(node), at, self.vdd)

    def transient(self, code_a, code_b, current=0.0, max_step=MAX_STEP):
        """A transient from the operating point that the caller advances read by read."""
        return Transient(self, {"a": code_a, "b": code_b}, current, max_step)

    def search(self, start=SEARCH_START):
        """The calibrator's codes, found read by read, and the transient that found them.

        Returns {latch: (final code, trip code, error)} and the transient, which goes on at the
        final codes. A search from below 31 whose first counted read trips starts again higher. The
        final check between the stop and the final codes is not simulated.
        """
        for first in sorted({start, min(31, start + RESTART_CODES), 31}):
            transient = self.transient(first, first)
            searches = {latch: LatchSearch(first, GUARD) for latch in "ab"}
            restart = False
            for decision in range(SEARCH_READS_MAX):
                for latch in "ab":
                    search = searches[latch]
                    if search.stopped:
                        continue
                    trip = transient.decision(latch, decision)
                    transient.last_read[latch] = decision
                    if trip and first < 31 and decision == DISCARDS:
                        restart = True
                        break
                    code = search.code
                    search.read(trip)
                    if search.code != code:
                        transient.set_code(latch, search.code, code_time(latch, decision))
                if restart or all(search.stopped for search in searches.values()):
                    break
            if restart:
                continue
            if not all(search.stopped for search in searches.values()):
                raise SimulationError(f"the search did not end within {SEARCH_READS_MAX} reads")
            # A stopped latch waits at its trip code; the final codes follow once both have stopped.
            for latch, search in searches.items():
                if search.final_code != transient.codes[latch]:
                    transient.set_code(latch, search.final_code, transient.next_code_time(latch))
            return {latch: (search.final_code, search.trip_code, search.error)
                    for latch, search in searches.items()}, transient
        raise SimulationError("the search from code 31 tripped at once")

    # PULSES
    def strike(self, amp, start, width, cycles=2.0):
        """Alarm latency in cycles of a strike, or None when the alarm stays low for that many cycles."""
        stop = start + cycles * PERIOD
        self.set_well(0.0, amp, start, width)
        self.set_clear()
        # a detected strike ends its run once ALARM is high, which halves the run
        self.session.command(f"stop when v(alarm) > {0.75 * self.vdd:.4g}")
        try:
            time = self.run(stop)
        finally:
            self.session.command("delete all")
        alarm = self.wave("alarm")
        if time[-1] < start or signals.logic(time, alarm, [start], self.vdd)[0]:
            raise SimulationError(f"false alarm before the strike at {start:.4g} s")
        rise = signals.first_crossing(time, alarm, self.vdd / 2, "rise", after=start)
        if rise is None and time[-1] < stop - 1e-12:
            raise SimulationError(f"run ended at {time[-1]:.4g} s with no alarm, before {stop:.4g} s")
        return None if rise is None else (rise - start) / PERIOD

    # WELL LEVELS
    def well_resistance(self):
        """Well voltage over a small steady current, at the operating point."""
        current = 5e-6
        self.set_well(current)
        self.run(2e-9)
        return float(self.wave("well")[-1]) / current

    def steady_trips(self, current, latches="ab"):
        """Steady decisions of the latches with a steady current into the well from the start.

        Returns {latch: tripped at its fourth decision} and the well voltage at that decision.
        """
        self.set_well(current)
        self.set_clear(1.0)
        last = max(decision_edge(latch, STEADY) for latch in latches)
        time = self.run(last + READ_DELAY)
        well = float(signals.sample(time, self.wave("well"), [last])[0])
        return {latch: bool(self.reads(time, latch, STEADY, 1)[0]) for latch in latches}, well


class Crossings(NamedTuple):
    levels: dict  # mV, the mean of the levels read on either side of each latch's change
    widths: dict  # mV, the distance between those levels
    bands: dict  # mV, from the first change to the last, zero for a latch that never went back
    last: int  # index of the last decision read


class Transient:
    """One transient that stops at each read, so sources can be changed ahead of the time reached.

    Every source is a PWL whose points are kept here, and each change is written into the source
    before the simulation reaches it.
    """

    def __init__(self, bench, codes, current, max_step=MAX_STEP):
        self.bench = bench
        self.max_step = max_step
        self.vdd = bench.vdd
        self.bits = {latch: [[[0.0, level * self.vdd]] for level in code_levels(code)] for latch, code in codes.items()}
        self.codes = dict(codes)
        self.changed = {latch: 0.0 for latch in codes}
        self.last_read = {latch: None for latch in codes}
        self.current = [[0.0, current]]
        self.reached = 0.0
        self.started = False
        bench.set_well()
        bench.set_clear(1.0)
        for latch in codes:
            self._write_bits(latch)
        self._write_current()

    def _write_bits(self, latch):
        for bit, points in enumerate(self.bits[latch]):
            self.bench.alter(f"vt{latch}{bit}[pwl]", pwl_values(points, self.reached))

    def _write_current(self):
        self.bench.alter("iadapt[pwl]", pwl_values(self.current, self.reached))

    def _ahead(self, at):
        if at <= self.reached:
            raise SimulationError(f"a change at {at:.4g} s lies behind the time reached, {self.reached:.4g} s")

    def set_code(self, latch, code, at):
        self._ahead(at)
        if at <= max(points[-1][0] for points in self.bits[latch]):
            raise SimulationError(f"code change at {at:.4g} s before the last one")
        for bit, level in enumerate(code_levels(code)):
            points = self.bits[latch][bit]
            if points[-1][1] != level * self.vdd:
                points += [[at, points[-1][1]], [at + EDGE, level * self.vdd]]
        self.codes[latch] = code
        self.changed[latch] = at
        self._write_bits(latch)

    def current_at(self, time):
        """Well current of the points written so far at a time."""
        times, values = np.array(self.current).T
        return float(np.interp(time, times, values))

    def set_current(self, start, points):
        """Well current held until start, then through the (delay, current) points after it.

        Points of an earlier change that lie past start are dropped.
        """
        self._ahead(start)
        held = self.current_at(start)
        self.current = [point for point in self.current if point[0] < start] + [[start, held]]
        self.current += [[start + delay, value] for delay, value in points]
        if np.any(np.diff([point[0] for point in self.current]) <= 0):
            raise SimulationError("well current points out of time order")
        self._write_current()

    def force(self, trip, decision):
        """Latch A's output latch forced to a trip or a quiet decision before one of its decisions."""
        source = "iforcetrip" if trip else "iforcequiet"
        start = decision_edge("a", decision) - FORCE_LEAD
        self._ahead(start)
        points = [[0.0, 0.0], [start, 0.0], [start + EDGE, FORCE_CURRENT], [start + FORCE_WIDTH, FORCE_CURRENT],
                  [start + FORCE_WIDTH + EDGE, 0.0]]
        self.bench.alter(f"{source}[pwl]", pwl_values(points, self.reached))

    def advance(self, until):
        if until <= self.reached:
            return
        session = self.bench.session
        session.command(f"stop when time > {until:.9g}")
        try:
            if self.started:
                session.command("resume")
            else:
                session.command(f"tran {min(100e-12, self.max_step):g} {LONGEST:g} 0 {self.max_step:g}")
                self.bench.runs += 1
                self.started = True
        finally:
            session.command("delete all")
        self.reached = float(session.vector("time")[-1])
        if self.reached < until:
            raise SimulationError(f"transient ended at {self.reached:.4g} s, before {until:.4g} s")

    def decision(self, latch, n):
        """Decision n of a latch after the operating point, read after its edge."""
        at = decision_edge(latch, n) + READ_DELAY
        self.advance(at)
        node = {"a": "tripa", "b": "tripb"}[latch]
        time = self.bench.wave("time")
        return bool(signals.logic(time, self.bench.wave(node), [at], self.vdd)[0])

    def well(self, latch, n):
        """Well voltage just before decision n's clock edge."""
        at = decision_edge(latch, n) - WELL_LEAD
        self.advance(at)
        return float(signals.sample(self.bench.wave("time"), self.bench.wave("well"), [at])[0])

    def next_code_time(self, latch):
        """The first time at which a latch's code can change after the time reached and after its
        last change written so far."""
        after = max(self.reached, max(points[-1][0] for points in self.bits[latch]))
        n = 0
        while code_time(latch, n) <= after:
            n += 1
        return code_time(latch, n)

    def move_current(self, level_mv, by, resistance):
        """Well current taken linearly from its present value to a level in mV, reached at time by."""
        start = self.reached + SEGMENT_LEAD
        self.set_current(start, [(by - start, level_mv * 1e-3 / resistance)])

    def next_decision(self, latch):
        """Index of a latch's first decision whose well reading still lies ahead."""
        return decision_after(latch, self.reached + WELL_LEAD)

    def first_steady(self, latch, settle=SETTLE_DECISIONS):
        """Index of a latch's first decision that is the settle-th after the last code change of
        either latch, and still ahead of the time reached."""
        return max(decision_after(latch, max(self.changed.values())) + settle - 1, self.next_decision(latch))

    def rest_offsets(self):
        """Well voltage in mV before each latch's last search read, with no current since the start."""
        return {latch: 1e3 * self.well(latch, n) for latch, n in self.last_read.items()}

    def ramp(self, latches, first, resistance, slope_mv, offsets, rising=True, lead=None, cycles=RAMP_CYCLES,
             force=None):
        """Well levels in mV at which latches change their decision on a slow ramp of the well current.

        The current ramps by slope_mv a cycle from its present value, after a faster lead of
        (mV, cycles) if one is given. Each latch's level at a decision is the well voltage before its
        edge less its offset, the same reading with the current steady. A latch must start quiet on
        a rising ramp and tripped on a falling one, and its change counts once it holds for CONFIRMS
        more decisions. With force, latch A's output latch is forced to a trip (True) or a quiet
        decision (False) before each of its decisions after the first.
        """
        sign = 1.0 if rising else -1.0
        start = self.reached + SEGMENT_LEAD
        current = self.current_at(start)
        points, delay = [], 0.0
        if lead is not None:
            lead_mv, lead_cycles = lead
            delay = lead_cycles * PERIOD
            current += sign * lead_mv * 1e-3 / resistance
            points.append((delay, current))
        points.append((delay + cycles * PERIOD, current + sign * cycles * slope_mv * 1e-3 / resistance))
        self.set_current(start, points)

        levels = {latch: [] for latch in latches}
        flips = {latch: [] for latch in latches}

        def done(latch):
            return len(flips[latch]) > CONFIRMS and all(flips[latch][-CONFIRMS - 1:])

        n = first
        while not all(done(latch) for latch in latches):
            if n > first + cycles + (lead[1] if lead else 0):
                raise NoTripPoint(f"latch {', '.join(latch for latch in latches if not done(latch))} "
                                  "kept its decision over the ramp")
            for latch in latches:
                if done(latch):
                    continue
                level = 1e3 * self.well(latch, n) - offsets[latch]
                flipped = self.decision(latch, n) == rising
                if force is not None and latch == "a":
                    self.force(force, n + 1)
                if flipped and not levels[latch]:
                    raise NoTripPoint(f"latch {latch} decided past the ramp's start at {level:.2f} mV")
                levels[latch].append(level)
                flips[latch].append(flipped)
            n += 1

        # A latch that flips back and forth near its trip point counts from its last change; the
        # band of mixed decisions before it must stay narrow.
        middle, width, band = {}, {}, {}
        for latch in latches:
            change = len(flips[latch]) - CONFIRMS - 1
            while flips[latch][change - 1]:
                change -= 1
            earliest = flips[latch].index(True)
            band[latch] = abs(levels[latch][change] - levels[latch][earliest])
            if band[latch] > MAX_BAND_MV:
                raise SimulationError(f"latch {latch} went back and forth from {levels[latch][earliest]:.2f} "
                                      f"to {levels[latch][change]:.2f} mV on the ramp")
            middle[latch] = 0.5 * (levels[latch][change - 1] + levels[latch][change])
            width[latch] = abs(levels[latch][change] - levels[latch][change - 1])
        return Crossings(middle, width, band, n - 1)

    def hold_current(self):
        """Holds the well current at its present value from just after the time reached."""
        start = self.reached + SEGMENT_LEAD
        self.set_current(start, [(EDGE, self.current_at(start))])


def report(figures, notes=()):
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def trip_points(decide, guesses, window_mv, resolution_mv, tries=24):
    """Well levels in mV at which latches start to trip, by bisection on steady decisions.

    decide(level) returns {latch: tripped} from one run, for every latch that it reads, so a run
    made for one latch narrows the others too. Each search starts at its guess and widens by
    doubling steps from half the window until it holds a quiet and a tripped level.
    """
    quiet = {latch: None for latch in guesses}
    tripped = {latch: None for latch in guesses}
    reach = {latch: window_mv / 2 for latch in guesses}

    def record(level, result):
        for latch, trips in result.items():
            if latch not in guesses:
                continue
            if trips:
                tripped[latch] = level if tripped[latch] is None else min(tripped[latch], level)
            else:
                quiet[latch] = level if quiet[latch] is None else max(quiet[latch], level)
            if quiet[latch] is not None and tripped[latch] is not None and quiet[latch] > tripped[latch]:
                raise SimulationError(f"latch {latch} trips at {tripped[latch]:.2f} mV but not at {quiet[latch]:.2f} mV")

    def width(latch):
        if quiet[latch] is None or tripped[latch] is None:
            return np.inf
        return tripped[latch] - quiet[latch]

    for _ in range(tries):
        latch = max(guesses, key=width)
        if width(latch) <= resolution_mv:
            return {name: 0.5 * (quiet[name] + tripped[name]) for name in guesses}
        if quiet[latch] is None and tripped[latch] is None:
            level = guesses[latch]
        elif quiet[latch] is None:
            level = tripped[latch] - reach[latch]
            reach[latch] *= 2
        elif tripped[latch] is None:
            level = quiet[latch] + reach[latch]
            reach[latch] *= 2
        else:
            level = 0.5 * (quiet[latch] + tripped[latch])
        record(level, decide(level))
    unresolved = [latch for latch in guesses if width(latch) > resolution_mv]
    raise NoTripPoint(f"no trip point of latch {', '.join(unresolved)} within {tries} runs")


def steady_trip_points(bench, resistance, guesses, window_mv, resolution_mv):
    """Trip points of the latches in guesses, well-referred in mV, from the bench's steady decisions."""
    latches = "".join(sorted(guesses))
    return trip_points(lambda level: bench.steady_trips(level * 1e-3 / resistance, latches)[0],
                       guesses, window_mv, resolution_mv)
