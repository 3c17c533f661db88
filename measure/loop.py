"""Phase margin, crossover and feedback factor of the DTS loop from its AC record of three
injections a configuration."""

import argparse
import os
import sys

import numpy as np

from measure.waves import WaveError, load, print_figures

CONFIGURATIONS = {"d1": "pm_d1_deg", "ts": "pm_test_deg"}
RUNS = ("b", "p", "n")
NODES = ("bus", "p", "n")


def signals(configurations):
    """Column names of the record: each configuration's three runs (current injected at BUS,
    at island P, at island N), each with its bus and island voltages."""
    return [f"{c}_{run}_{node}_{part}" for c in configurations for run in RUNS for node in NODES
            for part in ("re", "im")]


def return_ratio(bus_run, p_run, n_run):
    """Return ratio of the DTS loop, its feedback factor and the amplifier's gain.

    Each run is a (bus, p, n) triple of complex voltages. The run injected at BUS gives the
    network's transfer from the bus to the islands, bp = p / bus and bn = n / bus. The runs
    injected at the islands carry no current at BUS, so there bus = ap p + an n, and the two
    solve for the amplifier's partial gains ap and an. The loop product is ap bp + an bn and
    the return ratio t is its negative, so negative feedback gives t > 0 at low frequency.
    """
    bus_b, p_b, n_b = (np.asarray(v, dtype=complex) for v in bus_run)
    bus_1, p_1, n_1 = (np.asarray(v, dtype=complex) for v in p_run)
    bus_2, p_2, n_2 = (np.asarray(v, dtype=complex) for v in n_run)
    if np.any(bus_b == 0):
        raise WaveError("the run injected at BUS has no bus voltage")
    determinant = p_1 * n_2 - n_1 * p_2
    if np.any(np.abs(determinant) <= 1e-12 * np.abs(p_1 * n_2)):
        raise WaveError("the two island runs do not tell P from N")
    ap = (bus_1 * n_2 - n_1 * bus_2) / determinant
    an = (p_1 * bus_2 - bus_1 * p_2) / determinant
    bp = p_b / bus_b
    bn = n_b / bus_b
    return -(ap * bp + an * bn), bn - bp, 0.5 * (ap - an)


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


def figures(path, reference, configurations=tuple(CONFIGURATIONS)):
    frequency, waves = load(path, signals(configurations))

    def run(configuration, injection):
        return tuple(waves[f"{configuration}_{injection}_{node}_re"]
                     + 1j * waves[f"{configuration}_{injection}_{node}_im"] for node in NODES)

    result = {}
    crossovers = {}
    for name in configurations:
        label = CONFIGURATIONS[name]
        loop, beta, gain = return_ratio(*(run(name, injection) for injection in RUNS))
        pm, crossover, lag = margin(frequency, loop, reference)
        result[label] = pm
        result[f"lag_ref_{name}_deg"] = lag
        crossovers[name] = crossover
        if name == configurations[0]:
            result["beta"] = log_interp(frequency, reference, np.abs(beta))
            result["gbw_mhz"] = 1e-6 * reference * log_interp(frequency, reference, np.abs(gain))
            result["lowgain_db"] = 20.0 * np.log10(np.abs(loop[0]))
    result["pm_deg"] = min(result[CONFIGURATIONS[name]] for name in configurations)
    result["ugf_mhz"] = 1e-6 * crossovers[configurations[0]]
    if "ts" in crossovers:
        result["ugf_test_mhz"] = 1e-6 * crossovers["ts"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.loop")
    parser.add_argument("--file", default=None, help="AC table, default $SIGNOFF_DIR/loop.dat")
    parser.add_argument("--reference", type=float, default=1e6,
                        help="frequency on the single-pole slope, above the DC paths (Hz)")
    parser.add_argument("--configurations", default="d1,ts",
                        help="comma-separated configurations in the record, the first one D1")
    args = parser.parse_args(argv)
    configurations = tuple(args.configurations.split(","))
    unknown = [name for name in configurations if name not in CONFIGURATIONS]
    if unknown:
        parser.error(f"unknown configuration {', '.join(unknown)}")
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.dat")
    return print_figures("measure.loop", lambda: figures(path, args.reference, configurations))


if __name__ == "__main__":
    sys.exit(main())
