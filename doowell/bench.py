"""The channel on a bench of its own, driven code by code from Python in one ngspice session."""
import os
import sys
from pathlib import Path

import numpy as np

from . import signals
from .ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 25e-9
FIRST_EDGE = 5e-9  # first rising clock edge
CLEAR_TIME = 45.5e-9  # CLR falls after both latches have decided twice from the operating point
GUARD = 8
DISCARDS = 2  # reads after the operating point that the search ignores
EDGE = 50e-12
CODE_DELAY = 0.3e-9  # code changes this long after the clock edge, as from the calibrator's flops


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


def staircase_bit(bit, first_change):
    """PULSE of one code bit stepping 31, 30, ... 0, one read after another from first_change."""
    return [1.0, 0.0, first_change + (2 ** bit - 1) * PERIOD, EDGE, EDGE, 2 ** bit * PERIOD - EDGE, 2 ** (bit + 1) * PERIOD]


def constant_bit(bit, code):
    level = float((code >> bit) & 1)
    return [level, level, 0.0, EDGE, EDGE, PERIOD, 2 * PERIOD]


def deck_text(env, title, saves):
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
        ".option method=gear",
        ".save " + " ".join(f"v({node})" for node in saves),
        ".end",
    ]
    return "\n".join(lines) + "\n"


class ChannelBench:
    """The channel with bench-driven codes, loaded once; sources are altered between transients."""

    def __init__(self, name, saves=("tripa", "tripb", "alarm", "well")):
        self.env = environment()
        self.vdd = self.env["vdd"]
        os.chdir(self.env["dir"])
        deck = self.env["dir"] / f"{name}.sp"
        deck.write_text(deck_text(self.env, f"Doowell {name} bench", saves))
        self.session = Session(self.env["dir"] / f"{name}.log")
        self.session.load(deck)
        self.runs = 0

    def alter(self, source, values):
        self.session.command(f"alter @{source} = [ " + " ".join(f"{value:.12g}" for value in values) + " ]")

    def run(self, stop):
        """A transient from the operating point; every run starts afresh."""
        self.session.command(f"tran 100p {stop:.6g} 0 1n")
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
        """Decisions of one latch, read halfway between its decisions."""
        node = {"a": "tripa", "b": "tripb"}[latch]
        edge = rising_edge if latch == "a" else falling_edge
        at = np.array([edge(n) + 0.45 * PERIOD for n in range(first, first + count)])
        return signals.logic(time, self.wave(node), at, self.vdd)

    def staircase(self):
        """Both codes step down from 31 as the calibrator steps them; returns the calibrator's result.

        The first two reads after the operating point are discarded, as the calibrator does.
        """
        # latch A decides at rising edges, so its code changes at the falling edge before
        self.set_bits("a", [staircase_bit(bit, falling_edge(DISCARDS) + CODE_DELAY) for bit in range(5)])
        self.set_bits("b", [staircase_bit(bit, rising_edge(DISCARDS + 1) + CODE_DELAY) for bit in range(5)])
        self.set_well()
        self.set_clear(1.0)
        time = self.run(falling_edge(DISCARDS + 32))
        return {latch: signals.trim_search(self.reads(time, latch, DISCARDS, 32), GUARD) for latch in "ab"}

    # PULSES
    def strike(self, amp, start, width, cycles=2.5):
        """Alarm latency in cycles after a strike at a time, or None when the alarm stays low."""
        stop = start + cycles * PERIOD
        self.set_well(0.0, amp, start, width)
        self.set_clear()
        time = self.run(stop)
        alarm = self.wave("alarm")
        if signals.logic(time, alarm, [start], self.vdd)[0]:
            raise SimulationError(f"false alarm before the strike at {start:.4g} s")
        rise = signals.first_crossing(time, alarm, self.vdd / 2, "rise", after=start)
        return None if rise is None else (rise - start) / PERIOD

    # WELL LEVELS
    def well_resistance(self):
        """Well voltage over a small steady current, at the operating point."""
        current = 5e-6
        self.set_well(current)
        time = self.run(2e-9)
        return float(self.wave("well")[-1]) / current

    def dc_trip(self, latch, current):
        """First decision of a latch with a steady current into the well; returns (trip, well volts)."""
        edge = rising_edge if latch == "a" else falling_edge
        self.set_well(current)
        self.set_clear(1.0)
        time = self.run(edge(0) + 0.5 * PERIOD)
        well = float(signals.sample(time, self.wave("well"), [edge(0)])[0])
        return bool(self.reads(time, latch, 0, 1)[0]), well


def report(figures, notes=()):
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

def trip_point(bench, latch, resistance, guess_mv, window_mv=32.0, steps=5):
    """Well-referred trip point of one latch in mV, by bisection on a steady well current.

    The bracket's ends move outwards by a window at a time until one is quiet and one trips.
    """
    def trips(level_mv):
        return bench.dc_trip(latch, level_mv * 1e-3 / resistance)[0]

    quiet = tripped = None
    low, high = guess_mv - window_mv / 2, guess_mv + window_mv / 2
    for _ in range(8):
        if quiet is None:
            if trips(low):
                tripped, low = low, low - window_mv
            else:
                quiet = low
        if tripped is None:
            if trips(high):
                tripped = high
            else:
                quiet, high = high, high + window_mv
        if quiet is not None and tripped is not None:
            break
    else:
        raise SimulationError(f"no trip point of latch {latch} found near {guess_mv:.1f} mV")
    if quiet > tripped:
        raise SimulationError(f"latch {latch} trips at {tripped:.1f} mV but not at {quiet:.1f} mV")
    for _ in range(steps):
        middle = 0.5 * (quiet + tripped)
        if trips(middle):
            tripped = middle
        else:
            quiet = middle
    return 0.5 * (quiet + tripped)
