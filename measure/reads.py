"""Figures of the whole-channel benches from their sampled waveforms."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from measure.power import power_figures
from measure.waves import (WaveError, crossings, load, print_figures, sample, settle_profile, settling_time,
                           slewing_interval)

SIGNALS = ["col", "bus", "bs", "br", "en", "d1v", "d2v", "vdd", "vref", "vcm", "vtst"]


@dataclass
class Read:
    signal: float   # column level at the signal sample instant
    reset: float    # column level at the reset sample instant
    d1: float
    d2: float
    start: float    # D1 slot start (enable edge)
    end: float      # D1 strobe
    d2_strobe: float
    d1_hold: float  # strobe to the fall of the enable that it strobes, D1 slot
    d2_hold: float  # the same for the D2 slot
    reset_sample: float
    vtst: float
    vcm: float
    vref: float
    vdd: float

    @property
    def input(self):
        return self.reset - self.signal

    @property
    def output(self):
        return self.d1 - self.d2


def hold(strobe, rises, falls):
    """Time from a strobe to the fall of the enable pulse that holds it (negative if it fell first)."""
    rise = rises[rises < strobe]
    if rise.size == 0:
        raise WaveError("a strobe comes before any enable")
    fall = falls[falls > rise[-1]]
    if fall.size == 0:
        raise WaveError("an enable pulse never falls")
    return float(fall[0] - strobe)


def extract(time, waves):
    """One Read for each D1 strobe, paired with the samples and the D2 strobe that belong to it."""
    logic = 0.5 * float(np.median(waves["vdd"]))
    signal_edges = crossings(time, waves["bs"], logic, "fall")
    reset_edges = crossings(time, waves["br"], logic, "fall")
    enable_edges = crossings(time, waves["en"], logic, "rise")
    enable_falls = crossings(time, waves["en"], logic, "fall")
    d1_edges = crossings(time, waves["d1v"], logic, "fall")
    d2_edges = crossings(time, waves["d2v"], logic, "fall")
    if d1_edges.size == 0:
        raise WaveError("no D1 strobe in the record")
    reads = []
    for index, strobe in enumerate(d1_edges):
        following = d1_edges[index + 1] if index + 1 < d1_edges.size else np.inf
        d2 = d2_edges[(d2_edges > strobe) & (d2_edges < following)]
        signal = signal_edges[signal_edges < strobe]
        reset = reset_edges[reset_edges < strobe]
        enable = enable_edges[enable_edges < strobe]
        if d2.size == 0 or signal.size == 0 or reset.size == 0 or enable.size == 0:
            raise WaveError(f"read {index} lacks a sample, an enable or its D2 strobe")
        if signal[-1] > reset[-1] + 1e-12:
            raise WaveError(f"read {index} has its signal sample after its reset sample")
        values = {name: float(sample(time, waves[name], strobe)) for name in ("vtst", "vcm", "vref", "vdd")}
        reads.append(Read(
            signal=float(sample(time, waves["col"], signal[-1])),
            reset=float(sample(time, waves["col"], reset[-1])),
            d1=float(sample(time, waves["bus"], strobe)),
            d2=float(sample(time, waves["bus"], d2[0])),
            start=float(enable[-1]),
            end=float(strobe),
            d2_strobe=float(d2[0]),
            d1_hold=hold(strobe, enable_edges, enable_falls),
            d2_hold=hold(d2[0], enable_edges, enable_falls),
            reset_sample=float(reset[-1]),
            **values,
        ))
    return reads


def fit(x, y):
    """Least-squares line through the points, returned as (slope, intercept, residuals)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise WaveError("a line needs two distinct inputs")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), y - (slope * x + intercept)


def inl_percent(x, y):
    """Largest distance from the best-fit line, in percent of the output span."""
    _, _, residual = fit(x, y)
    span = float(np.ptp(y))
    if span == 0:
        raise WaveError("the output does not move")
    return 100.0 * float(np.max(np.abs(residual))) / span


def strobe_to_enable(reads):
    """Least time from a D1 or D2 strobe to the fall of its enable, over the reads."""
    return min(min(r.d1_hold, r.d2_hold) for r in reads)


def monotonic(x, y):
    order = np.argsort(x)
    return bool(np.all(np.diff(np.asarray(y)[order]) > 0))


# BENCH FIGURES

def ramp(reads, args):
    used = reads[args.prime:]
    if len(used) < args.over_range + 2:
        raise WaveError(f"ramp needs at least {args.over_range + 2} reads after priming, got {len(used)}")
    normal = used[:len(used) - args.over_range]
    slope, intercept, _ = fit([r.input for r in normal], [r.output for r in normal])
    whole = monotonic([r.input for r in used], [r.output for r in used])
    figures = {"gain": slope, "intercept_mv": 1e3 * intercept, "monotonic": int(whole)}
    if args.over_range:
        figures["over_range_in_mv"] = 1e3 * min(r.input for r in used[len(normal):])
    for index, read in enumerate(used):
        figures[f"read{index}_in_mv"] = 1e3 * read.input
        figures[f"read{index}_d1_v"] = read.d1
        figures[f"read{index}_d2_v"] = read.d2
    return figures


