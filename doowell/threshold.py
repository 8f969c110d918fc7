"""Well-referred threshold of both latches after the trim search, and at the fixed design code."""
from . import signals
from .bench import ChannelBench, report

UNTRIMMED_CODE = 20  # final code of both latches at the typical corner
RAMP_READS = 48
RAMP_LOW_MV = 12.0
RAMP_HIGH_MV = 115.0


def thresholds(bench, resistance, code_a, code_b):
    bench.set_codes(code_a, code_b)
    levels = bench.ramp(RAMP_LOW_MV * 1e-3 / resistance, RAMP_HIGH_MV * 1e-3 / resistance, RAMP_READS)
    return {latch: 1e3 * signals.staircase_threshold(*levels[latch]) for latch in "ab"}


def main():
    bench = ChannelBench("threshold")
    search = bench.staircase()
    resistance = bench.well_resistance()
    (code_a, trip_a, error_a), (code_b, trip_b, error_b) = search["a"], search["b"]
    trimmed = thresholds(bench, resistance, code_a, code_b)
    untrimmed = thresholds(bench, resistance, UNTRIMMED_CODE, UNTRIMMED_CODE)
    trips = [-1 if trip is None else trip for trip in (trip_a, trip_b)]
    report({
        "thresh_mv": trimmed["a"], "thresh_b_mv": trimmed["b"],
        "untrimmed_mv": untrimmed["a"], "untrimmed_b_mv": untrimmed["b"],
        "trip_code_low": min(trips), "trip_code_high": max(trips),
        "code_a": code_a, "code_b": code_b, "cal_err": int(error_a or error_b),
        "well_kohm": resistance * 1e-3, "runs": bench.runs,
    }, ["thresholds are well-referred, from schematic transients; thresh_mv is latch A and thresh_b_mv latch B",
        f"untrimmed thresholds at the fixed code {UNTRIMMED_CODE}"])


if __name__ == "__main__":
    main()
