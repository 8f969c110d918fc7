"""Minimum detected current of a well pulse, worst over its phase against the clock, and the alarm latency."""
import argparse
import math

from . import results, signals
from .bench import PERIOD, STEADY, ChannelBench, falling_edge, report

COARSE_PHASES = 8
CLIMB_STEPS = 3  # phase steps of 1/16 down to 1/64 of the period around the worst
RESOLUTION = 1 / 80  # amplitude resolution, as a share of the upper bound (1 uA for mdc)
LATENCY_AMP = 40e-6
LATENCY_WINDOW = 2.0  # cycles after the pulse start in which a detection counts
THRESHOLD_RUNS = 24  # a bracket that needs more runs than this fails


class PhaseSweep:
    """Smallest detected amplitude at each phase of the strike's start against the clock.

    Phase 0 is latch B's third decision after the operating point, so every decision that can see
    the strike is the fourth or later. Every phase is first tried once at the worst amplitude found
    so far, and only a phase that misses there is bisected, so the figure is the worst over every
    phase tried at the full resolution.
    """

    def __init__(self, bench, width, high, climb_steps=CLIMB_STEPS, resolution=RESOLUTION):
        self.bench = bench
        self.width = width
        self.high = high
        self.climb_steps = climb_steps
        self.resolution = high * resolution
        self.detected = {}  # lowest amplitude detected at each phase
        self.missed = {}  # highest amplitude missed at each phase
        self.latency = {}  # cycles at LATENCY_AMP, None when missed
        self.worst_phase = None
        self.worst = None

    def detects(self, phase, amp):
        phase = round(phase % 1.0, 9) % 1.0
        cycles = self.bench.strike(amp, falling_edge(STEADY - 1) + phase * PERIOD, self.width, LATENCY_WINDOW)
        if cycles is not None and not 0.0 < cycles <= LATENCY_WINDOW:
            raise signals.MeasurementError(f"alarm latency of {cycles} cycles at phase {phase:.4f}")
        if cycles is None:
            self.missed[phase] = max(amp, self.missed.get(phase, 0.0))
        else:
            self.detected[phase] = min(amp, self.detected.get(phase, math.inf))
        if self.missed.get(phase, 0.0) >= self.detected.get(phase, math.inf):
            raise signals.MeasurementError(f"phase {phase:.4f} detects {self.detected[phase] * 1e6:.3f} uA "
                                           f"but misses {self.missed[phase] * 1e6:.3f} uA")
        if amp == LATENCY_AMP:
            self.latency[phase] = cycles
        return cycles is not None

    def threshold(self, phase, low, high):
        """Smallest detected amplitude at one phase within the resolution, from a guessed bracket.

        Earlier runs at the phase narrow the bracket. An end that no run has tried is tried once the
        bisection is done, and the bracket widens by doubling steps when that end proves wrong.
        """
        phase = round(phase % 1.0, 9) % 1.0
        reach = max(high - low, self.resolution)
        for _ in range(THRESHOLD_RUNS):
            low = max(low, self.missed.get(phase, 0.0))
            high = min(high, self.detected.get(phase, math.inf))
            if high - low > self.resolution * (1 + 1e-9):
                self.detects(phase, 0.5 * (low + high))
            elif self.detected.get(phase) != high:
                if not self.detects(phase, high):
                    if high >= self.high:
                        raise signals.MeasurementError(f"no detection at phase {phase:.4f} up to {self.high:g} A")
                    reach *= 2
                    low, high = high, min(self.high, high + reach)
            elif low > 0.0 and self.missed.get(phase) != low:
                if self.detects(phase, low):
                    reach *= 2
                    low, high = max(0.0, low - reach), low
            else:
                return high
        raise signals.MeasurementError(f"no threshold at phase {phase:.4f} within {THRESHOLD_RUNS} runs")

    def challenge(self, phase):
        """Try a phase at the worst amplitude so far, and bisect it only when it misses there."""
        phase = round(phase % 1.0, 9) % 1.0
        if self.worst is None:
            self.worst_phase, self.worst = phase, self.threshold(phase, 0.0, self.high)
        elif self.detected.get(phase, math.inf) > self.worst and not self.detects(phase, self.worst):
            self.worst_phase, self.worst = phase, self.threshold(phase, self.worst, self.worst + self.resolution)

    def run(self):
        step = 1.0 / COARSE_PHASES
        latency = self.width >= 1e-9

        # COARSE PHASES
        # The 40 uA run also bounds the phase's bracket from above.
        for index in range(COARSE_PHASES):
            if latency:
                self.detects(index * step, LATENCY_AMP)
            self.challenge(index * step)

        # HILL CLIMB AROUND THE WORST PHASE
        for _ in range(self.climb_steps):
            step /= 2
            centre = self.worst_phase
            for neighbour in (centre - step, centre + step):
                self.challenge(neighbour)

        if latency and self.worst_phase not in self.latency:
            self.detects(self.worst_phase, LATENCY_AMP)
        return self.worst_phase, self.worst

    def worst_latency(self):
        """Worst latency at 40 uA over the phases tried, or None when one of them missed."""
        if not self.latency:
            raise signals.MeasurementError("no latency run")
        if any(cycles is None for cycles in self.latency.values()):
            return None
        return max(self.latency.values())

    def notes(self, scale, unit):
        lines = []
        for phase in sorted(set(self.detected) | set(self.missed)):
            parts = []
            if phase in self.detected:
                parts.append(f"detected at {self.detected[phase] * scale:.2f} {unit}")
            if phase in self.missed:
                parts.append(f"missed at {self.missed[phase] * scale:.2f} {unit}")
            lines.append(f"phase {phase:.4f} of the period: " + ", ".join(parts))
        return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", default="10n")
    args = parser.parse_args()
    width = results.spice_number(args.width)
    picosecond = width < 1e-9
    bench = ChannelBench("picosecond" if picosecond else "mdc", saves=("tripa", "tripb", "alarm", "well"))
    search, _ = bench.search()
    bench.set_codes(search["a"][0], search["b"][0])
    # the 100 ps row is a stretch row, so its sweep climbs one step and resolves 0.015 pC
    sweep = PhaseSweep(bench, width, 6e-3, 1, 1 / 40) if picosecond else PhaseSweep(bench, width, 80e-6)
    phase, worst = sweep.run()
    figures = {"code_a": search["a"][0], "code_b": search["b"][0], "worst_phase": phase, "runs": bench.runs}
    notes = sweep.notes(1e6, "uA")
    if picosecond:
        figures["min_detect_pc"] = worst * width * 1e12
    else:
        figures["min_detect_ua"] = worst * 1e6
        latency = sweep.worst_latency()
        if latency is None:
            missed = sorted(key for key, value in sweep.latency.items() if value is None)
            notes.append(f"40 uA not detected within 2 cycles at phases {missed}; latency printed as 99")
        figures["latency_cycles"] = 99 if latency is None else latency
    report(figures, notes + ["a detection counts only when ALARM rises within two cycles of the pulse start"])


if __name__ == "__main__":
    main()
