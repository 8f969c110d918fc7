"""Minimum detected current of a well pulse, worst over its phase against the clock, and the alarm latency."""
import argparse
import math

from . import results, signals
from .bench import PERIOD, STEADY, ChannelBench, falling_edge, report

COARSE_PHASES = 8
COARSE_STEPS = 5  # 2.5 uA for mdc
CLIMB_STEPS = 3  # phase steps of 1/16 down to 1/64 of the period around the worst
RESOLUTION = 1 / 80  # amplitude resolution, as a share of the upper bound (1 uA for mdc)
LATENCY_AMP = 40e-6


class PhaseSweep:
    """Smallest detected amplitude at each phase of the strike's start against the clock.

    Phase 0 is latch B's third decision after the operating point, so every decision that can see
    the strike is the fourth or later.
    """

    def __init__(self, bench, width, high, coarse_steps=COARSE_STEPS, climb_steps=CLIMB_STEPS, resolution=RESOLUTION):
        self.coarse_steps = coarse_steps
        self.resolution = resolution
        self.climb_steps = climb_steps
        self.bench = bench
        self.width = width
        self.high = high
        self.amplitude = {}  # at the fine resolution
        self.latency = {}

    def detects(self, phase, amp):
        cycles = self.bench.strike(amp, falling_edge(STEADY - 1) + phase * PERIOD, self.width)
        if abs(amp - LATENCY_AMP) < 1e-12:
            self.latency[phase] = cycles
        return cycles is not None

    def threshold(self, phase, low, high, resolution):
        """Smallest detected amplitude at one phase within resolution.

        An end of the bracket is tried only when the bisection never moved it, and the bracket
        widens when that end proves wrong.
        """
        phase %= 1.0
        detected = missed = False
        while True:
            while high - low > resolution:
                middle = 0.5 * (low + high)
                if self.detects(phase, middle):
                    high, detected = middle, True
                else:
                    low, missed = middle, True
            if not detected:
                if self.detects(phase, high):
                    detected = True
                elif high >= self.high:
                    raise signals.MeasurementError(f"no detection at phase {phase:.4f} up to {self.high:g} A")
                else:
                    low, high, missed = high, min(self.high, high + 2 * (high - low) + resolution), True
                    continue
            if not missed and low > 0.0:
                if self.detects(phase, low):
                    low, high = max(0.0, low - 2 * (high - low) - resolution), low
                    continue
            return high

    def run(self):
        step = 1.0 / COARSE_PHASES
        margin = self.high / 2 ** self.coarse_steps
        resolution = self.high * self.resolution

        # COARSE PHASES
        # Each phase's bracket starts around the previous phase's figure and widens when it proves wrong.
        coarse = {}
        low, high = 0.0, self.high
        for index in range(COARSE_PHASES):
            if self.width >= 1e-9 and index * step not in self.latency:
                self.detects(index * step, LATENCY_AMP)
            found = self.threshold(index * step, low, high, margin)
            coarse[index * step] = found
            low, high = max(0.0, found - 2 * margin), min(self.high, found + margin)

        # FINE AMPLITUDE AT THE TWO WORST COARSE PHASES
        for phase in sorted(coarse, key=coarse.get, reverse=True)[:2]:
            self.amplitude[phase] = self.threshold(phase, max(0.0, coarse[phase] - margin), coarse[phase], resolution)

        # HILL CLIMB AROUND THE WORST PHASE
        phase, worst = signals.worst(self.amplitude)
        for climb in range(self.climb_steps):
            step /= 2
            margin = max(2 * resolution, margin / 2)
            for neighbour in (phase - step, phase + step):
                neighbour %= 1.0
                if neighbour not in self.amplitude:
                    self.amplitude[neighbour] = self.threshold(neighbour, max(0.0, worst - 2 * margin),
                                                               worst + margin, resolution)
            phase, worst = signals.worst(self.amplitude)
        self.amplitude.update({key: value for key, value in coarse.items() if key not in self.amplitude})
        if phase not in self.latency and self.width >= 1e-9:
            self.detects(phase, LATENCY_AMP)
        return phase, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", default="10n")
    args = parser.parse_args()
    width = results.spice_number(args.width)
    picosecond = width < 1e-9
    bench = ChannelBench("picosecond" if picosecond else "mdc", saves=("tripa", "tripb", "alarm", "well"))
    search = bench.search()
    bench.set_codes(search["a"][0], search["b"][0])
    # the 100 ps row is a stretch row, so its sweep stops three phase steps sooner, at 0.015 pC
    sweep = PhaseSweep(bench, width, 6e-3, 3, 1, 1 / 40) if picosecond else PhaseSweep(bench, width, 80e-6)
    phase, worst = sweep.run()
    figures = {"code_a": search["a"][0], "code_b": search["b"][0], "worst_phase": phase, "runs": bench.runs}
    notes = [f"phase {key:.4f} of the period: {value * 1e6:.2f} uA" for key, value in sorted(sweep.amplitude.items())]
    if picosecond:
        figures["min_detect_pc"] = worst * width * 1e12
    else:
        figures["min_detect_ua"] = worst * 1e6
        missed = [key for key, value in sweep.latency.items() if value is None]
        if missed:
            notes.append(f"40 uA not detected within 2 cycles at phases {missed}; latency printed as 99")
        figures["latency_cycles"] = 99 if missed else max(sweep.latency.values())
    report(figures, notes + ["a detection counts only when ALARM rises within two cycles of the pulse start"])


if __name__ == "__main__":
    main()