def inl(reads, args):
    used = reads[args.prime:]
    x = [r.input for r in used]
    y = [r.output for r in used]
    slope, _, _ = fit(x, y)
    low = min(r.d1 for r in used)
    high = max(r.d1 for r in used)
    vdd = used[0].vdd
    # The reads must reach both ends of the row's output range, 0.15 V to VDD - 0.15 V.
    if low > args.edge + args.reach or high < vdd - args.edge - args.reach:
        raise WaveError(f"D1 spans {low:.3f} V to {high:.3f} V, short of {args.edge} V to "
                        f"{vdd - args.edge:.3f} V")
    return {"inl_pct": inl_percent(x, y), "gain": slope, "d1_low_v": low, "d1_high_v": high}


def offset(reads, args):
    """D1 - D2 and D1 - VREF at equal signal and reset levels.

    Soft reset and droop leave a dark pixel's levels 10 mV to 20 mV apart, so the figures are
    the intercepts at zero input of the lines through a brighter read and the dark read.
    """
    if len(reads) < args.prime + 2:
        raise WaveError("the offset bench needs a brighter read and a dark read")
    bright, dark = reads[-2], reads[-1]
    if abs(bright.input - dark.input) < 0.05:
        raise WaveError("the offset bench's two reads lie less than 50 mV apart")
    gain = (bright.output - dark.output) / (bright.input - dark.input)
    residual = dark.output - gain * dark.input
    d1_slope = (bright.d1 - dark.d1) / (bright.input - dark.input)
    raw = dark.d1 - d1_slope * dark.input - dark.vref
    return {"residual_mv": 1e3 * abs(residual), "signed_mv": 1e3 * residual, "raw_mv": 1e3 * raw,
            "input_mv": 1e3 * dark.input, "gain": gain}


def supply_step(time, vdd):
    """Instant, height and extremes of the one step on the supply record after power-up."""
    settled = time > time[0] + 0.02 * (time[-1] - time[0])
    t, v = time[settled], vdd[settled]
    if t.size < 3:
        raise WaveError("the supply record is too short")
    before, after = float(v[0]), float(v[-1])
    height = after - before
    if abs(height) < 1e-3:
        raise WaveError("the supply takes no step")
    direction = "rise" if height > 0 else "fall"
    edges = crossings(t, v, before + 0.5 * height, direction)
    if edges.size != 1:
        raise WaveError(f"the supply crosses its step midpoint {edges.size} times")
    return float(edges[0]), height, float(v.min()), float(v.max())


def supply(reads, args, time, waves):
    if len(reads) < 2:
        raise WaveError("the supply bench needs a read before and a read after the step")
    quiet, stepped = reads[-2], reads[-1]
    instant, height, low, high = supply_step(time, waves["vdd"])
    if not quiet.end < instant < stepped.reset_sample:
        raise WaveError("the supply step does not fall between the two reads' reset samples")
    # the pixel's levels move a little from row to row, and that part is taken out at the
    # nominal gain, since the step reaches the column only through the channel
    shift = (stepped.output - quiet.output) - args.gain * (stepped.input - quiet.input)
    return {"shift_mv": 1e3 * abs(shift), "signed_shift_mv": 1e3 * shift,
            "quiet_mv": 1e3 * quiet.output, "stepped_mv": 1e3 * stepped.output,
            "input_change_mv": 1e3 * (stepped.input - quiet.input),
            "step_lead_ns": 1e9 * (stepped.reset_sample - instant), "step_mv": 1e3 * height,
            "vdd_low_v": low, "vdd_high_v": high}


def testmode(reads, args):
    if len(reads) < args.prime + 3:
        raise WaveError("the test-mode bench needs two normal reads and one test read")
    first, second, test = reads[args.prime], reads[args.prime + 1], reads[-1]
    normal, _, _ = fit([first.input, second.input], [first.output, second.output])
    charge = test.vtst - test.vcm
    if charge <= 0:
        raise WaveError("the test read has VTST at or below VCM")
    test_gain = test.output * args.ratio / charge
    return {"gain_error_pct": 100.0 * abs(test_gain / normal - 1.0), "normal_gain": normal,
            "test_gain": test_gain, "dtest_v": test.d1, "d2_v": test.d2}


