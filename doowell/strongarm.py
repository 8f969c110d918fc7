"""Trim step and offset of latch A at every code, with the followers as its source and latch B beside it."""
import numpy as np

from . import signals
from .bench import ChannelBench, report
from .ngspice import SimulationError

DESIGN_LSB_MV = 6.5
BALANCE_CODE = 12
WINDOW_MV = 40.0
STEPS = 8


def offset(bench, resistance, code_a, code_b, guess_mv):
    """Well-referred trip point of latch A by bisection on a steady well current."""
    bench.set_codes(code_a, code_b)
    low, high = guess_mv - WINDOW_MV / 2, guess_mv + WINDOW_MV / 2
    for _ in range(4):
        trip_low, well_low = bench.dc_trip("a", low * 1e-3 / resistance)
        trip_high, well_high = bench.dc_trip("a", high * 1e-3 / resistance)
        if not trip_low and trip_high:
            break
        shift = WINDOW_MV if not trip_high else -WINDOW_MV
        low, high = low + shift, high + shift
    else:
        raise SimulationError(f"no trip point of latch A found near {guess_mv:.1f} mV at code {code_a}")
    for _ in range(STEPS):
        middle = 0.5 * (low + high)
        trip, well = bench.dc_trip("a", middle * 1e-3 / resistance)
        if trip:
            high, well_high = middle, well
        else:
            low, well_low = middle, well
    return 0.5 * (well_low + well_high) * 1e3


def main():
    bench = ChannelBench("strongarm", saves=("tripa", "tripb", "well"))
    search = bench.staircase()
    code_b = search["b"][0]
    trip_code = search["a"][1] if search["a"][1] is not None else BALANCE_CODE
    resistance = bench.well_resistance()

    offsets = {}
    for code in range(32):
        known = sorted(offsets)
        if len(known) >= 2:
            guess = offsets[known[-1]] + signals.slope(known[-2:], [offsets[c] for c in known[-2:]])
        else:
            guess = (code - BALANCE_CODE) * DESIGN_LSB_MV if not known else offsets[known[-1]] + DESIGN_LSB_MV
        offsets[code] = offset(bench, resistance, code, code_b, guess)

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
    report(figures, ["latch A, well-referred, schematic; lsb_mv is the mean step over the guard above the trip code",
                     f"latch B held at its own calibrated code {code_b} while A is measured"])


if __name__ == "__main__":
    main()
