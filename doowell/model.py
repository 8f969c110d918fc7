"""The real-number model of the channel, its parameters from block runs, and its agreement with the
transistors on the minimum detected current."""
import math
import subprocess
from pathlib import Path

import numpy as np

from . import signals
from .bench import (PERIOD, STEADY, ChannelBench, NoTripPoint, code_time, decision_edge, falling_edge,
                    rising_edge, report)
from .icarus import compile_model_bench
from .mdc import PhaseSweep
from .ngspice import SimulationError

MDC_BENCH = "model/mdc_tb.sv"
TAP_OHM = 100.0  # the well model's tap, in series with R_s
WIDTH = 10e-9
DESIGN_LSB_MV = 6.4
SLOPE_MV = 1.0  # well ramp a cycle for the trip points
MARGIN_CYCLES = 1.5  # of the ramp below the predicted trip point where it starts
LOW_MARGIN_MV = 8.0  # a ramp that starts past a latch's trip point starts again this much lower
FIT_LEVEL = 0.6  # the fit's strike peaks at this share of the lower final threshold
FIT_CYCLES = 5  # cycles of the fit's strike runs after the strike starts
WELL_LEAD = 0.1e-9  # INW - INR is read this long before a PHI edge, ahead of the kick
GRID = 0.02e-9  # time step of the fits
BRACKET = 1.1  # transistor bisection bracket around the model's figure, as a factor
MDC_RESOLUTION = 1 / 160  # of the 80 uA upper bound, 0.5 uA
MODEL_TIMEOUT = 600


# STRIKE, WELL AND FOLLOWER EQUATIONS
# The same equations as model/channel.sv, so a fit here gives that model's parameters.
def strike_current(time, amp, start, width):
    """ngspice's EXP(0 amp start width/20 start+width width/20) at the given times."""
    time = np.asarray(time, dtype=float)
    tau = width / 20

    def edge(u):
        return np.where(u > 0, 1 - np.exp(-np.maximum(u, 0) / tau), 0.0)

    return amp * (edge(time - start) - edge(time - start - width))


def chain_response(time, current, resistance, tap, capacitance, tau_f=None):
    """Well voltage and follower state (well-referred) on a uniform time grid, from rest.

    Each step holds the mean of the current at its two ends. Without tau_f the follower state is
    the well voltage itself.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise signals.MeasurementError("time and current must be equal 1-D arrays of two points or more")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise signals.MeasurementError("the chain needs a uniform, rising time grid")
    if min(resistance, capacitance) <= 0 or (tau_f is not None and tau_f <= 0):
        raise signals.MeasurementError("resistance, capacitance and tau_f must be positive")
    step = steps[0]
    share = resistance / (resistance + tap)
    tau_w = (resistance + tap) * capacitance
    mean = 0.5 * (current[1:] + current[:-1])
    well_decay = math.exp(-step / tau_w)
    pw = np.zeros_like(time)
    for index, value in enumerate(mean):
        target = value * (resistance + tap)
        pw[index + 1] = target + (pw[index] - target) * well_decay
    well = share * pw
    if tau_f is None:
        return well, well.copy()
    if abs(tau_f - tau_w) < 1e-6 * tau_w:
        tau_f *= 1 + 1e-6
    lag_decay = math.exp(-step / tau_f)
    lag = np.zeros_like(time)
    for index, value in enumerate(mean):
        end = share * value * (resistance + tap)
        part = (well[index] - end) * tau_w / (tau_w - tau_f)
        lag[index + 1] = end + part * well_decay + (lag[index] - end - part) * lag_decay
    return well, lag


def _minimise(function, low, high, points=40, rounds=40):
    """Argument of the least value of a function over a log-spaced grid, refined by golden section."""
    grid = np.geomspace(low, high, points)
    values = [function(value) for value in grid]
    best = int(np.argmin(values))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(rounds):
        one = right - ratio * (right - left)
        two = left + ratio * (right - left)
        if function(one) < function(two):
            right = two
        else:
            left = one
    return 0.5 * (left + right)


def fit_capacitance(time, well, current, resistance, tap, quiet):
    """Well capacitance whose response to the current best matches the measured well voltage
    over the quiet points (a boolean mask), in a least-squares sense."""
    well = np.asarray(well, dtype=float)
    if not np.any(quiet) or not np.all(np.isfinite(well)):
        raise signals.MeasurementError("no finite well response to fit")

    def residual(capacitance):
        model, _ = chain_response(time, current, resistance, tap, capacitance)
        return float(np.sum((model[quiet] - well[quiet]) ** 2))

    capacitance = _minimise(residual, 0.2e-12, 20e-12)
    if capacitance < 0.25e-12 or capacitance > 16e-12:
        raise signals.MeasurementError(f"well capacitance {capacitance:.3g} F at the end of the fit's range")
    return capacitance


def fit_follower(time, current, resistance, tap, capacitance, sample_times, differential):
    """Gain and lag (s) of the followers from INW - INR at the sampling instants.

    differential holds the strike's part of INW - INR at sample_times. The model's well drives a
    first-order lag, and the gain scales it to the latches' inputs.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if sample_times.shape != differential.shape or len(sample_times) < 3:
        raise signals.MeasurementError("the follower fit needs three samples or more")
    if not np.all(np.isfinite(differential)):
        raise signals.MeasurementError("a sample of INW - INR is not finite")

    def gain_and_error(tau_f):
        _, lag = chain_response(time, current, resistance, tap, capacitance, tau_f)
        shape = np.interp(sample_times, time, lag)
        norm = float(shape @ shape)
        if norm == 0:
            raise signals.MeasurementError("no strike response at the sampling instants")
        gain = float(shape @ differential) / norm
        return gain, float(np.sum((gain * shape - differential) ** 2))

    tau_f = _minimise(lambda value: gain_and_error(value)[1], 0.02e-9, 80e-9)
    gain, _ = gain_and_error(tau_f)
    if tau_f > 60e-9 or gain <= 0:
        raise signals.MeasurementError(f"follower fit failed: gain {gain:.3g}, lag {tau_f:.3g} s")
    return gain, tau_f


