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
SETTLE_READS = 3  # reads at code 31 before a staircase
GUARD = 8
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
    """PULSE timing of one code bit stepping 31, 30, ... 0 from the read after first_change."""
    return {
        "hi": 1.0, "lo": 0.0,
        "td": first_change + (2 ** bit - 1) * PERIOD,
        "pw": 2 ** bit * PERIOD - EDGE,
        "per": 2 ** (bit + 1) * PERIOD,
    }


def constant_bit(bit, code):
    level = float((code >> bit) & 1)
    return {"hi": level, "lo": level, "td": 0.0, "pw": PERIOD, "per": 2 * PERIOD}


def deck_text(env, title, saves):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT}/build/lib/kitcells.spice", f".include {ROOT}/benches/lib/fixtures.spice",
             f".include {ROOT}/spice/channel.spice", ""]
    params = {"amp": 0, "t0": 1e-6, "width": 10e-9, "ramp0": 0, "ramp1": 0, "rstart": 0, "rstop": 1e-6,
              "tclr": falling_edge(2), "enable": 1}
    for latch in "ab":
        for bit in range(5):
            for key, value in constant_bit(bit, 31).items():
                params[f"{key}{latch}{bit}"] = value
    lines += [".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()), ""]
    lines += [
        "Vdd VDD 0 {vdd}",
        "Vddf VDDF 0 {vdd}",
        f"Vclk CLKS 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "Xclk CLKS CLK VDDF 0 driver",
        "Ven ENS 0 {enable*vdd}",
        "Xen ENS EN VDDF 0 driver",
        "Vclr CLRS 0 PWL(0 {vdd} {tclr} {vdd} {tclr+50p} 0)",
        "Xclr CLRS CLR VDDF 0 driver",
        "Xwell WELL VDDF 0 wellmodel amp={amp} t0={t0} width={width} ramp0={ramp0} ramp1={ramp1} rstart={rstart} rstop={rstop}",
        "Xsink IBIAS VDDF 0 biassink ibias={2u*enable}",
    ]
    for latch in "ab":
        for bit in range(5):
            name = f"{latch}{bit}"
            lines.append(f"Vt{name} T{name}S 0 PULSE({{hi{name}*vdd}} {{lo{name}*vdd}} {{td{name}}} {EDGE:g} {EDGE:g} {{pw{name}}} {{per{name}}})")
            lines.append(f"Xt{name} T{name}S TRIM{latch.upper()}{bit} VDDF 0 driver")
    lines += [
        "Xch VDD 0 WELL IBIAS EN CLK TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0 CLR TRIPA TRIPB ALARM channel",
        "Xla TRIPA VDDF 0 load", "Xlb TRIPB VDDF 0 load", "Xlal ALARM VDDF 0 load",
        ".save " + " ".join(f"v({node})" for node in saves),
        ".end",
    ]
    return "\n".join(lines) + "\n"


class ChannelBench:
    """The channel with bench-driven codes, loaded once, rerun with new parameters."""

    def __init__(self, name, saves=("tripa", "tripb", "alarm", "well")):
        self.env = environment()
        self.vdd = self.env["vdd"]
        os.chdir(self.env["dir"])
        deck = self.env["dir"] / f"{name}.sp"
        deck.write_text(deck_text(self.env, f"Doowell {name} bench", saves))
        self.session = Session(self.env["dir"] / f"{name}.log")
        self.session.load(deck)
        self.params = {}
        self.runs = 0

    def run(self, stop, **params):
        self.params.update(params)
        for key, value in params.items():
            self.session.command(f"alterparam {key}={value:.9g}")
        self.session.command("reset")
        self.session.command(f"tran 20p {stop:.6g}")
        self.runs += 1
        return self.session.vector("time")

    def wave(self, node):
        return self.session.vector(node)

    def set_codes(self, code_a, code_b):
        params = {}
        for latch, code in (("a", code_a), ("b", code_b)):
            if not 0 <= code <= 31:
                raise ValueError(f"code {code} out of range")
            for bit in range(5):
                for key, value in constant_bit(bit, code).items():
                    params[f"{key}{latch}{bit}"] = value
        self.params.update(params)
        return params

    def reads(self, time, latch, first, count):
        """Decisions of one latch, read halfway between its decisions."""
        node = {"a": "tripa", "b": "tripb"}[latch]
        edge = rising_edge if latch == "a" else falling_edge
        at = np.array([edge(n) + 0.45 * PERIOD for n in range(first, first + count)])
        return signals.logic(time, self.wave(node), at, self.vdd)

    def staircase(self):
        """Both codes step down from 31 as the calibrator steps them; returns the calibrator's result."""
        params = {"amp": 0, "ramp0": 0, "ramp1": 0}
        for bit in range(5):
            # latch A reads at rising edges, so its code changes at the falling edge before
            for key, value in staircase_bit(bit, falling_edge(SETTLE_READS) + CODE_DELAY).items():
                params[f"{key}a{bit}"] = value
            for key, value in staircase_bit(bit, rising_edge(SETTLE_READS + 1) + CODE_DELAY).items():
                params[f"{key}b{bit}"] = value
        # reads 0..2 at code 31, then 32 reads at codes 31 to 0
        stop = falling_edge(SETTLE_READS + 32) + PERIOD / 2
        time = self.run(stop, **params)
        result = {}
        for latch in "ab":
            trips = self.reads(time, latch, SETTLE_READS, 32)
            result[latch] = signals.trim_search(trips, GUARD)
        return result

    # PULSES
    def strike(self, amp, start, width, cycles=3):
        """Alarm latency in cycles after a strike at a time, or None when the alarm stays low."""
        stop = start + cycles * PERIOD
        time = self.run(stop, amp=amp, t0=start, width=width, ramp0=0, ramp1=0)
        alarm = self.wave("alarm")
        if signals.logic(time, alarm, [start], self.vdd)[0]:
            raise SimulationError(f"false alarm before the strike at {start:.4g} s")
        rise = signals.first_crossing(time, alarm, self.vdd / 2, "rise", after=start)
        return None if rise is None else (rise - start) / PERIOD

    # WELL LEVELS
    def well_resistance(self):
        """Well voltage over a small steady current, from a short transient."""
        current = 5e-6
        time = self.run(rising_edge(1), amp=0, ramp0=current, ramp1=current)
        return float(signals.sample(time, self.wave("well"), [time[-1]])[0]) / current

    def dc_trip(self, latch, current):
        """Second decision of a latch with a steady current into the well; returns (trip, well volts)."""
        edge = rising_edge if latch == "a" else falling_edge
        read = edge(1) + 0.45 * PERIOD
        time = self.run(read + 1e-9, amp=0, ramp0=current, ramp1=current)
        well = float(signals.sample(time, self.wave("well"), [edge(1)])[0])
        return bool(self.reads(time, latch, 1, 1)[0]), well

    def ramp(self, low, high, reads):
        """Well ramp from low to high current over a number of reads; returns each latch's read levels and wells."""
        start = rising_edge(2)
        stop = rising_edge(2 + reads)
        time = self.run(falling_edge(2 + reads) + PERIOD / 2, amp=0, ramp0=low, ramp1=high, rstart=start, rstop=stop)
        out = {}
        for latch, edge in (("a", rising_edge), ("b", falling_edge)):
            at = np.array([edge(n) + 0.4e-9 for n in range(2, 2 + reads)])
            well = signals.sample(time, self.wave("well"), at)
            out[latch] = (at, well, self.reads(time, latch, 2, reads))
        return out


def report(figures, notes=()):
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
