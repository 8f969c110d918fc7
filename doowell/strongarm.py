"""Trim step and offset of latch A at every code, with the followers as its source and latch B beside it."""
from . import signals
from .bench import ChannelBench, report, trip_point
from .ngspice import SimulationError

DESIGN_LSB_MV = 6.5
BALANCE_CODE = 12
WINDOW_MV = 24.0
STEPS = 5


def offset(bench, resistance, code_a, code_b, guess_mv):
    bench.set_codes(code_a, code_b)
    return trip_point(bench, "a", resistance, guess_mv, WINDOW_MV, STEPS)


def main():
    bench = ChannelBench("strongarm", saves=("tripa", "tripb", "well"))
    search = bench.staircase()
    code_b = search["b"][0]
    trip_code = search["a"][1] if search["a"][1] is not None else BALANCE_CODE
    resistance = bench.well_resistance()

    offsets = {}
    unmeasured = []
    for code in range(32):
        known = sorted(offsets)
        if not known:
            guess = (code - BALANCE_CODE) * DESIGN_LSB_MV
        elif len(known) == 1:
            guess = offsets[known[-1]] + DESIGN_LSB_MV
        else:
            step = offsets[known[-1]] - offsets[known[-2]]
            guess = offsets[known[-1]] + min(max(step, 0.5 * DESIGN_LSB_MV), 3 * DESIGN_LSB_MV)
        try:
            offsets[code] = offset(bench, resistance, code, code_b, guess)
        except SimulationError:
            # the offset grows past the well's range near code 31, and only grows further up
            unmeasured = list(range(code, 32))
            break

    top = min(trip_code + 8, 31)
    lsb = (offsets[top] - offsets[trip_code]) / (top - trip_code)
    final = min(trip_code + 8, 31)
    quiet = offset(bench, resistance, final, 0, offsets[final])
    busy = offset(bench, resistance, final, 31, offsets[final])
    figures = {
        "lsb_mv": lsb,
        "lsb_fit_mv": signals.slope(list(offsets), list(offsets.values())),
        "trip_code": trip_code,
        "neighbour_shift_mv": abs(busy - quiet),
        "trip_neighbour_0_mv": quiet,
        "trip_neighbour_31_mv": busy,
        "runs": bench.runs,
    }
    figures.update({f"offset_{code:02d}_mv": value for code, value in offsets.items()})
    notes = [f"no trip point within the well's range at codes {unmeasured[0]} to 31"] if unmeasured else []
    report(figures, notes + ["latch A, well-referred, schematic; lsb_mv is the mean step over the guard above the trip code",
                     f"latch B held at its own calibrated code {code_b} while A is measured"])


if __name__ == "__main__":
    main()