def sampling_delay(time, phase, edges, vdd):
    """Median delay from the nominal clock edges to PHI crossing half the supply, rising."""
    rises = signals.crossings(time, phase, vdd / 2, "rise")
    delays = []
    for edge in edges:
        after = rises[(rises > edge - 0.25 * PERIOD) & (rises < edge + 0.25 * PERIOD)]
        if len(after) != 1:
            raise signals.MeasurementError(f"{len(after)} PHI rises near the clock edge at {edge:.4g} s")
        delays.append(after[0] - edge)
    if not delays:
        raise signals.MeasurementError("no clock edge to measure PHI against")
    return float(np.median(delays))


def trip_table(measured, neighbour_codes=()):
    """Trip points of all 32 codes in mV from those measured, as {code: mV}.

    Between measured codes the table is linear, and past both ends it goes on with the mean step
    between the lowest and the highest measured code. Trip points must rise with the code.
    """
    if len(measured) < 2:
        raise signals.MeasurementError("a trip table needs two measured codes or more")
    codes = sorted(measured)
    if any(not 0 <= code <= 31 for code in codes):
        raise signals.MeasurementError("a measured code is outside 0 to 31")
    levels = [float(measured[code]) for code in codes]
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise signals.MeasurementError("measured trip points do not rise with the code")
    step = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    table = {}
    for code in range(32):
        if code < codes[0]:
            table[code] = levels[0] + (code - codes[0]) * step
        elif code > codes[-1]:
            table[code] = levels[-1] + (code - codes[-1]) * step
        else:
            table[code] = float(np.interp(code, codes, levels))
    return table


