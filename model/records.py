import argparse
import os
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq

from model import channel, predict
from model.params import ParameterError, load, values

EDGE = 0.15          # output range inset from the rails, as the INL row sets it (V)


def parameters_of(path, recorded="model/recorded.toml"):
    return load(recorded, path)


def input_for(c, amplifier, level, vref, vcm):
    """Input VR - VS that puts D1 at a level."""
    guess = (level - vref) / channel.ideal_gain(c)
    return brentq(lambda v: channel.output(c, amplifier, v, vref, vcm) - level, guess - 0.02, guess + 0.02,
                  xtol=1e-9)


def transfer(parameters, points=61):
    """Model's D1 - D2 and D1 over the input range that takes D1 from 0.15 V to VDD - 0.15 V."""
    c = channel.capacitors(parameters)
    amplifier = channel.amplifier(parameters)
    p = values(parameters, ["vref", "vcm", "vdd"])
    low = input_for(c, amplifier, EDGE, p["vref"], p["vcm"])
    high = input_for(c, amplifier, p["vdd"] - EDGE, p["vref"], p["vcm"])
    inputs = np.linspace(low, high, points)
    d2 = channel.output(c, amplifier, 0.0, p["vref"], p["vcm"])
    d1 = np.array([channel.output(c, amplifier, v, p["vref"], p["vcm"]) for v in inputs])
    return inputs, d1 - d2, d1


def inl(inputs, outputs):
    """Largest distance from the least-squares line, percent of the output span, and the residuals."""
    slope, intercept = np.polyfit(inputs, outputs, 1)
    residual = outputs - (slope * inputs + intercept)
    return 100.0 * float(np.max(np.abs(residual))) / float(np.ptp(outputs)), slope, residual


def column_map(parameters):
    """Each column's gain and offset, drawn as the model's FPN figures draw them."""
    p = values(parameters, predict.SCALARS)
    c = channel.capacitors(parameters)
    amplifier = channel.amplifier(parameters)
    gain = amplifier.gain_at(p["vref"] + 0.35)
    sigma = channel.unit_sigma(p["unit_mismatch_pct_um"], p["unit_area_um2"])
    units = {name: int(p[f"{name}_units"]) for name in ("cs", "cr", "cf", "cfp")}
    return channel.columns(c, gain, units, sigma, p["offset_mean_v"], p["offset_sigma_v"],
                           int(p["columns"]), int(p["column_seed"]))


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"


def plot_linearity(curves, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, (inputs, residual, span) in curves.items():
        axis.plot(1e3 * inputs, 100.0 * residual / span, label=corner)
    axis.set_xlabel("input VR - VS (mV)")
    axis.set_ylabel("distance from best-fit line (% FS)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)


def plot_columns(gains, offsets, level, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    index = np.arange(gains.size)
    dark = offsets - offsets.mean()
    full = offsets + gains * level
    axis.plot(index, 1e3 * dark, ".", markersize=3, label="dark")
    axis.plot(index, 1e3 * (full - full.mean()), ".", markersize=3, label=f"input {1e3 * level:.0f} mV")
    axis.set_xlabel("column")
    axis.set_ylabel("D1 - D2 less the column mean (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)


def run_linearity(runs, picture):
    """runs: {corner: parameter file}."""
    curves = {}
    print("| corner | INL (% FS) | gain | D1 range (V) |")
    print("|---|---|---|---|")
    for corner, path in runs.items():
        inputs, outputs, d1 = transfer(parameters_of(path))
        value, slope, residual = inl(inputs, outputs)
        curves[corner] = (inputs, residual, float(np.ptp(outputs)))
        print(f"| {corner} | {value:.4f} | {slope:.5f} | {d1.min():.3f} to {d1.max():.3f} |")
    if picture:
        plot_linearity(curves, picture, f"model.records linearity, commit {commit()}, "
                                        "parameters from the extracted core")


def run_fpn(runs, picture, picture_corner):
    print("| corner | FPN dark (mV) | FPN at 0.35 V (mV) | gain spread (%) | temporal noise, input (uV) |")
    print("|---|---|---|---|---|")
    for corner, path in runs.items():
        parameters = parameters_of(path)
        gains, offsets = column_map(parameters)
        level = values(parameters, ["full_scale_input_v"])["full_scale_input_v"]
        figures = predict.figures(parameters, 0.04, 0.28)
        print(f"| {corner} | {1e3 * channel.fixed_pattern(gains, offsets, 0.0):.3f} | "
              f"{1e3 * channel.fixed_pattern(gains, offsets, level):.3f} | "
              f"{100 * np.std(gains) / np.mean(gains):.4f} | {figures['temporal_uv']:.0f} |")
        if picture and corner == picture_corner:
            plot_columns(gains, offsets, level, picture, f"model.records fpn, {corner}, commit {commit()}, "
                                                        "parameters from the extracted core")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.records")
    parser.add_argument("record", choices=["linearity", "fpn"])
    parser.add_argument("runs", nargs="+", help="CORNER:PATH of each corner's measured.toml")
    parser.add_argument("--picture", default=None, help="PNG to write")
    parser.add_argument("--picture-corner", default="typ")
    args = parser.parse_args(argv)
    runs = {}
    for run in args.runs:
        corner, _, path = run.partition(":")
        if not os.path.exists(path):
            print(f"model.records: {path} is missing; run the model bench at {corner} first", file=sys.stderr)
            return 1
        runs[corner] = path
    try:
        if args.record == "linearity":
            run_linearity(runs, args.picture)
        else:
            run_fpn(runs, args.picture, args.picture_corner)
    except ParameterError as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
