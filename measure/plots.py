"""Datasheet plots drawn from the run folders of the channel benches."""

import argparse
import os
import sys

import numpy as np

from measure import loop, noise, reads
from measure.waves import WaveError, load, read_values

# worst of each plotted figure: the post figure that ranks the corners, and its sense
WORST = {
    "transfer": ("inl_pct", max),
    "settling": ("d1_ns", max),
    "noise": ("input_uv", max),
    "density": ("input_uv", max),
    "loop": ("pm_deg", min),
}

NOISE_TERMS = [
    ("cs_sampling_uv", "CS sampling"),
    ("cr_sampling_uv", "CR sampling"),
    ("d1_reset_uv", "D1 island reset"),
    ("d2_reset_uv", "D2 island reset"),
    ("amplifier_slots_uv", "amplifier, both slots"),
]
AMPLIFIER_GROUPS = ["pair", "sinks", "loads", "output", "bias", "switches", "other"]
SCHEMATIC = "build/dts_core.spice"


def read_figures(path):
    """The 'name = value' lines of a post log, every other line being an error."""
    figures = read_values(path)
    if not figures:
        raise WaveError(f"{path} holds no figures")
    return figures


def worst_corner(bench_dir, figure, pick):
    """Corner folder whose post log holds the worst value of figure, with that value."""
    try:
        corners = sorted(entry for entry in os.listdir(bench_dir)
                         if os.path.isdir(os.path.join(bench_dir, entry)))
    except OSError as error:
        raise WaveError(f"cannot list {bench_dir}: {error}") from error
    if not corners:
        raise WaveError(f"{bench_dir} holds no corner runs")
    values = {}
    for corner in corners:
        figures = read_figures(os.path.join(bench_dir, corner, "post.log"))
        if figure not in figures:
            raise WaveError(f"{bench_dir}/{corner} prints no {figure}")
        values[corner] = figures[figure]
    corner = pick(values, key=values.get)
    return corner, values[corner]


# DATA

def transfer_data(run):
    time, waves = load(os.path.join(run, "reads.dat"), reads.SIGNALS)
    used = reads.extract(time, waves)[1:]
    order = np.argsort([r.input for r in used])
    x = np.array([used[i].input for i in order])
    y = np.array([used[i].output for i in order])
    slope, intercept, residual = reads.fit(x, y)
    return x, y, slope, intercept, 100.0 * residual / np.ptp(y)


def settling_data(run):
    time, waves = load(os.path.join(run, "reads.dat"), reads.SIGNALS)
    read = reads.extract(time, waves)[-1]
    window = (time >= read.start - 10e-9) & (time <= read.end)
    final = float(np.interp(read.end, time, waves["bus"]))
    return (time[window] - read.start, waves["bus"][window], final,
            1e-3 * abs(read.output), read.end - read.start)


def loop_data(run):
    frequency, waves = load(os.path.join(run, "loop.dat"),
                            loop.signals(tuple(loop.CONFIGURATIONS)))
    result = {}
    for name in loop.CONFIGURATIONS:
        runs = [tuple(waves[f"{name}_{injection}_{node}_re"] + 1j * waves[f"{name}_{injection}_{node}_im"]
                      for node in loop.NODES) for injection in loop.RUNS]
        gain, _, _ = loop.return_ratio(*runs)
        result[name] = gain
    return frequency, result


def noise_data(run):
    figures = read_figures(os.path.join(run, "post.log"))
    missing = [name for name, _ in NOISE_TERMS if name not in figures]
    missing += [f"amp_{group}_uv" for group in AMPLIFIER_GROUPS if f"amp_{group}_uv" not in figures]
    if "input_uv" not in figures:
        missing.append("input_uv")
    if missing:
        raise WaveError(f"{run} lacks {', '.join(missing)}")
    terms = [(label, figures[name]) for name, label in NOISE_TERMS]
    groups = [(group, figures[f"amp_{group}_uv"]) for group in AMPLIFIER_GROUPS]
    return terms, groups, figures["input_uv"]


def density_data(run, schematic=SCHEMATIC):
    """Sweep, bus density in total and by group (V/rtHz), the charge-to-bus response and the strobe gap."""
    kv = noise.read_kv(os.path.join(run, "noise.kv"))
    names = noise.core_names(run, schematic, "dts_core")
    frequency, total, named = noise.slot_spectra(run, kv, f"{noise.CHANNEL}.xcore", names)
    groups = {group: sum((named.get(name, 0.0) for name in members), np.zeros_like(frequency))
              for group, members in noise.GROUPS.items()}
    groups["other"] = np.maximum(total - sum(groups.values()), 0.0)
    response_frequency, columns = load(os.path.join(run, "transfer.dat"), ["transfer"])
    if np.any(response_frequency <= 0) or np.any(columns["transfer"] <= 0):
        raise WaveError(f"{run}/transfer.dat holds a frequency or response that is not positive")
    figures = read_figures(os.path.join(run, "post.log"))
    if "strobe_gap_ns" not in figures:
        raise WaveError(f"{run} prints no strobe_gap_ns")
    densities = {group: np.sqrt(power) for group, power in groups.items()}
    return (frequency, np.sqrt(total), densities, response_frequency, columns["transfer"],
            1e-9 * figures["strobe_gap_ns"])


# PLOTS

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    fig, axes = pyplot.subplots(rows, 1, figsize=(6.4, 2.4 + 2.0 * rows), squeeze=False)
    return fig, axes[:, 0]


