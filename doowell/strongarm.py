"""Trip point of latch A over the codes that the guard figures need, with latch B at its final code beside it."""
from . import signals
from .bench import GUARD, PERIOD, ChannelBench, decision_after, decision_edge, report

DESIGN_LSB_MV = 6.4
SPAN = 6  # trip codes c0 - 6 to c0 + 6 for the guard's slope
WINDOW = 2  # codes each side of a guard slope's least-squares fit
SWEEP_SLOPE_MV = 1.0  # a cycle, so each trip point is read within 1 mV
FINE_SLOPE_MV = 0.25
NEIGHBOUR_SLOPE_MV = 0.5
MARGIN_CYCLES = 1.0  # of its ramp below the predicted trip point where a code's ramp starts
EARLY_MARGIN_MV = 1.0


def crossing(run, resistance, offsets, code_a, code_b, predicted_mv, slope_mv, force=None, early=None):
    """Trip point of latch A in mV at one pair of codes, read on a ramp that starts just below the prediction.

    With force, latch A's output latch is forced to a trip (True) or a quiet decision (False)
    before each decision that the ramp reads. With early, a list, each decision between a code
    change and the first steady read that tripped below the trip point adds its place after the
    change.
    """
    changed = False
    for latch, code in (("a", code_a), ("b", code_b)):
        if run.codes[latch] != code:
            run.set_code(latch, code, run.next_code_time(latch))
            changed = True
    first = max(run.first_steady("a"), run.next_decision("a") + 2)
    run.move_current(predicted_mv - MARGIN_CYCLES * slope_mv, decision_edge("a", first) - PERIOD, resistance)
    if force is not None:
        run.force(force, first)
    rising = not run.decision("a", first)
    trip = run.ramp("a", first, resistance, slope_mv, offsets, rising=rising, force=force).levels["a"]
    if early is not None and changed:
        after = decision_after("a", max(run.changed.values()))
        for n in range(after, first):
            level = 1e3 * run.well("a", n) - offsets["a"]
            if run.decision("a", n) and level < trip - EARLY_MARGIN_MV:
                early.append(n - after)
    return trip


def main():
    bench = ChannelBench("strongarm", saves=("tripa", "tripb", "well"))
    resistance = bench.well_resistance()
    search, run = bench.search()
    code_b = search["b"][0]
    balance = search["a"][1]
    if balance is None or code_b is None:
        raise SystemExit("the trim search found no trip code")
    offsets = run.rest_offsets()

    # TRIP POINT OVER THE CODES
    # Upwards from the lowest code, each code's ramp starting just below the step that the one before predicts.
    low = max(0, balance - SPAN - WINDOW)
    high = min(31, balance + SPAN + WINDOW + GUARD)
    trips_mv = {}
    early = []
    predicted, step = -(balance - low + 0.5) * DESIGN_LSB_MV, DESIGN_LSB_MV
    for code in range(low, high + 1):
        trips_mv[code] = crossing(run, resistance, offsets, code, code_b, predicted, SWEEP_SLOPE_MV, early=early)
        if code - 1 in trips_mv:
            step = trips_mv[code] - trips_mv[code - 1]
        predicted = trips_mv[code] + step
    # the table goes out first, so a failed figure below still leaves it in the log
    print("trip points, mV: " + " ".join(f"{code}:{value:.2f}" for code, value in sorted(trips_mv.items())), flush=True)
    figures = signals.guard_figures(trips_mv, balance, GUARD, SPAN, WINDOW)

    # OTHER LATCH'S CODE AND FORCED HISTORY
    # Read at latch A's final code; a forced trip before each decision shows any memory of the last one.
    final = min(balance + GUARD, 31)
    quiet = crossing(run, resistance, offsets, final, 0, trips_mv[final], NEIGHBOUR_SLOPE_MV)
    busy = crossing(run, resistance, offsets, final, 31, quiet, NEIGHBOUR_SLOPE_MV)
    after_quiet = crossing(run, resistance, offsets, final, code_b, trips_mv[final], FINE_SLOPE_MV, force=False)
    after_trip = crossing(run, resistance, offsets, final, code_b, after_quiet, FINE_SLOPE_MV, force=True)

    result = {
        "lsb_mv": figures["lsb"],
        "step_balance_mv": figures["step_balance"],
        "step_low_mv": trips_mv[balance - 3] - trips_mv[balance - 4],
        "step_high_mv": trips_mv[balance + 12] - trips_mv[balance + 11],
        "guard_slope_mv": figures["guard_slope"],
        "guard_slope_code": figures["guard_slope_code"],
        "guard_low_mv": figures["guard_low"],
        "guard_high_mv": figures["guard_high"],
        "trip_code": balance,
        "code_b": code_b,
        "neighbour_shift_mv": abs(busy - quiet),
        "trip_neighbour_0_mv": quiet,
        "trip_neighbour_31_mv": busy,
        "hysteresis_mv": abs(after_quiet - after_trip),
        "trip_after_quiet_mv": after_quiet,
        "trip_after_trip_mv": after_trip,
        "cycles": run.reached / PERIOD,
        "early_trips": len(early),
    }
    result.update({f"offset_{code:02d}_mv": value for code, value in sorted(trips_mv.items())})
    report(result, [
        "latch A, well-referred, read on slow well ramps three decisions or more after each code change",
        f"latch B held at its own calibrated code {code_b} while A is measured; lsb_mv is the mean step over the guard above the trip code",
        f"guard_slope_mv is the largest change of the {GUARD}-step sum per code of trip code over codes {balance - SPAN} to {balance + SPAN}",
        "hysteresis_mv is the distance between the trip points after forced quiet decisions and after forced trips, latch B at its final code"])


if __name__ == "__main__":
    main()
