"""Minimum detected current of a well pulse, worst over its phase against the clock, and the alarm latency."""
import argparse

from . import results, signals
from .bench import PERIOD, ChannelBench, report, rising_edge

COARSE_PHASES = 8
COARSE_STEPS = 4
FINE_STEPS = 6
LATENCY_AMP = 40e-6


def sweep(bench, width, high):
    """Bisection at each phase; returns the detected amplitude and the latency at 40 uA per phase."""
    latency = {}

    def threshold(phase, steps):
        start = rising_edge(2) + phase * PERIOD

        def detects(amp):
            cycles = bench.strike(amp, start, width)
            if abs(amp - LATENCY_AMP) < 1e-12:
                latency[phase] = cycles
            return cycles is not None

        found = signals.bisect(detects, 0.0, high, steps)
        if phase not in latency and abs(width - 10e-9) < 1e-15:
            cycles = bench.strike(LATENCY_AMP, start, width)
            latency[phase] = cycles
        return found

    amplitude = {}
    for index in range(COARSE_PHASES):
        amplitude[index / COARSE_PHASES] = threshold(index / COARSE_PHASES, COARSE_STEPS)
    worst_phase, _ = signals.worst(amplitude)
    step = 1.0 / COARSE_PHASES
    before = amplitude[(worst_phase - step) % 1.0]
    after = amplitude[(worst_phase + step) % 1.0]
    toward = 1 if after >= before else -1
    for offset in (-step / 2, step / 2, toward * step / 4):
        phase = (worst_phase + offset) % 1.0
        amplitude[phase] = threshold(phase, FINE_STEPS)
    return amplitude, latency


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", default="10n")
    args = parser.parse_args()
    width = results.spice_number(args.width)
    picosecond = width < 1e-9
    bench = ChannelBench("picosecond" if picosecond else "mdc", saves=("tripa", "tripb", "alarm", "well"))
    search = bench.staircase()
    bench.set_codes(search["a"][0], search["b"][0])
    high = 6e-3 if picosecond else 80e-6
    amplitude, latency = sweep(bench, width, high)
    phase, worst = signals.worst(amplitude)
    figures = {"code_a": search["a"][0], "code_b": search["b"][0], "worst_phase": phase, "runs": bench.runs}
    notes = [f"phase {key:.4f} of the period: {value * 1e6:.2f} uA" for key, value in sorted(amplitude.items())]
    if picosecond:
        figures["min_detect_pc"] = worst * width * 1e12
    else:
        figures["min_detect_ua"] = worst * 1e6
        missed = [key for key, value in latency.items() if value is None]
        if missed:
            notes.append(f"40 uA not detected within 3 cycles at phases {missed}; latency printed as 99")
        figures["latency_cycles"] = 99 if missed else max(latency.values())
    report(figures, notes)


if __name__ == "__main__":
    main()
