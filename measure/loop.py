"""Phase margin, crossover and feedback factor of the DTS loop from its AC record."""

import argparse
import os
import sys

import numpy as np

from measure.waves import WaveError, load, print_figures

CONFIGURATIONS = {"d1": "pm_d1_deg", "ts": "pm_test_deg"}
SIGNALS = ["t_d1_re", "t_d1_im", "t_ts_re", "t_ts_im", "beta_re", "beta_im", "gain_re", "gain_im"]


def log_interp(frequency, target, values):
    return float(np.interp(np.log(target), np.log(frequency), values))


def lag_degrees(frequency, loop, reference):
    """Phase lag of the loop gain, unwrapped from its value at the reference frequency.

    The lag at the reference is taken in [0, 360), so a loop with negative feedback has a lag
    below 180 there and an inverted loop one of 180 or more.
    """
    lag = -np.degrees(np.unwrap(np.angle(loop)))
    at_reference = log_interp(frequency, reference, lag)
    return lag + (at_reference % 360.0) - at_reference


def margin(frequency, loop, reference):
    """Phase margin, crossover frequency and reference lag of one loop gain record."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise WaveError("the loop record needs at least three rising frequencies")
    if not frequency[0] <= reference < frequency[-1]:
        raise WaveError("the reference frequency lies outside the record")
    if np.any(loop == 0):
        raise WaveError("the loop gain is zero at some frequency")
    decibels = 20.0 * np.log10(np.abs(loop))
    above = frequency > reference
    if log_interp(frequency, reference, decibels) <= 0:
        raise WaveError("the loop gain is below 0 dB at the reference frequency")
    index = np.nonzero(above[1:] & (decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if index.size == 0:
        raise WaveError("the loop gain never falls through 0 dB")
    i = index[0]
    fraction = decibels[i] / (decibels[i] - decibels[i + 1])
    crossover = float(np.exp(np.log(frequency[i]) + fraction * np.log(frequency[i + 1] / frequency[i])))
    lag = lag_degrees(frequency, loop, reference)
    lag_reference = log_interp(frequency, reference, lag)
    # An inverted loop keeps its extra 180 degrees of lag, so its margin comes out negative.
    return 180.0 - log_interp(frequency, crossover, lag), crossover, lag_reference


def figures(path, reference):
    frequency, waves = load(path, SIGNALS)
    result = {}
    crossovers = {}
    for name, label in CONFIGURATIONS.items():
        loop = waves[f"t_{name}_re"] + 1j * waves[f"t_{name}_im"]
        pm, crossover, lag = margin(frequency, loop, reference)
        result[label] = pm
        result[f"lag_ref_{name}_deg"] = lag
        crossovers[name] = crossover
    result["pm_deg"] = min(result[label] for label in CONFIGURATIONS.values())
    result["ugf_mhz"] = 1e-6 * crossovers["d1"]
    result["ugf_test_mhz"] = 1e-6 * crossovers["ts"]
    beta = np.abs(waves["beta_re"] + 1j * waves["beta_im"])
    gain = np.abs(waves["gain_re"] + 1j * waves["gain_im"])
    result["beta"] = log_interp(frequency, reference, beta)
    result["gbw_mhz"] = 1e-6 * reference * log_interp(frequency, reference, gain)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.loop")
    parser.add_argument("--file", default=None, help="AC table, default $SIGNOFF_DIR/loop.dat")
    parser.add_argument("--reference", type=float, default=1e6,
                        help="frequency on the single-pole slope, above the DC paths (Hz)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.dat")
    return print_figures("measure.loop", lambda: figures(path, args.reference))


if __name__ == "__main__":
    sys.exit(main())