def write_parameters(path, values, trips_a, trips_b):
    """The model's parameter file: one 'name value' line each, and 'trip_X_mv code value' lines."""
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise signals.MeasurementError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    for name, table in (("trip_a_mv", trips_a), ("trip_b_mv", trips_b)):
        if sorted(table) != list(range(32)):
            raise signals.MeasurementError(f"{name} needs all 32 codes")
        lines += [f"{name} {code} {table[code]:.6f}" for code in range(32)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(text, names):
    """Figures printed as 'name = number' by the model's bench; each name must appear once."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            if name.strip() in figures:
                raise signals.MeasurementError(f"{name.strip()} printed twice")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise signals.MeasurementError(f"unreadable figure: {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise signals.MeasurementError("the model printed no " + ", ".join(missing))
    return figures


def error_pct(model, transistor):
    if not (model > 0 and transistor > 0):
        raise signals.MeasurementError(f"figures must be positive: model {model}, transistors {transistor}")
    return 100.0 * abs(model - transistor) / transistor


def run_model(folder, params, width=WIDTH, high_ua=200.0, phases=100, window=2 * PERIOD, bench=MDC_BENCH):
    """Compiles the model's bench and runs it with a parameter file; returns its printed figures.

    A detection counts when ALARM rises within window of the pulse start.
    """
    folder = Path(folder)
    image = folder / "model_mdc.vvp"
    vvp = compile_model_bench(bench, image, SimulationError)
    result = subprocess.run([vvp, "-n", str(image), f"+params={params}", f"+width_ns={width * 1e9:.6g}",
                             f"+high_ua={high_ua:.6g}", f"+phases={phases}", f"+window_ns={window * 1e9:.6g}"],
                            capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    (folder / "model_mdc.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SimulationError("the model's run failed: " + (result.stdout + result.stderr)[-400:])
    return read_figures(result.stdout, ("code_a", "code_b", "cal_err", "worst_phase", "model_mdc_ua",
                                        "best_mdc_ua", "threshold_a_mv", "threshold_b_mv"))


# BLOCK RUNS ON THE TRANSISTORS
def next_change(run, latch):
    """The first time at which a latch's code can change, after the time reached and its last change."""
    n = 0
    while code_time(latch, n) <= max(run.reached, run.changed[latch]):
        n += 1
    return code_time(latch, n)


def pair_trip_points(run, resistance, offsets, codes, predicted_mv, latches="ab"):
    """Trip points in mV of the latches read on one slow well ramp, at the given codes.

    The well and the followers' lag take a few cycles to follow a move of the current, so a ramp
    that starts below the present level waits three cycles at its start, and one that starts above
    it waits one.
    """
    for latch, code in codes.items():
        if run.codes[latch] != code:
            run.set_code(latch, code, next_change(run, latch))
    start_mv = predicted_mv - MARGIN_CYCLES * SLOPE_MV
    for _ in range(3):
        present_mv = run.current_at(run.reached) * resistance * 1e3
        settle = 3 if start_mv < present_mv else 1
        first = max(max(run.first_steady(latch) for latch in latches), run.next_decision("a") + 1 + settle)
        run.move_current(start_mv, decision_edge("a", first) - settle * PERIOD, resistance)
        # The first read also brings the transient past the move, so the ramp starts from its level.
        tripped = [latch for latch in latches if run.decision(latch, first)]
        if not tripped:
            return run.ramp(latches, first, resistance, SLOPE_MV, offsets).levels
        print(f"codes {codes}: latch {' '.join(tripped)} tripped at the ramp's start, "
              f"{start_mv:.2f} mV; the ramp starts again lower", flush=True)
        start_mv -= LOW_MARGIN_MV
    raise NoTripPoint(f"no ramp started below the trip points at codes {codes}")


def trip_points(run, resistance, offsets, trip_codes, final_codes):
    """Both latches' trip points at their trip codes, the code above, and their final codes, both
    latches at one code.

    Returns ({latch: {code: mV}}, the step in mV a code).
    """
    low = range(min(trip_codes.values()), min(31, max(trip_codes.values()) + 1) + 1)
    high = range(min(final_codes.values()), max(final_codes.values()) + 1)
    measured = {"a": {}, "b": {}}
    step = DESIGN_LSB_MV
    for region in (low, high):
        for code in region:
            if code in measured["a"]:
                continue
            predicted = []
            for latch in "ab":
                known = measured[latch]
                if known:
                    nearest = min(known, key=lambda other: abs(other - code))
                    predicted.append(known[nearest] + (code - nearest) * step)
                else:
                    predicted.append((code - trip_codes[latch] - 0.5) * step)
            levels = pair_trip_points(run, resistance, offsets, {"a": code, "b": code}, min(predicted))
            for latch in "ab":
                measured[latch][code] = levels[latch]
            print(f"code {code}: latch A {levels['a']:.2f} mV, latch B {levels['b']:.2f} mV", flush=True)
            if len(measured["a"]) > 1:
                codes = sorted(measured["a"])
                step = (measured["a"][codes[-1]] - measured["a"][codes[0]]) / (codes[-1] - codes[0])
    return measured, step


def neighbour_moves(run, resistance, offsets, final_codes, measured):
    """Move of each latch's trip point in mV a code of the other latch's code, from the other
    latch at code 0 against the same code as its own."""
    moves = {}
    for latch, other in (("a", "b"), ("b", "a")):
        code = final_codes[latch]
        same = measured[latch][code]
        level = pair_trip_points(run, resistance, offsets, {latch: code, other: 0}, same, latches=latch)[latch]
        moves[latch] = (level - same) / (0 - code)
    return moves


def strike_runs(bench, codes, amp, start):
    """Waveforms of one run without and one with a 10 ns strike, both at the given codes."""
    stop = start + FIT_CYCLES * PERIOD
    waves = {}
    bench.set_codes(codes["a"], codes["b"])
    for label, current in (("rest", 0.0), ("strike", amp)):
        bench.set_well(0.0, current, start, WIDTH)
        bench.set_clear(1.0)
        time = bench.run(stop)
        if time[-1] < stop - 1e-12:
            raise SimulationError(f"the {label} run ended at {time[-1]:.4g} s")
        waves[label] = {node: bench.wave(node) for node in ("time", "well", "xch.inw", "xch.inr",
                                                              "xch.phia", "xch.phib")}
    return waves


def fit_chain(waves, amp, start, resistance, vdd):
    """Well capacitance, follower gain, offset and lag, and sampling delays from the strike runs."""
    rest, struck = waves["rest"], waves["strike"]
    stop = start + FIT_CYCLES * PERIOD - 1e-9
    grid = np.arange(start - 2e-9, stop, GRID)
    current = strike_current(grid, amp, start, WIDTH)

    def on_grid(run, node):
        return np.interp(grid, run["time"], run[node])

    well = on_grid(struck, "well") - on_grid(rest, "well")
    differential = (on_grid(struck, "xch.inw") - on_grid(struck, "xch.inr")
                    - on_grid(rest, "xch.inw") + on_grid(rest, "xch.inr"))

    # PHI edges and the quiet time between them
    first = STEADY
    edges_a = [rising_edge(n) for n in range(first, int((stop - rising_edge(0)) / PERIOD))]
    edges_b = [falling_edge(n) for n in range(first, int((stop - falling_edge(0)) / PERIOD))]
    delay_a = sampling_delay(rest["time"], rest["xch.phia"], edges_a, vdd)
    delay_b = sampling_delay(rest["time"], rest["xch.phib"], edges_b, vdd)
    busy = np.zeros_like(grid, dtype=bool)
    for phase in ("xch.phia", "xch.phib"):
        busy |= on_grid(rest, phase) > 0.1 * vdd
    busy = np.convolve(busy, np.ones(int(2e-9 / GRID)), mode="same") > 0
    capacitance = fit_capacitance(grid, well, current, resistance, TAP_OHM, ~busy)

    # INW - INR just ahead of each PHI edge after the strike starts
    instants = sorted([edge + delay_a for edge in edges_a] + [edge + delay_b for edge in edges_b])
    instants = np.array([instant - WELL_LEAD for instant in instants if start < instant < stop])
    samples = np.interp(instants, grid, differential)
    gain, tau_f = fit_follower(grid, current, resistance, TAP_OHM, capacitance, instants, samples)
    offset = float(np.mean(signals.sample(rest["time"], rest["xch.inw"] - rest["xch.inr"], instants)))
    return {"capacitance": capacitance, "gain": gain, "tau_f": tau_f, "offset": offset,
            "delay_a": delay_a, "delay_b": delay_b}


def main():
    bench = ChannelBench("model", saves=("tripa", "tripb", "alarm", "well", "xch.inw", "xch.inr",
                                         "xch.phia", "xch.phib"))
    folder = bench.env["dir"]
    resistance = bench.well_resistance()

    # TRIM SEARCH AND TRIP POINTS
    search, run = bench.search()
    finals = {latch: search[latch][0] for latch in "ab"}
    trips = {latch: search[latch][1] for latch in "ab"}
    if any(search[latch][2] or trips[latch] is None for latch in "ab"):
        raise SystemExit(f"the trim search ended in error: {search}")
    offsets = run.rest_offsets()
    print(f"search: final codes {finals}, trip codes {trips}, rest offsets {offsets}", flush=True)
    measured, step = trip_points(run, resistance, offsets, trips, finals)
    moves = neighbour_moves(run, resistance, offsets, finals, measured)
    cycles = run.reached / PERIOD

    # WELL AND FOLLOWERS
    lowest = min(measured["a"][finals["a"]], measured["b"][finals["b"]])
    fit_amp = FIT_LEVEL * lowest * 1e-3 / (0.4 * resistance)
    fit_start = falling_edge(STEADY - 1) + 0.3 * PERIOD
    chain = fit_chain(strike_runs(bench, finals, fit_amp, fit_start), fit_amp, fit_start, resistance, bench.vdd)

    # MODEL
    # A slow ramp reaches a latch through the followers' lag, so the level read at the trip is
    # high by the lag times the ramp's rate; the model's trip points leave that out.
    lag_mv = SLOPE_MV * chain["tau_f"] / PERIOD
    tables = {latch: trip_table({code: level - lag_mv for code, level in measured[latch].items()})
              for latch in "ab"}
    values = {
        "well_r_ohm": resistance, "tap_r_ohm": TAP_OHM, "well_c_f": chain["capacitance"],
        "follower_gain": chain["gain"], "follower_offset_v": chain["offset"],
        "follower_tau_ns": chain["tau_f"] * 1e9, "sample_a_ns": chain["delay_a"] * 1e9,
        "sample_b_ns": chain["delay_b"] * 1e9, "neighbour_a_mv": moves["a"], "neighbour_b_mv": moves["b"],
    }
    params = folder / "model.params"
    write_parameters(params, values, tables["a"], tables["b"])
    model = run_model(folder, params)
    model_mdc = model["model_mdc_ua"] * 1e-6

    # TRANSISTORS AT THE MODEL'S WORST PHASE
    bench.set_codes(finals["a"], finals["b"])
    high = max(80e-6, 2 * BRACKET * model_mdc)
    sweep = PhaseSweep(bench, WIDTH, high, resolution=MDC_RESOLUTION * 80e-6 / high)
    transistor_mdc = sweep.threshold(model["worst_phase"], model_mdc / BRACKET, model_mdc * BRACKET)

    notes = sweep.notes(1e6, "uA") + [
        "trip points read on ramps of 1 mV a cycle at codes " + " ".join(
            f"{code}:{measured['a'][code]:.2f}/{measured['b'][code]:.2f}" for code in sorted(measured["a"]))
        + " (latch A/latch B, mV, both latches at the code)",
        f"model parameters in {params}; other codes are interpolated and extrapolated with the mean step",
    ]
    if (model["code_a"], model["code_b"]) != (finals["a"], finals["b"]):
        notes.append(f"the model calibrated to codes {model['code_a']:.0f}/{model['code_b']:.0f}, "
                     f"the transistors to {finals['a']}/{finals['b']}")
    report({
        "error_pct": error_pct(model_mdc, transistor_mdc),
        "model_mdc_ua": model["model_mdc_ua"],
        "transistor_mdc_ua": transistor_mdc * 1e6,
        "worst_phase": model["worst_phase"],
        "model_best_mdc_ua": model["best_mdc_ua"],
        "code_a": finals["a"], "code_b": finals["b"],
        "model_code_a": model["code_a"], "model_code_b": model["code_b"],
        "well_r_kohm": resistance * 1e-3,
        "well_c_pf": chain["capacitance"] * 1e12,
        "well_tau_ns": resistance * chain["capacitance"] * 1e9,
        "follower_gain": chain["gain"],
        "follower_offset_mv": chain["offset"] * 1e3,
        "follower_tau_ns": chain["tau_f"] * 1e9,
        "sample_a_ns": chain["delay_a"] * 1e9,
        "sample_b_ns": chain["delay_b"] * 1e9,
        "threshold_a_mv": model["threshold_a_mv"],
        "threshold_b_mv": model["threshold_b_mv"],
        "step_mv": step,
        "neighbour_a_mv": moves["a"],
        "neighbour_b_mv": moves["b"],
        "search_cycles": cycles,
        "runs": bench.runs,
    }, notes)


if __name__ == "__main__":
    main()
