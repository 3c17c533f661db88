"""Input-referred noise of D1 - D2 from the noise bench's record, with the amplifier's share by group.

The bench (tb/noise.sp) writes the sampled and transfer terms to noise.kv and the spectrum of
every noise generator on the bus in the transfer state to slot.raw. The input-referred noise is

    v_in^2 = v_cs^2 + v_cr^2 + v_reset1^2 + v_reset2^2 + v_slots^2

where v_cs and v_cr are the kT/C noise frozen on CS and CR at their sampling (already across
the input), v_reset = sqrt(4 kT C_dm) T / 2 is the charge frozen on the released islands (C_dm
their differential capacitance, T the charge-to-bus transfer) referred to the input by the
channel gain of 2, and v_slots is the bus noise of the transfer state in D1 - D2, also halved.

D1 and D2 are strobed a time dt apart (--strobe-gap). A device that stays biased between the
strobes (first stage, floating pair of the output, bias) adds the same slow noise to both, so
its share of D1 - D2 is that of a stationary process sampled twice:

    v^2 = integral of S(f) |1 - exp(-j 2 pi f dt)|^2 df = integral of S(f) 4 sin^2(pi f dt) df

which cancels its flicker and every other part well below 1/dt, and doubles the part near
1/(2 dt). Every other device is switched off or reset between the strobes (class-AB output
devices, Cc switch, capacitor network switches, XBAR), or lies outside the amplifier, so its
two samples are independent and its density counts twice. The weighting assumes the same
transfer to the bus at both strobes, which holds because D1 and D2 end in the same state.
The bus noise counted independent in both slots, sqrt(2) v_bus / 2, is printed beside the
weighted term, from the same spectra, for comparison.

The amplifier's share is summed over the devices of each group. The drawn core is simulated
from its extracted netlist, whose devices Magic numbers, so each extracted device is named by
the schematic device with the same model and the same gate, drain-source and body nets.
"""

import argparse
import math
import os
import sys

import numpy as np

from measure.netlist import MOS, flatten
from measure.waves import WaveError, print_figures, read_values

KV_NAMES = ["cs_sampling_v", "cr_sampling_v", "transfer_per_f", "island_dm_d1_f",
            "island_dm_d2_f", "kt_j", "slot_bus_v"]

# noise generators of the kit's PSP transistors; the per-device total the model reports is wrong
GENERATORS = {"flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk",
              "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell"}

# the channel's path in the noise bench and in the model's .noise deck
CHANNEL = "x1.xch"

# schematic devices of each group, by their path inside the core (or from the deck's top)
GROUPS = {
    "pair": ["xamp.xfold.xm2", "xamp.xfold.xm3"],
    "sinks": ["xamp.xfold.xm1", "xamp.xfold.xm4", "xamp.xfold.xm5"],
    "loads": ["xamp.xfold.xm6", "xamp.xfold.xm7", "xamp.xfold.xm8", "xamp.xfold.xm9",
              "xamp.xfold.xm10", "xamp.xfold.xm11"],
    "output": ["xamp.xout.xm1", "xamp.xout.xm2", "xamp.xout.xm3", "xamp.xout.xm4"],
    "bias": [f"xamp.xbias.xm{i}" for i in range(1, 20)],
    "switches": ["xnet.xmsb", "xnet.xmbsp", "xnet.xmbrn", "xamp.xfold.xm12", "xamp.xout.xm9",
                 "xamp.xout.xm10", "xamp.xout.xm11", "xamp.xout.xm12", f"/{CHANNEL}.xsample.xmxbar"],
}

# devices biased from the D1 strobe to the D2 strobe: first stage, floating pair, bias
BIASED = frozenset([f"xamp.xfold.xm{i}" for i in range(1, 12)]
                   + ["xamp.xout.xm3", "xamp.xout.xm4"]
                   + [f"xamp.xbias.xm{i}" for i in range(1, 20)])

# bus density printed at these frequencies, Hz
DENSITY_AT = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8, "1ghz": 1e9}


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error


def read_kv(path):
    """Read 'name = value' lines; every name of KV_NAMES must be there as a finite number."""
    return read_values(path, KV_NAMES)


# RAW FILES