def charge(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    t, i = time[window], current[window]
    if t.size < 3:
        raise WaveError("a bus ramp window holds too few samples")
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def bus_capacitance(time, current, voltage, rise, fall):
    """Capacitance that a source charges on a ramp up and back, C = -(Q_up - Q_down) / (dV_up - dV_down).

    ngspice gives a source's current from its plus terminal through the source, so the
    current that charges the bus is negative. A leakage current adds the same charge in both
    windows and cancels.
    """
    change = [float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
              for start, stop in (rise, fall)]
    if change[0] < 1e-3 or change[1] > -1e-3:
        raise WaveError("the bus probe does not rise and fall in its windows")
    return -(charge(time, current, *rise) - charge(time, current, *fall)) / (change[0] - change[1])


def longwait(reads, args):
    """The last slot's read of a bus against the same pixel read in the first slot of the row before."""
    if len(reads) < args.prime + 2:
        raise WaveError("the long-wait bench needs a first-slot read and a last-slot read")
    first, last = reads[-2], reads[-1]
    change = (last.output - first.output) - args.gain * (last.input - first.input)
    return {"first_mv": 1e3 * first.output, "last_mv": 1e3 * last.output,
            "change_mv": 1e3 * change, "change_pct": 100.0 * change / first.output,
            "first_in_mv": 1e3 * first.input, "last_in_mv": 1e3 * last.input,
            "first_wait_us": 1e6 * (first.end - first.reset_sample),
            "last_wait_us": 1e6 * (last.end - last.reset_sample)}


def settle(reads, args, time, waves):
    read = reads[-1]
    step = read.output
    tolerance = 1e-3 * abs(step)
    delay = settling_time(time, waves["bus"], read.start, read.end, tolerance)
    # The final value is the bus at the strobe, so a delay close to the window end is not a settled one.
    if delay > 0.8 * (read.end - read.start):
        raise WaveError("the bus settles too close to the strobe for its final value to be trusted")
    slewing = slewing_interval(time, waves["bus"], read.start, read.end)
    # the ring (the largest turn back against the step) and the bus less its final value 30,
    # 40 and 50 ns after EN
    ring, errors = settle_profile(time, waves["bus"], read.start, read.end)
    result = {"d1_ns": 1e9 * delay, "slewing_ns": 1e9 * slewing, "step_mv": 1e3 * step,
              "window_ns": 1e9 * (read.end - read.start), "ring_mv": 1e3 * ring}
    for after, error in zip((30, 40, 50), errors):
        result[f"error_{after}ns_mv"] = 1e3 * error
    return result


BENCHES = {"ramp": ramp, "inl": inl, "offset": offset, "supply": supply, "testmode": testmode,
           "settle": settle, "longwait": longwait}
WITH_WAVES = ("settle", "supply")


def figures(bench, path, args):
    time, waves = load(path, SIGNALS)
    reads = extract(time, waves)
    if bench in WITH_WAVES:
        result = BENCHES[bench](reads, args, time, waves)
    else:
        result = BENCHES[bench](reads, args)
    result["strobe_to_en_ns"] = 1e9 * strobe_to_enable(reads)
    if args.power:
        result.update(power_figures(os.path.join(os.path.dirname(path), args.power), args))
    if args.bus:
        bus_time, bus = load(os.path.join(os.path.dirname(path), args.bus), ["probe", "bus2"])
        capacitance = bus_capacitance(bus_time, bus["probe"], bus["bus2"], args.bus_rise, args.bus_fall)
        result["bus_pf"] = 1e12 * capacitance
    return result


def parser():
    parser = argparse.ArgumentParser(prog="measure.reads")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--file", default=None, help="waveform table, default $SIGNOFF_DIR/reads.dat")
    parser.add_argument("--prime", type=int, default=0, help="leading reads that only set the pixel")
    parser.add_argument("--over-range", type=int, default=0, help="trailing reads beyond full scale")
    parser.add_argument("--ratio", type=float, default=4.0, help="CS over CTP in units")
    parser.add_argument("--gain", type=float, default=2.0, help="nominal gain CS over CF")
    parser.add_argument("--edge", type=float, default=0.15, help="output range inset from the rails (V)")
    parser.add_argument("--reach", type=float, default=0.005, help="allowed shortfall at each end (V)")
    parser.add_argument("--power", default=None, help="supply and hv gate table beside the waveforms")
    parser.add_argument("--bus", default=None, help="bus probe table beside the waveforms")
    parser.add_argument("--bus-rise", type=float, nargs=2, default=[310e-9, 390e-9],
                        help="part of the rising probe ramp to integrate over (s)")
    parser.add_argument("--bus-fall", type=float, nargs=2, default=[410e-9, 490e-9],
                        help="part of the falling probe ramp to integrate over (s)")
    parser.add_argument("--average-from", type=float, default=100e-9, help="power average start (s)")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "reads.dat")
    return print_figures(f"measure.reads {args.bench}", lambda: figures(args.bench, path, args))


if __name__ == "__main__":
    sys.exit(main())
