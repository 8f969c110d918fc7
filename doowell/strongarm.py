"""Trip point of latch A at every code, with the followers as its source and latch B at its final code beside it."""
from . import signals
from .bench import GUARD, ChannelBench, NoTripPoint, report, steady_trip_points

DESIGN_LSB_MV = 6.5
SPAN = 6  # trip codes c0 - 6 to c0 + 6 for the guard's slope
FINE_MV = 1.0  # resolution over the codes that the guard figures read, which fit five codes
COARSE_MV = 4.0
NEIGHBOUR_MV = 0.25


def trip_point(bench, resistance, code_a, code_b, guess_mv, window_mv, resolution_mv):
    bench.set_codes(code_a, code_b)
    return steady_trip_points(bench, resistance, {"a": guess_mv}, window_mv, resolution_mv)["a"]


def predict(offsets, code, share):
    """Guess and window for the next trip point, from the two nearest codes already measured.

    The window is a share of the last step, since the step grows with the distance from the balance.
    """
    near = sorted(offsets, key=lambda known: abs(known - code))[:2]
    if len(near) == 1:
        return offsets[near[0]] + (code - near[0]) * DESIGN_LSB_MV, 2 * DESIGN_LSB_MV
    first, second = near
    step = (offsets[first] - offsets[second]) / (first - second)
    return offsets[first] + step * (code - first), max(2.0, share * abs(step))


def main():
    bench = ChannelBench("strongarm", saves=("tripa", "tripb", "well"))
    search = bench.search()
    code_b = search["b"][0]
    balance = search["a"][1]
    if balance is None or code_b is None:
        raise SystemExit("the trim search found no trip code")
    resistance = bench.well_resistance()

    # TRIP POINT AT EVERY CODE
    # Upwards from the balance first, then downwards, so each guess comes from its neighbours.
    fine = range(balance - SPAN - 2, balance + SPAN + GUARD + 3)
    offsets = {}
    unmeasured = []
    for code in list(range(balance, 32)) + list(range(balance - 1, -1, -1)):
        resolution, share = (FINE_MV, 0.3) if code in fine else (COARSE_MV, 0.6)
        guess, window = predict(offsets, code, share) if offsets else (0.0, 2 * DESIGN_LSB_MV)
        try:
            offsets[code] = trip_point(bench, resistance, code, code_b, guess, window, resolution)
        except NoTripPoint:
            unmeasured.append(code)
    # the table goes out first, so a failed figure below still leaves it in the log
    print("trip points, mV: " + " ".join(f"{code}:{value:.2f}" for code, value in sorted(offsets.items())), flush=True)
    figures = signals.guard_figures(offsets, balance, GUARD, SPAN)

    # OTHER LATCH'S CODE
    final = min(balance + GUARD, 31)
    quiet = trip_point(bench, resistance, final, 0, offsets[final], 2.0, NEIGHBOUR_MV)
    busy = trip_point(bench, resistance, final, 31, quiet, 2.0, NEIGHBOUR_MV)

    result = {
        "lsb_mv": figures["lsb"],
        "step_balance_mv": figures["step_balance"],
        "step_low_mv": offsets[balance - 3] - offsets[balance - 4],
        "step_high_mv": offsets[balance + 12] - offsets[balance + 11],
        "guard_slope_mv": figures["guard_slope"],
        "guard_slope_code": figures["guard_slope_code"],
        "guard_low_mv": figures["guard_low"],
        "guard_high_mv": figures["guard_high"],
        "trip_code": balance,
        "code_b": code_b,
        "neighbour_shift_mv": abs(busy - quiet),
        "trip_neighbour_0_mv": quiet,
        "trip_neighbour_31_mv": busy,
        "runs": bench.runs,
    }
    result.update({f"offset_{code:02d}_mv": value for code, value in sorted(offsets.items())})
    notes = [f"no trip point found at codes {sorted(unmeasured)}"] if unmeasured else []
    report(result, notes + [
        "latch A, well-referred, from steady decisions (the fourth after the operating point) of schematic transients",
        f"latch B held at its own calibrated code {code_b} while A is measured; lsb_mv is the mean step over the guard above the trip code",
        f"guard_slope_mv is the largest change of the {GUARD}-step sum per code of trip code over codes {balance - SPAN} to {balance + SPAN}"])


if __name__ == "__main__":
    main()
