"""Synthetic bench records with known answers."""

import numpy as np

STEP = 0.1e-9
NAMES = ["time", "col", "bus", "bs", "br", "en", "d1v", "d2v", "vdd", "vref", "vcm", "vtst"]


def record(reads, vdd=1.2, vref=0.2, vcm=0.05, vtst=0.05, gain=2.0, offset=0.0, period=400e-9,
           tau=2e-9, swap_samples=False, hold_d1=5e-9, hold_d2=5e-9, step=None, residual=0.0):
    """Waveforms of consecutive reads; each read is (signal, reset) column levels.

    Each D1 strobe comes 50 ns after its enable rises, and each enable falls hold_d1 or hold_d2
    after its strobe. step is (instant, height) of a 1 ns supply step. residual is added to
    every D1 and to no D2.
    """
    time = np.arange(0.0, period * len(reads) + 50e-9, STEP)
    waves = {name: np.zeros_like(time) for name in NAMES[1:]}
    waves["vdd"][:] = vdd
    if step is not None:
        instant, height = step
        waves["vdd"] += height * np.clip((time - instant) / 1e-9, 0.0, 1.0)
    waves["vref"][:] = vref
    waves["vcm"][:] = vcm
    waves["vtst"][:] = vtst
    bus = vref + offset
    waves["bus"][:] = bus
    for index, (signal, reset) in enumerate(reads):
        base = index * period
        t_signal, t_reset = base + 100e-9, base + 200e-9
        if swap_samples:
            t_signal, t_reset = t_reset, t_signal
        t_d1 = base + 250e-9
        t_d2 = base + 390e-9
        window = (time >= base) & (time < base + period)
        waves["col"][window & (time < base + 150e-9)] = signal
        waves["col"][window & (time >= base + 150e-9)] = reset
        waves["bs"][window & (time < t_signal)] = vdd
        waves["br"][window & (time < t_reset)] = vdd
        d1 = vref + offset + gain * (reset - signal) + (residual[index] if np.ndim(residual) else residual)
        d2 = vref + offset
        first = window & (time >= t_d1) & (time < t_d1 + 100e-9)
        start = time[first][0]
        waves["bus"][first] = d1 + (bus - d1) * np.exp(-(time[first] - start) / tau)
        second = window & (time >= t_d1 + 100e-9)
        waves["bus"][second] = d2
        bus = d2
        waves["en"][window & (time >= t_d1) & (time < t_d1 + 50e-9 + hold_d1)] = vdd
        waves["en"][window & (time >= t_d2 - 70e-9) & (time < t_d2 + hold_d2)] = vdd
        waves["d1v"][window & (time >= t_d1 + 40e-9) & (time < t_d1 + 50e-9)] = vdd
        waves["d2v"][window & (time >= t_d2 - 10e-9) & (time < t_d2)] = vdd
    return time, waves


def write(path, time, waves, names=NAMES):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in range(time.size):
            values = [time[row]] + [waves[name][row] for name in names[1:]]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")


def write_table(path, scale, columns, scale_name="time"):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) of named real columns."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join([scale_name] + names) + "\n")
        for row in range(len(scale)):
            values = [scale[row]] + [columns[name][row] for name in names]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")
