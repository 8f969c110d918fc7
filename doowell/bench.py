"""The channel on a bench of its own, driven code by code from Python in one ngspice session."""
import os
import sys
from pathlib import Path

import numpy as np

from . import signals
from .ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 25e-9
FIRST_EDGE = 2e-9  # first rising clock edge
CLEAR_TIME = FIRST_EDGE + 1.5 * PERIOD + 3.5e-9  # CLR falls after both latches have decided twice
GUARD = 9
DISCARDS = 2  # reads after the operating point that the search ignores
STEADY = 3  # index of the fourth decision, the first that is read as steady operation
SEARCH_START = 20  # a staircase starts eight codes above the balance; a trip at once restarts it from 31
SEARCH_READS = 14
READ_DELAY = 0.24 * PERIOD  # TRIP is read this long after its latch's edge
EDGE = 50e-12
CODE_DELAY = 0.3e-9  # code changes this long after the clock edge, as from the calibrator's flops
MAX_STEP = 0.25e-9  # longer steps let a decided latch flip to its other state between events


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


def staircase_bit(bit, first_change, start=31):
    """PULSE of one code bit stepping start, start - 1, ... one read after another from first_change."""
    level = float((start >> bit) & 1)
    first = (start + 1) % 2 ** bit or 2 ** bit  # read at which the bit first toggles
    return [level, 1.0 - level, first_change + (first - 1) * PERIOD, EDGE, EDGE,
            2 ** bit * PERIOD - EDGE, 2 ** (bit + 1) * PERIOD]


def constant_bit(bit, code):
    """PULSE of a bit held at one level; its edges lie past any run, so they add no breakpoints."""
    level = float((code >> bit) & 1)
    return [level, level, 1.0, EDGE, EDGE, 1.0, 2.0]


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
    ]
    for latch in "ab":
        for bit in range(5):
            name = f"{latch}{bit}"
            lines.append(f"Vt{name} T{name}S 0 PULSE({{vdd}} {{vdd}} 0 {EDGE:g} {EDGE:g} {PERIOD:g} {2 * PERIOD:g})")
            lines.append(f"Xt{name} T{name}S TRIM{latch.upper()}{bit} VDDF 0 driver")
    lines += [
        "Xch VDD 0 WELL IBIAS EN CLK TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0 CLR TRIPA TRIPB ALARM channel",
        "Xla TRIPA VDDF 0 load", "Xlb TRIPB VDDF 0 load", "Xlal ALARM VDDF 0 load",
        # device bypass and KLU halve the CPU time of a transient; .noise needs the default solver
        # trtol 1 keeps a decision within 0.5 mV of a reference at reltol 1e-5 and a 10 ps step
        ".option method=gear noinit trtol=1" + (" klu bypass=1" if solver == "klu" else ""),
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
        os.chdir(self.env["dir"])
        deck = self.env["dir"] / f"{name}.sp"
        deck.write_text(deck_text(self.env, f"Doowell {name} bench", saves, solver))
        self.session = Session(self.env["dir"] / f"{name}.log")
        self.session.load(deck)
        self.runs = 0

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

    def set_bits(self, latch, bits):
        for bit, values in enumerate(bits):
            self.alter(f"vt{latch}{bit}[pulse]", [values[0] * self.vdd, values[1] * self.vdd] + values[2:])

    def set_codes(self, code_a, code_b):
        for latch, code in (("a", code_a), ("b", code_b)):
            if not 0 <= code <= 31:
                raise ValueError(f"code {code} out of range")
            self.set_bits(latch, [constant_bit(bit, code) for bit in range(5)])

    def reads(self, time, latch, first, count):
        """Decisions of one latch, read after each of its edges."""
        node = {"a": "tripa", "b": "tripb"}[latch]
        at = np.array([decision_edge(latch, n) + READ_DELAY for n in range(first, first + count)])
        return signals.logic(time, self.wave(node), at, self.vdd)

    def staircase(self, start=31, reads=None):
        """Both codes step down from start as the calibrator steps them; returns the calibrator's result.

        The first two reads after the operating point are discarded, since they are not steady yet,
        and both are taken at the start code.
        """
        reads = start + 1 if reads is None else reads
        # latch A decides at rising edges, so its code changes at the falling edge before
        self.set_bits("a", [staircase_bit(bit, falling_edge(DISCARDS) + CODE_DELAY, start) for bit in range(5)])
        self.set_bits("b", [staircase_bit(bit, rising_edge(DISCARDS + 1) + CODE_DELAY, start) for bit in range(5)])
        self.set_well()
        self.set_clear(1.0)
        stop = falling_edge(DISCARDS + reads - 1) + READ_DELAY
        time = self.run_until_both_trip(stop, falling_edge(DISCARDS) + READ_DELAY)
        return {latch: signals.trim_search(self.reads(time, latch, DISCARDS, self.reads_within(time, latch, DISCARDS, reads)),
                                           GUARD, start)
                for latch in "ab"}

    def run_until_both_trip(self, stop, earliest):
        """A transient that ends one read after both TRIP outputs are high, or at stop.

        Reads after the first trip of both latches do not change the search's result.
        """
        high = 0.75 * self.vdd
        self.session.command(f"stop when v(tripa) > {high:.4g} when v(tripb) > {high:.4g} when time > {earliest:.6g}")
        try:
            time = self.run(stop)
        finally:
            self.session.command("delete all")
        end = time[-1] + READ_DELAY + 1e-9
        if end < stop:
            self.session.command(f"stop when time > {end:.6g}")
            try:
                self.session.command("resume")
            finally:
                self.session.command("delete all")
            time = self.session.vector("time")
        return time

    @staticmethod
    def reads_within(time, latch, first, count):
        """How many of a latch's reads from decision first on lie within the transient."""
        return sum(decision_edge(latch, n) + READ_DELAY <= time[-1] for n in range(first, first + count))

    def search(self, start=SEARCH_START, reads=SEARCH_READS):
        """The calibrator's result from a staircase that starts a few codes above the trip.

        A latch that trips at once, or not within the reads, gets the whole staircase from 31.
        """
        result = self.staircase(start, reads)
        if any(final is None or trip == start for final, trip, _ in result.values()):
            result = self.staircase()
        return result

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
