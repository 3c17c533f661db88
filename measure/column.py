"""Column headroom above the bias mirror's saturation limit, from the column bench records."""

import argparse
import os
import sys

import numpy as np

from measure.waves import WaveError, load, sample, print_figures

FULL_SWING = 0.35                  # V, the pixel's full swing


def saturation_limit(column, sunk, drop, reference=1.0):
    """Highest column level below the reference at which the sunk current has fallen by drop."""
    column = np.asarray(column, dtype=float)
    sunk = np.asarray(sunk, dtype=float)
    if column.size < 3 or not np.all(np.diff(column) > 0):
        raise WaveError("the mirror sweep needs rising column levels")
    if not column[0] <= reference <= column[-1]:
        raise WaveError("the mirror sweep does not reach the reference level")
    current = float(np.interp(reference, column, sunk))
    if current <= 0:
        raise WaveError("the mirror sinks no current at the reference level")
    knee = (1.0 - drop) * current
    below = np.nonzero((column <= reference) & (sunk <= knee))[0]
    if below.size == 0:
        raise WaveError("the sunk current never falls by the drop within the sweep")
    i = below[-1]
    if i + 1 >= column.size or sunk[i + 1] <= knee:
        raise WaveError("the sweep has no point above the knee next to it")
    fraction = (knee - sunk[i]) / (sunk[i + 1] - sunk[i])
    return float(column[i] + fraction * (column[i + 1] - column[i])), current


def sweep_average(level, sunk):
    """Sunk current against level from a sweep up and back down, the capacitive part cancelled."""
    level = np.asarray(level, dtype=float)
    sunk = np.asarray(sunk, dtype=float)
    top = int(np.argmax(level))
    up_level, up_sunk = level[:top + 1], sunk[:top + 1]
    down_level, down_sunk = level[top:][::-1], sunk[top:][::-1]
    if up_level.size < 3 or down_level.size < 3:
        raise WaveError("the mirror sweep needs a rising and a falling part")
    if not (np.all(np.diff(up_level) > 0) and np.all(np.diff(down_level) > 0)):
        raise WaveError("the mirror sweep is not monotonic in each direction")
    if down_level[0] > up_level[0] + 1e-3:
        raise WaveError("the mirror sweep does not come back down")
    return up_level, 0.5 * (up_sunk + np.interp(up_level, down_level, down_sunk))


def headroom(col_signal, col_reset, limit):
    swing = col_reset - col_signal
    if swing < FULL_SWING:
        raise WaveError(f"the pixel swings {swing:.3f} V, short of the full {FULL_SWING} V")
    return {"headroom_mv": 1e3 * (col_reset - FULL_SWING - limit), "col_reset_v": col_reset,
            "col_signal_v": col_signal, "swing_v": swing, "limit_v": limit}


def figures(directory, args):
    time, idle = load(os.path.join(directory, "idle.dat"), ["fd"])
    read_time, read = load(os.path.join(directory, "read.dat"), ["col", "fd", "fdidle"])
    _, sweep = load(os.path.join(directory, "sweep.dat"), ["level", "sunk"])
    for name, instant, record in (("idle", args.idle_at, time), ("read", args.reset_at, read_time)):
        if not record[0] <= instant <= record[-1]:
            raise WaveError(f"the {name} record ends before {instant:g} s")
    limit, current = saturation_limit(*sweep_average(sweep["level"], sweep["sunk"]), args.drop)
    col_signal = float(sample(read_time, read["col"], args.signal_at))
    col_reset = float(sample(read_time, read["col"], args.reset_at))
    result = headroom(col_signal, col_reset, limit)
    result["fd_reset_v"] = float(sample(read_time, read["fd"], args.reset_at))
    result["fd_signal_v"] = float(sample(read_time, read["fd"], args.signal_at))
    result["fd_idle_v"] = float(sample(time, idle["fd"], args.idle_at))
    result["fd_idle_end_v"] = float(sample(read_time, read["fdidle"], args.reset_at))
    result["sunk_ua"] = 1e6 * current
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.column")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--signal-at", type=float, required=True, help="signal sample instant (s)")
    parser.add_argument("--reset-at", type=float, required=True, help="reset sample instant (s)")
    parser.add_argument("--idle-at", type=float, required=True, help="idle FD instant (s)")
    parser.add_argument("--drop", type=float, default=0.01, help="current drop that marks the limit")
    args = parser.parse_args(argv)
    return print_figures("measure.column", lambda: figures(args.dir, args))


if __name__ == "__main__":
    sys.exit(main())
