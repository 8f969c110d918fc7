"""Measurements on simulated waveforms."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level on the given edge."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge="rise", after=None):
    """First crossing at or after a time, or None."""
    times = crossings(time, value, level, edge)
    if after is not None:
        times = times[times >= after]
    return float(times[0]) if len(times) else None


def sample(time, value, at):
    """Value at the given times, linearly interpolated; times outside the waveform fail."""
    time, value = _check(time, value)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError("sample time outside the simulated interval")
    return np.interp(at, time, value)


def logic(time, value, at, vdd):
    """Logic levels at the given times; a level between 30% and 70% of the supply fails."""
    levels = sample(time, value, at)
    undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(undecided):
        raise MeasurementError(f"logic level undecided at {at[np.argmax(undecided)]:.4g} s")
    return levels > 0.5 * vdd


def average(time, value, start, stop):
    """Time average of a waveform over an interval."""
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging interval outside the simulated interval")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def worst(values, key=max):
    """The worst of named values as (name, value); max picks the largest."""
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    name = key(values, key=lambda item: values[item])
    return name, values[name]


def bisect(detects, low, high, steps):
    """Smallest amplitude that detects, by bisection; detects(low) must be false and detects(high) true."""
    if not low < high or steps < 1:
        raise MeasurementError("bisection needs low < high and one step or more")
    if not detects(high):
        raise MeasurementError(f"not detected at the upper bound {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if detects(middle):
            high = middle
        else:
            low = middle
    return high


def slope(x, y):
    """Least-squares slope of y over x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2 or np.ptp(x) == 0:
        raise MeasurementError("a slope needs two distinct points or more")
    return float(np.polyfit(x, y, 1)[0])


def guard_figures(trip_points, balance, guard=8, span=6, window=2):
    """Trim figures from the trip point in mV at each code, around the balance code.

    lsb is the mean step over the guard above the balance. The guard sum S(c) is the trip point at
    c + guard less the one at c, and guard_slope is the largest change of S per code of trip code
    over balance - span to balance + span, each a least-squares slope over the codes within window
    of it, since a single trip point carries about half a millivolt of simulation noise.
    """
    low, high = balance - span - window, balance + span + window
    needed = range(low, high + guard + 1)
    missing = [code for code in needed if code not in trip_points]
    if missing:
        raise MeasurementError(f"no trip point at codes {missing[0]} to {missing[-1]}")
    level = {code: float(trip_points[code]) for code in needed}
    if np.any(np.diff([level[code] for code in needed]) <= 0):
        raise MeasurementError("trip points do not rise with the code")
    total = {code: level[code + guard] - level[code] for code in range(low, high + 1)}
    slopes = {}
    for code in range(balance - span, balance + span + 1):
        near = range(code - window, code + window + 1)
        slopes[code] = slope(list(near), [total[other] for other in near])
    steepest = max(slopes, key=lambda code: abs(slopes[code]))
    return {
        "lsb": (level[balance + guard] - level[balance]) / guard,
        "step_balance": level[balance + 1] - level[balance],
        "guard_slope": abs(slopes[steepest]),
        "guard_slope_code": steepest,
        "guard_low": total[balance - span],
        "guard_high": total[balance + span],
    }
