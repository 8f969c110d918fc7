"""Guard over the well-referred noise, an estimate from .noise of the front end with the latches at rest."""
import math
import os

from .bench import GUARD, ChannelBench, report, steady_trip_points

BOLTZMANN = 1.380649e-23
LOW_CODE = 12
RESOLUTION_MV = 1.0


def trip_point(bench, resistance, code_a, code_b, guess_mv, window_mv):
    """Latch A's trip point in mV from steady decisions at fixed codes."""
    bench.set_codes(code_a, code_b)
    return steady_trip_points(bench, resistance, {"a": guess_mv}, window_mv, RESOLUTION_MV)["a"]


def total(bench, command):
    """onoise_total of a .noise analysis, read from its print."""
    bench.session.command(command)
    for line in bench.session.command("print onoise_total"):
        words = line.split()
        if len(words) == 3 and words[0] == "onoise_total" and words[1] == "=":
            return float(words[2])
    raise RuntimeError("no onoise_total after .noise")


def follower_gain(bench):
    """Small-signal gain from the well to INW - INR, from two steady well currents."""
    levels = []
    for current in (0.0, 5e-6):
        bench.set_well(current)
        bench.run(2e-9)
        well = bench.wave("well")[-1]
        difference = bench.wave("xch.inw")[-1] - bench.wave("xch.inr")[-1]
        levels.append((well, difference))
    (well0, out0), (well1, out1) = levels
    return (out1 - out0) / (well1 - well0)


def resistor_noise_ratio(bench, resistance):
    """Noise density at the well from 1 kHz to 10 kHz, far below the well's pole, over sqrt(4kTR)."""
    density = total(bench, "noise v(well) vddf lin 10 1k 10k") / math.sqrt(9e3)
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    return density / math.sqrt(4 * BOLTZMANN * temperature * resistance)


def main():
    bench = ChannelBench("noise", saves=("tripa", "tripb", "well", "xch.inw", "xch.inr"))
    gain = follower_gain(bench)
    resistance = bench.well_resistance()
    low = trip_point(bench, resistance, LOW_CODE, LOW_CODE + GUARD, 0.0, 16.0)
    high = trip_point(bench, resistance, LOW_CODE + GUARD, LOW_CODE + GUARD, GUARD * 6.5, 16.0)
    guard_mv = high - low
    # .noise needs ngspice's default solver, so the transients above run with KLU and the noise on
    # a copy of the deck without it, at the same codes and an idle well
    bench.load("noise_sparse", "sparse")
    bench.set_codes(LOW_CODE + GUARD, LOW_CODE + GUARD)
    bench.set_well()
    bench.session.command("delete all")  # the deck's .save list leaves .noise nothing to write
    output_rms = total(bench, "noise v(xch.inw,xch.inr) vddf dec 20 1k 10g")
    well_rms_mv = output_rms / abs(gain) * 1e3
    resistor = resistor_noise_ratio(bench, resistance)
    report({
        "guard_ratio": guard_mv / well_rms_mv,
        "guard_mv": guard_mv,
        "noise_rms_uv": well_rms_mv * 1e3,
        "follower_gain": gain,
        "rs_noise_ratio": resistor,
        "runs": bench.runs,
    }, ["estimate from .noise: INW - INR from 1 kHz to 10 GHz at the operating point with the clock stopped low,",
        "referred to the well by the follower gain; the latch's own noise during integration is not in this figure",
        "rs_noise_ratio is the well's noise density from 1 kHz to 10 kHz over sqrt(4kTR) of the sampling resistor, near 1 when res_high_po is noisy"])


if __name__ == "__main__":
    main()
