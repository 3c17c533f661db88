"""Supply power and the largest hv gate voltage of a whole-channel read."""

import numpy as np

from measure.waves import WaveError, load

SUPPLIES = ["p_vdda", "p_vddd", "p_vddpixa", "p_vgha", "p_vghb"]
HV_GATES = ["hv_reset", "hv_sel", "hv_pre", "hv_shs", "hv_shr", "hv_xbar", "hv_sb", "hv_ccen"]


def average(time, value, start):
    """Time average of value from start to the end of the record (trapezoids)."""
    window = time >= start
    t, v = time[window], value[window]
    if t.size < 2 or t[-1] <= t[0]:
        raise WaveError("the record has no span to average over")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def power_figures(path, args):
    time, waves = load(path, SUPPLIES + HV_GATES)
    figures = {}
    total = 0.0
    for name in SUPPLIES:
        value = average(time, waves[name], args.average_from)
        figures[f"{name[2:]}_uw"] = 1e6 * value
        total += value
    figures["power_uw"] = 1e6 * total
    figures["hv_gate_max_v"] = max(float(np.max(waves[name])) for name in HV_GATES)
    return figures
