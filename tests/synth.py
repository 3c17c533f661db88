"""Synthetic bench records with known answers."""

import numpy as np

STEP = 0.1e-9
NAMES = ["time", "col", "bus", "bs", "br", "en", "d1v", "d2v", "vdd", "vref", "vcm", "vtst"]


def record(reads, vdd=1.2, vref=0.2, vcm=0.05, vtst=0.05, gain=2.0, offset=0.0, period=400e-9,
           tau=2e-9, swap_samples=False):
    """Waveforms of consecutive reads; each read is (signal, reset) column levels."""
    time = np.arange(0.0, period * len(reads) + 50e-9, STEP)
    waves = {name: np.zeros_like(time) for name in NAMES[1:]}
    waves["vdd"][:] = vdd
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
        d1 = vref + offset + gain * (reset - signal)
        d2 = vref + offset
        first = window & (time >= t_d1) & (time < t_d1 + 100e-9)
        start = time[first][0]
        waves["bus"][first] = d1 + (bus - d1) * np.exp(-(time[first] - start) / tau)
        second = window & (time >= t_d1 + 100e-9)
        waves["bus"][second] = d2
        bus = d2
        waves["en"][window & (time >= t_d1) & (time < t_d1 + 60e-9)] = vdd
        waves["d1v"][window & (time >= t_d1 + 50e-9) & (time < t_d1 + 60e-9)] = vdd
        waves["d2v"][window & (time >= t_d2 - 10e-9) & (time < t_d2)] = vdd
    return time, waves


def write(path, time, waves, names=NAMES):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in range(time.size):
            values = [time[row]] + [waves[name][row] for name in names[1:]]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
