"""Figures of the channel bench, from the waveforms that its deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

from . import results, signals

DECK = Path(__file__).resolve().parent.parent / "benches" / "channel.spice"
TRIMS = {latch: [f"v(trim{latch}{bit})" for bit in range(5)] for latch in "ab"}
VECTORS = ["time", "v(rst_n)", "v(en)", "v(tripa)", "v(tripb)", "v(alarm)", "v(clr)", "v(cal_done)",
           "v(cal_err)", "v(xch.inw)", "v(xch.inr)", "i(vdd)"] + TRIMS["a"] + TRIMS["b"]
IDLE_CYCLES = 100
WAKE_SETTLE_CYCLES = 8


def schedule(path=DECK):
    params = results.deck_params(path)
    names = ("tper", "tfirst", "trel", "tidle", "tstrike", "tenlow", "tenhigh", "tstop")
    return {name: results.param(params, name) for name in names}


def decision_reads(columns, latch, start, stop, plan, vdd):
    """Levels of one latch's TRIP over its decisions between two times."""
    period = plan["tper"]
    offset = plan["tfirst"] + (0.0 if latch == "a" else period / 2)
    first = int(np.ceil((start - offset) / period))
    at = offset + period * np.arange(first, first + int(round((stop - start) / period)))
    at = at[(at >= start) & (at < stop)] + 0.45 * period
    return signals.logic(columns["time"], columns[f"v(trip{latch})"], at, vdd)


def code_at(columns, latch, at, vdd):
    """A latch's trim code on the calibrator's pins at a time."""
    bits = [signals.logic(columns["time"], columns[node], [at], vdd)[0] for node in TRIMS[latch]]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def rises(columns, node, start, stop, vdd):
    times = signals.crossings(columns["time"], columns[node], vdd / 2, "rise")
    return int(np.count_nonzero((times >= start) & (times < stop)))


def figures(columns, plan, vdd):
    time = columns["time"]
    period = plan["tper"]
    level = lambda node, at: bool(signals.logic(time, columns[node], [at], vdd)[0])
    out = {}

    # CALIBRATION
    # A co-simulation that failed to load leaves every output low, so CLR must be high in reset.
    held_in_reset = level("v(clr)", plan["trel"] - period / 2)
    done = signals.first_crossing(time, columns["v(cal_done)"], vdd / 2, "rise", after=plan["trel"])
    calibrated = done is not None and done < plan["tidle"]
    error = calibrated and level("v(cal_err)", done + period / 4)
    out["cal_cycles"] = (done - plan["trel"]) / period if done is not None else (plan["tstop"] - plan["trel"]) / period
    out["cal_err"] = int(error)
    for latch in "ab":
        out[f"code_{latch}"] = code_at(columns, latch, done + period, vdd) if done is not None else -1

    # The deck ends a run two cycles after CAL_ERR rises, and such a run is read no further.
    if time[-1] < plan["tstop"] - period:
        if not level("v(cal_err)", time[-1]):
            raise results.ResultError(f"the run ended at {time[-1]:.4g} s with CAL_ERR low")
        out["cal_err"] = 1
        out["works"] = 0
        return out

    # IDLE
    idle_end = plan["tidle"] + IDLE_CYCLES * period
    trips = sum(int(decision_reads(columns, latch, plan["tidle"], idle_end, plan, vdd).sum()) for latch in "ab")
    alarm_rises = rises(columns, "v(alarm)", plan["tidle"], idle_end, vdd) + int(level("v(alarm)", plan["tidle"]))
    out["idle_alarms"] = max(trips, alarm_rises)
    out["power_uw"] = -vdd * signals.average(time, columns["i(vdd)"], plan["tidle"], idle_end) * 1e6

    # STRIKE
    quiet = not level("v(alarm)", plan["tstrike"])
    alarm = signals.first_crossing(time, columns["v(alarm)"], vdd / 2, "rise", after=plan["tstrike"])
    latency = (alarm - plan["tstrike"]) / period if alarm is not None else np.inf
    caught = quiet and latency <= 2
    out["strike_latency_cycles"] = latency if np.isfinite(latency) else -1

    # WAKE FROM EN LOW
    held = level("v(clr)", plan["tenlow"] + period) and not level("v(alarm)", plan["tenhigh"])
    released = signals.first_crossing(time, columns["v(clr)"], vdd / 2, "fall", after=plan["tenhigh"])
    if released is None or not held:
        out["wake_alarms"] = 1
        out["wake_cleared"] = 0
    else:
        out["wake_cleared"] = 1
        out["wake_alarms"] = rises(columns, "v(alarm)", released, plan["tstop"], vdd) + int(level("v(alarm)", released + period / 4))
        out["wake_release_cycles"] = (released - plan["tenhigh"]) / period

    # FOLLOWER OUTPUTS DURING CALIBRATION
    window = (time > plan["trel"]) & (time < plan["tidle"])
    difference = columns["v(xch.inw)"][window] - columns["v(xch.inr)"][window]
    out["cal_input_spread_mv"] = float(np.ptp(difference) * 1e3)

    out["works"] = int(held_in_reset and calibrated and not error and out["idle_alarms"] == 0 and caught)
    return out


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = results.read_wrdata(directory / "channel.dat", VECTORS)
    # the schedule of the deck that ran, which a variant deck may have moved
    out = figures(columns, schedule(directory / "run.sp"), vdd)
    if "idle_alarms" not in out:
        print("the run ended two cycles after a calibration error, so only the calibration is reported")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