def read_table(path):
    """Vector names and a (points, vectors) array from a real ngspice ASCII raw file.

    Names are lower case, with v(...) taken off. Two vectors can share a name.
    """
    lines = read_text(path).splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise WaveError(f"{path} is not an ngspice ASCII raw file") from error
    if "complex" in flags:
        raise WaveError(f"{path} holds complex vectors")
    if count < 1 or points < 1:
        raise WaveError(f"{path} holds no values")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise WaveError(f"{path}: cannot read the variable line '{line}'")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name.lower())
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise WaveError(f"{path} holds {len(tokens)} values for {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise WaveError(f"{path} holds a value that is not a number") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise WaveError(f"{path} has its points out of order")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} holds a value that is not finite")
    return names, table[:, 1:]


def read_raw(path):
    """Read a one-point ngspice ASCII raw file into {vector name: value}.

    Vectors that share a name are generators of one device (PSP reports flicker twice), so
    they are joined as a root sum of squares.
    """
    names, table = read_table(path)
    if table.shape[0] != 1:
        raise WaveError(f"{path} holds {table.shape[0]} points, not one")
    values = {}
    for name, value in zip(names, table[0]):
        values[name] = math.hypot(values[name], value) if name in values else float(value)
    return values


def read_spectra(path):
    """Frequency and {vector name: power density} from the ASCII raw file of a noise1 plot."""
    names, table = read_table(path)
    if names[0] != "frequency":
        raise WaveError(f"{path} does not begin with a frequency vector")
    frequency = table[:, 0]
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveError(f"{path} has no rising frequency sweep")
    powers = {}
    for index, name in enumerate(names[1:], start=1):
        power = table[:, index] ** 2
        powers[name] = powers[name] + power if name in powers else power
    return frequency, powers


# NETLISTS

def transistors(path, top):
    """Transistors of subcircuit top in a SPICE file: {path: (model, gate, (drain, source), body)}."""
    devices, _ = flatten(path, top)
    found = {}
    for device in devices:
        if not MOS.match(device.model):
            continue
        if len(device.nets) != 4:
            raise WaveError(f"{device.path} is a transistor with {len(device.nets)} nets")
        drain, gate, source, body = device.nets
        found[device.path] = (device.model, gate, tuple(sorted((drain, source))), body)
    return found


def schematic_names(extracted, schematic):
    """Name each extracted transistor by the schematic transistor it matches.

    Transistors whose nets are all one net (shorted dummies) have no match and are left out.
    A key that several schematic transistors share is allowed only within one group.
    """
    by_key = {}
    for path, key in schematic.items():
        by_key.setdefault(key, []).append(path)
    names = {}
    for path, key in extracted.items():
        model, gate, (drain, source), body = key
        if gate == drain == source == body:
            continue
        candidates = by_key.get(key)
        if not candidates:
            raise WaveError(f"extracted transistor {path} matches no schematic transistor")
        groups = {group_of(candidate) for candidate in candidates}
        if len(groups) > 1:
            raise WaveError(f"extracted transistor {path} matches {', '.join(candidates)}")
        names[path] = sorted(candidates)[0]
    return names


def group_of(name):
    for group, members in GROUPS.items():
        if name in members:
            return group
    return None


# DEVICES

def device_of(vector, prefix):
    """Transistor path of a generator vector such as PREFIX n.x1.xm2.nsg13_lv_pmos_idid, or None."""
    if not vector.startswith(prefix):
        return None
    device, _, generator = vector[len(prefix):].rpartition("_")
    if generator not in GENERATORS or not device.startswith("n."):
        return None
    return device[2:].rpartition(".")[0]


def generator_powers(raw):
    """{device path: sum of its generators' integrated output noise power} from a noise2 plot."""
    powers = {}
    for name, value in raw.items():
        path = device_of(name, "onoise_total_")
        if path is not None:
            powers[path] = powers.get(path, 0.0) + value ** 2
    return powers


def spectrum_powers(spectra):
    """{device path: sum of its generators' power density} from a noise1 plot."""
    powers = {}
    for name, power in spectra.items():
        path = device_of(name, "onoise_")
        if path is not None:
            powers[path] = powers[path] + power if path in powers else power
    return powers


def named_powers(powers, core_instance, core_names):
    """Powers summed by device name: core devices by their schematic names, others as '/path'."""
    named = {}
    prefix = core_instance + "."
    for path, power in powers.items():
        if path.startswith(prefix):
            inner = path[len(prefix):]
            name = core_names.get(inner, inner)
        else:
            name = "/" + path
        named[name] = named[name] + power if name in named else power
    return named


