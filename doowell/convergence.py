"""Latch A's trip point under the benches' numerics against a reference run at tight numerics."""
from .bench import STEADY, ChannelBench, report

CODE = 20  # both latches, near their final codes at every corner
COARSE = (50.0, 2.0)  # mV at the start and mV a cycle
FINE_SLOPE_MV = 0.25
REFERENCE_RELTOL = 1e-5
REFERENCE_STEP = 10e-12


def trip_point(bench, resistance, start_mv, slope_mv, max_step=None):
    """Trip point of latch A in mV on a ramp from a level held steady for four decisions.

    The ramp rises when the fourth decision is quiet and falls when it trips.
    """
    options = {} if max_step is None else {"max_step": max_step}
    run = bench.transient(CODE, CODE, start_mv * 1e-3 / resistance, **options)
    offsets = {"a": 1e3 * run.well("a", STEADY) - start_mv}
    rising = not run.decision("a", STEADY)
    reading = run.ramp("a", STEADY, resistance, slope_mv, offsets, rising=rising)
    return reading.levels["a"], reading.bands["a"]


def main():
    bench = ChannelBench("convergence", saves=("tripa", "tripb", "well"))
    resistance = bench.well_resistance()
    coarse, _ = trip_point(bench, resistance, *COARSE)
    fine, band = trip_point(bench, resistance, coarse, FINE_SLOPE_MV)
    bench.session.command(f"option reltol={REFERENCE_RELTOL:g}")
    reference, reference_band = trip_point(bench, resistance, fine, FINE_SLOPE_MV, REFERENCE_STEP)
    report({
        "reference_error_mv": abs(fine - reference),
        "trip_mv": fine,
        "reference_trip_mv": reference,
        "coarse_trip_mv": coarse,
        "band_mv": band,
        "reference_band_mv": reference_band,
    }, [f"latch A at code {CODE} with latch B at code {CODE}, no mismatch, read on ramps of "
        f"{FINE_SLOPE_MV:g} mV a cycle after four decisions at a steady level",
        f"reference: reltol {REFERENCE_RELTOL:g} and a largest step of {REFERENCE_STEP * 1e12:g} ps; the benches: "
        "gear, reltol 1e-3, trtol 1, a largest step of 0.25 ns, KLU and bypass"])


if __name__ == "__main__":
    main()
