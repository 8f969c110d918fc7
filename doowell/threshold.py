"""Well-referred threshold of both latches after the trim search, and at the fixed design code."""
from .bench import PERIOD, ChannelBench, report

UNTRIMMED_CODE = 20  # final code of both latches at the typical corner
SLOPE_MV = 2.0  # a cycle on the ramp, so each latch reads a level every 2 mV
LEAD = (44.0, 4)  # mV and cycles of the faster ramp from zero, over the code change
UNTRIMMED_SLOPE_MV = 6.0  # sigma_before_trim is only reported


def main():
    bench = ChannelBench("threshold", saves=("tripa", "tripb", "well"))
    resistance = bench.well_resistance()
    search, run = bench.search()
    (code_a, trip_a, error_a), (code_b, trip_b, error_b) = search["a"], search["b"]

    # TRIMMED
    # The well's offset is read at each latch's last search read, with no current since the start.
    offsets = run.rest_offsets()
    settled = max(run.first_steady(latch) for latch in "ab")
    reading = run.ramp("ab", settled, resistance, SLOPE_MV, offsets, lead=LEAD)
    trimmed, last = reading.levels, reading.last

    # A latch that changed during the faster lead is read again on a slow falling ramp.
    coarse = "".join(latch for latch in "ab" if reading.widths[latch] > 1.5 * SLOPE_MV)
    if coarse:
        run.hold_current()
        again = run.ramp(coarse, last + 1, resistance, SLOPE_MV, offsets, rising=False)
        trimmed.update(again.levels)
        last = again.last

    # LATCH A AT THE FIXED CODE
    # The ramp turns at the level reached, down when latch A still trips at the fixed code.
    # Latch B keeps its calibrated code.
    if code_a == UNTRIMMED_CODE:
        untrimmed = trimmed
    else:
        run.hold_current()
        run.set_code("a", UNTRIMMED_CODE, run.next_code_time("a"))
        first = run.first_steady("a")
        rising = not run.decision("a", first)
        untrimmed = run.ramp("a", first, resistance, UNTRIMMED_SLOPE_MV, offsets, rising=rising).levels

    trips = [-1 if trip is None else trip for trip in (trip_a, trip_b)]
    report({
        "thresh_mv": trimmed["a"], "thresh_b_mv": trimmed["b"],
        "untrimmed_mv": untrimmed["a"],
        "trip_code_low": min(trips), "trip_code_high": max(trips),
        "code_a": code_a, "code_b": code_b, "cal_err": int(error_a or error_b),
        "offset_a_mv": offsets["a"], "offset_b_mv": offsets["b"],
        "well_kohm": resistance * 1e-3, "coarse_reads": len(coarse), "cycles": run.reached / PERIOD,
    }, ["thresholds are well-referred, read on a slow well ramp after the calibrator's search in one transient;"
        " thresh_mv is latch A and thresh_b_mv latch B",
        f"untrimmed_mv is latch A at the fixed code {UNTRIMMED_CODE} with latch B at its calibrated code, read on a ramp of "
        f"{UNTRIMMED_SLOPE_MV:g} mV a cycle"])


if __name__ == "__main__":
    main()
