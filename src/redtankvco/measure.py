"""Waveform measurements that .meas cannot make: envelopes, t90, settling."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or data file that cannot give the figure asked for."""


# TABLES

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. The first column is the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")

    # ngspice repeats a time point at breakpoints; keep the last sample of each
    keep = np.append(np.diff(scale) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name!r}; have {', '.join(table)}")
    return table[name]


# CROSSINGS AND CYCLES

def _check(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("non-finite sample")
    return t, x


def crossings(t, x, level=0.0, edge="rise"):
    """Times at which x crosses level, linearly interpolated."""
    t, x = _check(t, x)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    below = x < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    x0, x1 = x[index], x[index + 1]
    return t[index] + (level - x0) / (x1 - x0) * (t[index + 1] - t[index])


def frequency(t, x, start, min_cycles=50, stop=np.inf):
    """Mean frequency from rising zero crossings between start and stop, over whole cycles."""
    times = crossings(t, x)
    times = times[(times >= start) & (times <= stop)]
    cycles = len(times) - 1
    if cycles < min_cycles:
        raise MeasureError(f"{max(cycles, 0)} cycles from {start:g} to {stop:g} s, need {min_cycles}")
    return cycles / (times[-1] - times[0])


def trapezoid_error(t, start, stop, f_hz):
    """Fractional frequency error of the trapezoidal rule over the time points from start to stop.

    A step h advances an oscillation's phase by 2 atan(w h / 2) in place of
    w h, so the simulated frequency is low by (w^2 / 12) sum(h^3) / sum(h),
    to first order. The time points must be the simulator's own steps.
    """
    t = np.asarray(t, dtype=float)
    inside = t[(t >= start) & (t <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three time points from {start:g} to {stop:g} s")
    if not (np.isfinite(f_hz) and f_hz > 0):
        raise MeasureError(f"frequency must be positive, not {f_hz!r}")
    steps = np.diff(inside)
    if np.any(steps <= 0):
        raise MeasureError("time points are not increasing")
    omega = 2 * np.pi * f_hz
    return omega ** 2 * np.sum(steps ** 3) / (12 * np.sum(steps))


def corrected_frequency(t, x, start, stop, min_cycles=50):
    """Mean frequency over whole cycles from start to stop, less the trapezoidal rule's error.

    Returns the corrected frequency and the correction as a fraction.
    """
    simulated = frequency(t, x, start, min_cycles=min_cycles, stop=stop)
    error = trapezoid_error(t, start, stop, simulated)
    return simulated / (1 - error), error


def cycle_amplitude(t, x, min_samples=4):
    """Half the peak-to-peak value of each whole cycle, at the cycle's middle.

    Crossings of a signal still at noise level come a few time steps apart.
    Cycles of fewer than min_samples samples are such noise and are left out.
    """
    t, x = _check(t, x)
    edges = crossings(t, x)
    # samples from first[k] up to last[k] lie inside cycle k
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    whole = last - first >= min_samples
    if not np.any(whole):
        raise MeasureError(f"no cycle of {min_samples} or more samples")
    first, last = first[whole], last[whole]
    highs = np.array([x[a:b].max() for a, b in zip(first, last)])
    lows = np.array([x[a:b].min() for a, b in zip(first, last)])
    middles = 0.5 * (edges[:-1][whole] + edges[1:][whole])
    return middles, 0.5 * (highs - lows)


def amplitude(t, x, start, settled_within=0.02, stop=np.inf):
    """Mean cycle amplitude between start and stop; fails if it still drifts.

    The first and second halves of the window must agree within
    settled_within, as a share of the mean.
    """
    middles, amplitudes = cycle_amplitude(t, x)
    window = amplitudes[(middles >= start) & (middles <= stop)]
    if len(window) < 4:
        raise MeasureError(f"{len(window)} cycles from {start:g} to {stop:g} s, need 4")
    half = len(window) // 2
    mean = window.mean()
    drift = abs(window[half:].mean() - window[:half].mean())
    if drift > settled_within * mean:
        raise MeasureError(f"amplitude drifts by {drift / mean:.1%} after {start:g} s")
    return mean


def time_to_fraction(t, x, start, final, fraction=0.9):
    """Time from start until the cycle amplitude reaches and keeps fraction of final."""
    if not final > 0:
        raise MeasureError(f"final amplitude must be positive, not {final:g}")
    middles, amplitudes = cycle_amplitude(t, x)
    after = middles >= start
    middles, amplitudes = middles[after], amplitudes[after]
    low = np.nonzero(amplitudes < fraction * final)[0]
    if len(low) == 0:
        if len(middles) == 0:
            raise MeasureError(f"no cycle after {start:g} s")
        return middles[0] - start
    if low[-1] == len(amplitudes) - 1:
        raise MeasureError(f"amplitude below {fraction:.0%} of {final:g} at the end of the record")
    return middles[low[-1] + 1] - start


def settle_time(t, x, start, tolerance=0.01, final=None, margin=0.05):
    """Time from start until x stays within tolerance of final (default: last sample).

    Settling in the last margin of the record is not trusted, because the
    final value itself may still be moving.
    """
    t, x = _check(t, x)
    if final is None:
        final = x[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so a relative band is empty")
    after = t >= start
    times, values = t[after], x[after]
    if len(times) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasureError("outside the band at the end of the record")
    settled = times[last + 1]
    if settled > t[-1] - margin * (t[-1] - t[0]):
        raise MeasureError("settles only in the last part of the record")
    return settled - start


# STEPPED RUNS

def plateaus(t, x, tolerance=1e-6):
    """(start, stop, level) of each flat stretch of a stepped source, in time order.

    Samples that move by more than tolerance from the one before belong to an
    edge, whatever its slope. A stretch must span two or more samples.
    """
    t, x = _check(t, x)
    flat = np.abs(np.diff(x)) <= tolerance
    result = []
    index = 0
    while index < len(flat):
        if not flat[index]:
            index += 1
            continue
        begin = index
        while index < len(flat) and flat[index]:
            index += 1
        result.append((t[begin], t[index], x[begin]))
    if not result:
        raise MeasureError("no flat stretch in the source")
    return result


def period_average(t, x, period, points=64):
    """x averaged over one period ending at each point of a uniform grid.

    A boxcar of exactly one period removes the fundamental and every
    harmonic of that period, so a node that ripples at 2 f0 reads as its mean.
    """
    t, x = _check(t, x)
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period:g}")
    step = period / points
    grid = np.arange(t[0], t[-1], step)
    if len(grid) <= points:
        raise MeasureError("record shorter than one period")
    resampled = np.interp(grid, t, x)
    sums = np.cumsum(np.insert(resampled, 0, 0.0))
    averaged = (sums[points:] - sums[:-points]) / points
    return grid[points - 1:], averaged


# LIMITS

def peak_difference(a, b):
    """Largest magnitude of a - b over the record."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise MeasureError("signals differ in length or are empty")
    return float(np.max(np.abs(a - b)))


def largest(values):
    """The (name, value) pair with the largest value of a mapping."""
    if not values:
        raise MeasureError("nothing to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]