def finish(fig, out, caption):
    fig.text(0.01, 0.005, caption, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


def plot_transfer(run, out, caption):
    x, y, slope, intercept, inl = transfer_data(run)
    fig, (top, bottom) = figure(2)
    line = np.linspace(x.min(), x.max(), 50)
    top.plot(1e3 * line, slope * line + intercept, color="0.6", lw=1, label=f"fit, gain {slope:.4f}")
    top.plot(1e3 * x, y, "o", ms=4, label="reads")
    top.set_xlabel("column reset minus signal (mV)")
    top.set_ylabel("D1 - D2 (V)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(1e3 * x, inl, "o-", ms=4)
    bottom.axhline(0, color="0.6", lw=0.8)
    bottom.set_xlabel("column reset minus signal (mV)")
    bottom.set_ylabel("INL (% of span)")
    bottom.grid(alpha=0.3)
    finish(fig, out, caption)


def plot_settling(run, out, caption):
    t, bus, final, band, window = settling_data(run)
    fig, (top, bottom) = figure(2)
    top.plot(1e9 * t, bus)
    top.axvline(0, color="0.6", lw=0.8, ls="--")
    top.set_xlabel("time from EN rising (ns)")
    top.set_ylabel("BUS (V)")
    top.grid(alpha=0.3)
    error = np.abs(bus - final)
    shown = t >= 0
    bottom.semilogy(1e9 * t[shown], np.maximum(1e3 * error[shown], 1e-4))
    bottom.axhline(1e3 * band, color="C3", lw=0.8, label="0.1 % of the step")
    bottom.set_xlim(0, 1e9 * window)
    bottom.set_xlabel("time from EN rising (ns)")
    bottom.set_ylabel("|BUS - final| (mV)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3, which="both")
    finish(fig, out, caption)


def plot_loop(run, out, caption):
    frequency, gains = loop_data(run)
    fig, (top, bottom) = figure(2)
    labels = {"d1": "D1 configuration", "ts": "test configuration"}
    for name, gain in gains.items():
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=labels.get(name, name))
        lag = loop.lag_degrees(frequency, gain, 1e6)
        bottom.semilogx(frequency, 180.0 - lag, label=labels.get(name, name))
    top.axhline(0, color="0.6", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3, which="both")
    bottom.axhline(60, color="C3", lw=0.8, ls="--")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("180 - phase lag (deg)")
    bottom.set_ylim(-90, 200)
    bottom.grid(alpha=0.3, which="both")
    finish(fig, out, caption)


def plot_noise(run, out, caption):
    terms, groups, total = noise_data(run)
    fig, (top, bottom) = figure(2)
    names = [label for label, _ in terms] + ["total"]
    values = [value for _, value in terms] + [total]
    top.barh(names[::-1], values[::-1], color=["C3"] + ["C0"] * len(terms))
    top.axvline(300, color="0.3", lw=0.8, ls="--")
    top.set_xlabel("input-referred noise (uV rms)")
    bottom.barh([name for name, _ in groups][::-1], [value for _, value in groups][::-1], color="C1")
    bottom.set_xlabel("amplifier share by device group, input-referred (uV rms)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, axis="x")
    finish(fig, out, caption)


def plot_density(run, out, caption, schematic=SCHEMATIC):
    frequency, total, groups, response_frequency, response, gap = density_data(run, schematic)
    fig, (top, bottom) = figure(2)
    top.loglog(frequency, 1e9 * total, color="k", lw=1.5, label="total")
    for index, (group, density) in enumerate(groups.items()):
        shown = density > 0
        if np.any(shown):
            top.loglog(frequency[shown], 1e9 * density[shown], lw=1, color=f"C{index}", label=group)
    top.set_ylim(bottom=max(1e-3, 1e-6 * 1e9 * total.max()))
    top.set_ylabel("bus noise (nV/rtHz)")
    top.legend(fontsize=7, ncol=2, loc="upper right")
    bottom.loglog(response_frequency, 1e-12 * response)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("charge to bus (mV/fC)")
    for axis in (top, bottom):
        axis.axvline(1 / gap, color="0.4", lw=0.8, ls="--")
        axis.axvline(0.5 / gap, color="0.4", lw=0.8, ls=":")
        axis.grid(alpha=0.3, which="both")
    bottom.sharex(top)
    top.set_title(f"transfer state; dashed at 1/dt, dotted at 1/(2 dt), dt = {1e9 * gap:.0f} ns",
                  fontsize=8)
    finish(fig, out, caption)


PLOTS = {"transfer": (plot_transfer, "inl"), "settling": (plot_settling, "settle"),
         "loop": (plot_loop, "loop"), "noise": (plot_noise, "noise"),
         "density": (plot_density, "noise")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("--run", required=True, help="spec folder of a signoff run")
    parser.add_argument("--label", required=True, help="the run, as the caption names it")
    parser.add_argument("--out", required=True, help="PNG file")
    parser.add_argument("--schematic", default=SCHEMATIC,
                        help="schematic netlist that names the core's devices (density)")
    args = parser.parse_args(argv)
    draw, bench = PLOTS[args.plot]
    options = {"schematic": args.schematic} if args.plot == "density" else {}
    try:
        figure_name, pick = WORST[args.plot]
        corner, value = worst_corner(os.path.join(args.run, bench), figure_name, pick)
        caption = (f"measure.plots {args.plot}: bench {bench}, worst corner {corner} "
                   f"({figure_name} = {value:.4g}), {args.label}")
        draw(os.path.join(args.run, bench, corner), args.out, caption, **options)
    except WaveError as error:
        print(f"measure.plots: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {bench} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
