"""Well-referred threshold of both latches after the trim search, and at the fixed design code."""
from .bench import ChannelBench, report, steady_trip_points

UNTRIMMED_CODE = 20  # final code of both latches at the typical corner
GUESS_MV = 47.0
WINDOW_MV = 16.0
RESOLUTION_MV = 2.0  # adds about 0.6 mV rms, or 0.04 mV to a sigma of 5 mV
UNTRIMMED_MV = 4.0  # sigma_before_trim is only reported
STEP_MV = 5.5  # trim step near the final code, for the guess at the fixed code


def main():
    bench = ChannelBench("threshold", saves=("tripa", "tripb", "well"))
    search = bench.search()
    resistance = bench.well_resistance()
    (code_a, trip_a, error_a), (code_b, trip_b, error_b) = search["a"], search["b"]

    bench.set_codes(code_a, code_b)
    trimmed = steady_trip_points(bench, resistance, {"a": GUESS_MV, "b": GUESS_MV}, WINDOW_MV, RESOLUTION_MV)

    # latch A alone at the fixed code, to keep the run short, guessed from its trimmed threshold
    bench.set_codes(UNTRIMMED_CODE, UNTRIMMED_CODE)
    shift = (UNTRIMMED_CODE - code_a) * STEP_MV
    untrimmed = steady_trip_points(bench, resistance, {"a": trimmed["a"] + shift},
                                   WINDOW_MV / 2 + abs(shift) / 4, UNTRIMMED_MV)

    trips = [-1 if trip is None else trip for trip in (trip_a, trip_b)]
    report({
        "thresh_mv": trimmed["a"], "thresh_b_mv": trimmed["b"],
        "untrimmed_mv": untrimmed["a"],
        "trip_code_low": min(trips), "trip_code_high": max(trips),
        "code_a": code_a, "code_b": code_b, "cal_err": int(error_a or error_b),
        "well_kohm": resistance * 1e-3, "runs": bench.runs,
    }, ["thresholds are well-referred, from steady decisions of schematic transients; thresh_mv is latch A and thresh_b_mv latch B",
        f"untrimmed_mv is latch A at the fixed code {UNTRIMMED_CODE}"])


if __name__ == "__main__":
    main()
