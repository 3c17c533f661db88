"""Waveform reading and edge timing for the channel benches."""

import math
import sys

import numpy as np


class WaveError(Exception):
    pass


def load(path, names):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) and return the named columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveError(f"{path} holds no waveform")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise WaveError(f"{path} has rows of unequal length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} holds a value that is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path} has time running backwards")
    return time, {name: columns[name.lower()] for name in names}


def read_values(path, names=()):
    """'name = value' lines as a dict of finite numbers; every other line, and a missing name, is an error."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        name, equals, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not name.strip() or not math.isfinite(number):
            raise WaveError(f"{path}: cannot read the line '{line}'")
        values[name.strip()] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    return values


def crossings(time, value, level, direction):
    """Interpolated times at which value crosses level, direction 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    return np.interp(instants, time, value)


def settling_time(time, value, start, final_at, tolerance):
    """Time from start until value stays within tolerance of its value at final_at."""
    final = float(np.interp(final_at, time, value))
    window = (time >= start) & (time <= final_at)
    t, v = time[window], value[window]
    if t.size < 2:
        raise WaveError("no samples between the step and the final value")
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise WaveError("the output has not settled by the end of the window")
    # interpolate the band entry between the last outside and first inside sample
    v0, v1 = v[last], v[last + 1]
    edge = final + np.sign(v0 - final) * tolerance
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def settle_profile(time, value, start, final_at, after=(30e-9, 40e-9, 50e-9)):
    """The ring and the error at given times after start, all against the value at final_at.

    The ring is the largest turn back against the step: how far the value falls back from the
    furthest it has gone in the step's direction, whether it had overshot the final value or
    not (0 for a monotonic step). Each error is the value less the final value at that time
    after start, with its sign.
    """
    final = float(np.interp(final_at, time, value))
    if start + max(after) > final_at:
        raise WaveError("the window ends before the last time that the error is read at")
    window = (time >= start) & (time <= final_at)
    t, v = time[window], value[window]
    if t.size < 2:
        raise WaveError("no samples between the step and the final value")
    initial = float(np.interp(start, time, value))
    if initial == final:
        raise WaveError("the value takes no step")
    direction = np.sign(final - initial)
    travel = direction * v
    ring = float((np.maximum.accumulate(travel) - travel).max())
    errors = [float(np.interp(start + delay, time, value)) - final for delay in after]
    return ring, errors


def slewing_interval(time, value, start, end, span=5e-9):
    """Time from start until the slope, taken over span, falls below half of its peak for good.

    The slope over a 5 ns span passes the steady ramp of a slewing output and flattens a step of
    about a nanosecond (charge from a switch edge) to a fifth, so that such a step does not set
    the peak. The span makes the end read up to half a span late.
    """
    if end - start < 4 * span:
        raise WaveError("the window is too short to find a slope")
    grid = np.arange(start, end, span / 20)
    v = np.interp(grid, time, value)
    shift = 10
    slope = np.abs(v[2 * shift:] - v[:-2 * shift]) / span
    centre = grid[shift:-shift]
    peak = slope.max()
    if peak == 0:
        return 0.0
    fast = np.nonzero(slope >= 0.5 * peak)[0]
    return float(centre[fast[-1]] - start)


def print_figures(program, compute):
    """Print each figure as 'name = value', or the error and exit status 1."""
    try:
        result = compute()
    except WaveError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
