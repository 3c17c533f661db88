"""Capacitance of the released islands P and N from the core bench's AC record of two injections."""

import argparse
import os
import sys

import numpy as np

from measure.waves import WaveError, load, print_figures

RUNS = ("p", "n")
NODES = ("p", "n")


def signals():
    """Column names of the record: the P and N voltages of the run injected at P and of the
    run injected at N, real and imaginary parts."""
    return [f"{run}_{node}_{part}" for run in RUNS for node in NODES for part in ("re", "im")]


def capacitances(frequency, p_run, n_run):
    """Capacitance of each island with both islands moving together, in farads.

    The two runs are the columns of the islands' impedance matrix, and its inverse is their
    admittance matrix. A row sum is the current an island takes when P and N move by the same
    voltage, as the loop keeps them in a read. It leaves out the coupling between the islands
    and every term of the amplifier that follows P - N, such as the Miller charge of the input
    pair, which differs between its two folding nodes.
    """
    frequency = np.asarray(frequency, dtype=float)
    p_p, n_p = (np.asarray(v, dtype=complex) for v in p_run)
    p_n, n_n = (np.asarray(v, dtype=complex) for v in n_run)
    determinant = p_p * n_n - p_n * n_p
    if np.any(np.abs(determinant) <= 1e-12 * np.abs(p_p * n_n)):
        raise WaveError("the two island runs do not tell P from N")
    omega = 2 * np.pi * frequency
    island_p = np.imag((n_n - p_n) / determinant) / omega
    island_n = np.imag((p_p - n_p) / determinant) / omega
    return island_p, island_n


def figures(path, reference):
    frequency, waves = load(path, signals())
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise WaveError("the island record needs at least two rising frequencies")
    if not frequency[0] <= reference <= frequency[-1]:
        raise WaveError("the reference frequency lies outside the record")

    def run(injection):
        return tuple(waves[f"{injection}_{node}_re"] + 1j * waves[f"{injection}_{node}_im"]
                     for node in NODES)

    island_p, island_n = capacitances(frequency, run("p"), run("n"))
    at = {}
    for name, value in (("p", island_p), ("n", island_n)):
        at[name] = float(np.interp(np.log(reference), np.log(frequency), value))
        if not at[name] > 0:
            raise WaveError(f"island {name.upper()} is not capacitive at the reference frequency")
    return {
        "island_p_ff": 1e15 * at["p"],
        "island_n_ff": 1e15 * at["n"],
        "island_diff_ff": 1e15 * (at["p"] - at["n"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.island")
    parser.add_argument("--file", default=None, help="AC table, default $SIGNOFF_DIR/island.dat")
    parser.add_argument("--reference", type=float, default=1e6,
                        help="frequency above the DC paths and below the switches' poles (Hz)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "island.dat")
    return print_figures("measure.island", lambda: figures(path, args.reference))


if __name__ == "__main__":
    sys.exit(main())
