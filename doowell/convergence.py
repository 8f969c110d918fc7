"""Latch A's trip point under the benches' numerics against a reference run at tight numerics."""
from .bench import STEADY, ChannelBench, NoTripPoint, report

CODE = 20  # both latches, near their final codes at every corner
COARSE = (50.0, 2.0)  # mV at the start and mV a cycle
FINE_SLOPE_MV = 0.25
FINE_BELOW_MV = 1.5  # under the coarse reading, which lies within 1 mV of the trip point
LOWER_MV = 2.0  # a ramp that trips at its start begins again this much lower
STARTS = 3
REFERENCE_RELTOL = 1e-5
REFERENCE_STEP = 10e-12


def trip_point(bench, resistance, start_mv, slope_mv, max_step=None, starts=STARTS):
    """Trip point of latch A in mV on a rising ramp from a level held steady for four decisions.

    Every reading rises, since a latch with hysteresis reads lower on a falling ramp. A start that
    already trips is lowered and the transient run again.
    """
    options = {} if max_step is None else {"max_step": max_step}
    for attempt in range(starts):
        level = start_mv - attempt * LOWER_MV
        run = bench.transient(CODE, CODE, level * 1e-3 / resistance, **options)
        if run.decision("a", STEADY):
            continue
        offsets = {"a": 1e3 * run.well("a", STEADY) - level}
        reading = run.ramp("a", STEADY, resistance, slope_mv, offsets)
        return reading.levels["a"], reading.bands["a"]
    raise NoTripPoint(f"latch A trips at every start from {start_mv:.2f} mV down to {level:.2f} mV")


def main():
    bench = ChannelBench("convergence", saves=("tripa", "tripb", "well"))
    resistance = bench.well_resistance()
    coarse, _ = trip_point(bench, resistance, *COARSE)
    # both fine ramps start from the same level, since a reading moves by up to 0.5 mV with its start at tt
    start = coarse - FINE_BELOW_MV
    fine, band = trip_point(bench, resistance, start, FINE_SLOPE_MV)
    bench.session.command(f"option reltol={REFERENCE_RELTOL:g}")
    reference, reference_band = trip_point(bench, resistance, start, FINE_SLOPE_MV, REFERENCE_STEP)
    report({
        "reference_error_mv": abs(fine - reference),
        "trip_mv": fine,
        "reference_trip_mv": reference,
        "coarse_trip_mv": coarse,
        "band_mv": band,
        "reference_band_mv": reference_band,
    }, [f"latch A at code {CODE} with latch B at code {CODE}, no mismatch, read on rising ramps of "
        f"{FINE_SLOPE_MV:g} mV a cycle after four decisions at a steady level",
        f"reference: reltol {REFERENCE_RELTOL:g} and a largest step of {REFERENCE_STEP * 1e12:g} ps; the benches: "
        "gear, reltol 5e-4, trtol 1.5, a largest step of 0.25 ns, KLU and bypass"])


if __name__ == "__main__":
    main()
