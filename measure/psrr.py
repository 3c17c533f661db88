"""Amplifier PSRR from VDD, referred to its differential input, from the AC record."""

import argparse
import os
import sys

import numpy as np

from measure.waves import WaveError, load, print_figures

SIGNALS = ["in_out_re", "in_out_im", "in_diff_re", "in_diff_im",
           "sup_out_re", "sup_out_im", "sup_diff_re", "sup_diff_im"]


def complex_column(waves, name):
    return waves[f"{name}_re"] + 1j * waves[f"{name}_im"]


def psrr(frequency, in_out, in_diff, sup_out, sup_diff, at):
    """A_dm / A_vdd at one frequency, with both gains taken from closed-loop records.

    A_dm is the output over the differential input of the instance driven at its input. In
    the instance driven from VDD (1 V), the output less A_dm times its own differential input
    is the part that VDD causes directly, A_vdd.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise WaveError("the PSRR record needs rising frequencies")
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveError("the PSRR frequency lies outside the record")
    if np.any(in_diff == 0):
        raise WaveError("the input instance has no differential input")
    a_dm = in_out / in_diff
    a_vdd = sup_out - a_dm * sup_diff
    if np.any(a_vdd == 0):
        raise WaveError("the supply gain is zero")
    log_frequency = np.log(frequency)
    dm = float(np.interp(np.log(at), log_frequency, np.abs(a_dm)))
    vdd = float(np.interp(np.log(at), log_frequency, np.abs(a_vdd)))
    return {"psrr_db": 20.0 * np.log10(dm / vdd), "adm_db": 20.0 * np.log10(dm),
            "avdd_db": 20.0 * np.log10(vdd)}


def figures(path, at):
    frequency, waves = load(path, SIGNALS)
    return psrr(frequency, complex_column(waves, "in_out"), complex_column(waves, "in_diff"),
                complex_column(waves, "sup_out"), complex_column(waves, "sup_diff"), at)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.psrr")
    parser.add_argument("--file", default=None, help="AC table, default $SIGNOFF_DIR/psrr.dat")
    parser.add_argument("--at", type=float, default=1e5, help="frequency (Hz)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "psrr.dat")
    return print_figures("measure.psrr", lambda: figures(path, args.at))


if __name__ == "__main__":
    sys.exit(main())