def group_powers(powers, core_instance, core_names):
    """Noise power of each group: core devices by their schematic names, others by path."""
    totals = {group: 0.0 for group in GROUPS}
    for name, power in named_powers(powers, core_instance, core_names).items():
        group = group_of(name)
        if group is not None:
            totals[group] = totals[group] + power
    return totals


# WEIGHTING

def refine(frequency, power, steps=64):
    """The density on a finer grid, steps points to a sweep interval, as a power law between the
    sweep's points, or a straight line where either of them is zero."""
    low, high = frequency[:-1, None], frequency[1:, None]
    first, last = power[:-1, None], power[1:, None]
    fraction = np.arange(steps)[None, :] / steps
    grid = low * (high / low) ** fraction
    positive = (first > 0) & (last > 0)
    ratio = np.where(positive, last, 1.0) / np.where(positive, first, 1.0)
    law = first * ratio ** fraction
    line = first + (last - first) * (grid - low) / (high - low)
    values = np.where(positive, law, line)
    return (np.append(grid.ravel(), frequency[-1]), np.append(values.ravel(), power[-1]))


def band_power(frequency, power, gap=None):
    """Integral of a power density over the sweep, or of the density times 4 sin^2(pi f gap)."""
    power = np.asarray(power, dtype=float)
    if power.shape != frequency.shape:
        raise WaveError("a density does not have the sweep's length")
    if np.any(power < 0):
        raise WaveError("a power density is negative")
    grid, values = refine(frequency, power)
    low, high = grid[:-1], grid[1:]
    first, last = values[:-1], values[1:]
    plain = 0.5 * (first + last) * (high - low)
    if gap is None:
        return float(plain.sum())

    # The integral of S cos(w f) over each piece is exact for S linear in f, so the weight
    # needs no sampling of its period; the cosine difference is taken as a product of sines
    # to keep its precision where w f is small.
    omega = 2 * math.pi * gap
    slope = (last - first) / (high - low)
    sine_part = (last * np.sin(omega * high) - first * np.sin(omega * low)) / omega
    cosine_part = (-2 * np.sin(omega * (high + low) / 2) * np.sin(omega * (high - low) / 2)
                   / omega ** 2)
    return float(np.sum(2 * (plain - sine_part - slope * cosine_part)))


