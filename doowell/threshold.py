"""Well-referred threshold of both latches after the trim search, and at the fixed design code."""
from .bench import ChannelBench, report, trip_point

UNTRIMMED_CODE = 20  # final code of both latches at the typical corner
GUESS_MV = 50.0


def thresholds(bench, resistance, code_a, code_b, latches="ab"):
    bench.set_codes(code_a, code_b)
    return {latch: trip_point(bench, latch, resistance, GUESS_MV, window_mv=32.0, steps=5) for latch in latches}


def main():
    bench = ChannelBench("threshold", saves=("tripa", "tripb", "well"))
    search = bench.staircase()
    resistance = bench.well_resistance()
    (code_a, trip_a, error_a), (code_b, trip_b, error_b) = search["a"], search["b"]
    trimmed = thresholds(bench, resistance, code_a, code_b)
    # latch A alone at the fixed code, to keep the run short
    untrimmed = thresholds(bench, resistance, UNTRIMMED_CODE, UNTRIMMED_CODE, "a")
    trips = [-1 if trip is None else trip for trip in (trip_a, trip_b)]
    report({
        "thresh_mv": trimmed["a"], "thresh_b_mv": trimmed["b"],
        "untrimmed_mv": untrimmed["a"],
        "trip_code_low": min(trips), "trip_code_high": max(trips),
        "code_a": code_a, "code_b": code_b, "cal_err": int(error_a or error_b),
        "well_kohm": resistance * 1e-3, "runs": bench.runs,
    }, ["thresholds are well-referred, from schematic transients; thresh_mv is latch A and thresh_b_mv latch B",
        f"untrimmed_mv is latch A at the fixed code {UNTRIMMED_CODE}"])


if __name__ == "__main__":
    main()