def density_at(frequency, power, at):
    """Voltage density at frequency at, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveError(f"{at:g} Hz lies outside the sweep")
    level = np.interp(math.log(at), np.log(frequency), np.log(np.maximum(power, 1e-300)))
    return math.sqrt(math.exp(level))


def slot_powers(frequency, total, named, gap, biased=BIASED):
    """Bus power of D1 - D2 (two slots) from the transfer-state spectra, weighted for the gap.

    Returns the amplifier's weighted and independent figures, the weighted and independent
    share of the biased devices, and the weighted figure of each group and of the rest.
    """
    def weighted(held, other):
        return band_power(frequency, held, gap) + 2 * band_power(frequency, other)

    zero = np.zeros_like(frequency)
    held_total = sum((power for name, power in named.items() if name in biased), zero)
    result = {
        "amplifier": weighted(held_total, np.maximum(total - held_total, 0.0)),
        "amplifier_independent": 2 * band_power(frequency, total),
        "biased": weighted(held_total, zero),
        "biased_independent": 2 * band_power(frequency, held_total),
    }
    held_grouped, other_grouped = zero.copy(), zero.copy()
    for group, members in GROUPS.items():
        held = sum((named.get(name, zero) for name in members if name in biased), zero)
        other = sum((named.get(name, zero) for name in members if name not in biased), zero)
        held_grouped += held
        other_grouped += other
        result[group] = weighted(held, other)
    if band_power(frequency, held_grouped + other_grouped) > band_power(frequency, total) * (1 + 1e-4):
        raise WaveError("the groups hold more noise than the bus has")
    rest = np.maximum(total - held_grouped - other_grouped, 0.0)
    held_rest = np.minimum(np.maximum(held_total - held_grouped, 0.0), rest)
    result["other"] = weighted(held_rest, rest - held_rest)
    return result


# FIGURES

def figures(kv, frequency, total, named, gap, biased=BIASED):
    transfer = kv["transfer_per_f"]
    if transfer <= 0 or kv["island_dm_d1_f"] <= 0 or kv["island_dm_d2_f"] <= 0 or kv["kt_j"] <= 0:
        raise WaveError("the transfer, island capacitances and kT must be positive")
    if not gap > 0:
        raise WaveError("the strobe gap must be positive")
    slots = slot_powers(frequency, total, named, gap, biased)
    terms = {
        "cs_sampling_uv": kv["cs_sampling_v"],
        "cr_sampling_uv": kv["cr_sampling_v"],
        "d1_reset_uv": math.sqrt(4 * kv["kt_j"] * kv["island_dm_d1_f"]) * transfer / 2,
        "d2_reset_uv": math.sqrt(4 * kv["kt_j"] * kv["island_dm_d2_f"]) * transfer / 2,
        "amplifier_slots_uv": math.sqrt(slots["amplifier"]) / 2,
    }
    result = {name: 1e6 * value for name, value in terms.items()}
    result["island_dm_d1_ff"] = 1e15 * kv["island_dm_d1_f"]
    result["island_dm_d2_ff"] = 1e15 * kv["island_dm_d2_f"]
    result["charge_to_bus_ff"] = 1e15 / transfer
    kt_c = sum(value ** 2 for name, value in terms.items() if name != "amplifier_slots_uv")
    result["input_uv"] = 1e6 * math.sqrt(kt_c + slots["amplifier"] / 4)

    # the same bus noise counted independent in both slots, as before the weighting
    result["amplifier_independent_uv"] = 1e6 * math.sqrt(slots["amplifier_independent"]) / 2
    result["input_independent_uv"] = 1e6 * math.sqrt(kt_c + slots["amplifier_independent"] / 4)
    result["amp_biased_uv"] = 1e6 * math.sqrt(slots["biased"]) / 2
    result["amp_biased_independent_uv"] = 1e6 * math.sqrt(slots["biased_independent"]) / 2
    for group in list(GROUPS) + ["other"]:
        result[f"amp_{group}_uv"] = 1e6 * math.sqrt(slots[group]) / 2
    for label, at in DENSITY_AT.items():
        result[f"bus_{label}_nv_rthz"] = 1e9 * density_at(frequency, total, at)
    result["strobe_gap_ns"] = 1e9 * gap
    return result


def core_names(directory, schematic_path, core_cell):
    extracted = transistors(os.path.join(directory, "cells.spice"), core_cell)
    schematic = transistors(schematic_path, core_cell)
    return schematic_names(extracted, schematic)


def slot_spectra(directory, kv, core_instance, names):
    """Sweep, total bus density and {device name: density} of the transfer state, all as power."""
    frequency, spectra = read_spectra(os.path.join(directory, "slot.raw"))
    if "onoise_spectrum" not in spectra:
        raise WaveError("slot.raw holds no output noise spectrum")
    total = spectra["onoise_spectrum"]
    if not math.isclose(math.sqrt(band_power(frequency, total)), kv["slot_bus_v"], rel_tol=5e-3):
        raise WaveError("slot.raw and noise.kv come from different runs")
    powers = spectrum_powers(spectra)
    return frequency, total, named_powers(powers, core_instance, names)


def measure(directory, schematic_path, core_instance, core_cell, gap, biased=BIASED):
    kv = read_kv(os.path.join(directory, "noise.kv"))
    names = core_names(directory, schematic_path, core_cell)
    frequency, total, named = slot_spectra(directory, kv, core_instance, names)
    return figures(kv, frequency, total, named, gap, biased)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.noise")
    parser.add_argument("--dir", default=None, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--schematic", default="build/dts_core.spice",
                        help="schematic netlist that names the core's devices")
    parser.add_argument("--core-instance", default=f"{CHANNEL}.xcore", help="path of the core in the deck")
    parser.add_argument("--core-cell", default="dts_core", help="subcircuit of the core")
    parser.add_argument("--strobe-gap", type=float, required=True,
                        help="time from the D1 strobe to the D2 strobe, s")
    args = parser.parse_args(argv)
    directory = args.dir or os.environ.get("SIGNOFF_DIR", ".")
    return print_figures("measure.noise", lambda: measure(directory, args.schematic,
                                                          args.core_instance, args.core_cell,
                                                          args.strobe_gap))


if __name__ == "__main__":
    sys.exit(main())
