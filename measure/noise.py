"""Input-referred noise of D1 - D2 from the noise bench's record, with the amplifier's share by group.

The bench (tb/noise.sp) writes the sampled and transfer terms to noise.kv and the integrated
noise of every generator in the transfer state to slot.raw. The input-referred noise is

    v_in^2 = v_cs^2 + v_cr^2 + v_reset1^2 + v_reset2^2 + v_slots^2

where v_cs and v_cr are the kT/C noise frozen on CS and CR at their sampling (already across
the input), v_reset = sqrt(4 kT C_dm) T / 2 is the charge frozen on the released islands (C_dm
their differential capacitance, T the charge-to-bus transfer) referred to the input by the
channel gain of 2, and v_slots = sqrt(2) v_bus / 2 is the bus noise of the transfer state,
once in D1 and once in D2.

The amplifier's share is summed over the devices of each group. The drawn core is simulated
from its extracted netlist, whose devices Magic numbers, so each extracted device is named by
the schematic device with the same model and the same gate, drain-source and body nets.
"""

import argparse
import math
import os
import re
import sys

from measure.waves import WaveError, print_figures, read_values

KV_NAMES = ["cs_sampling_v", "cr_sampling_v", "transfer_per_f", "island_dm_d1_f",
            "island_dm_d2_f", "kt_j", "slot_bus_v"]

# noise generators of the kit's PSP transistors; the per-device total the model reports is wrong
GENERATORS = {"flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk",
              "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell"}

# schematic devices of each group, by their path inside the core (or from the channel's top)
GROUPS = {
    "pair": ["xamp.xfold.xm2", "xamp.xfold.xm3"],
    "sinks": ["xamp.xfold.xm1", "xamp.xfold.xm4", "xamp.xfold.xm5"],
    "loads": ["xamp.xfold.xm6", "xamp.xfold.xm7", "xamp.xfold.xm8", "xamp.xfold.xm9",
              "xamp.xfold.xm10", "xamp.xfold.xm11"],
    "output": ["xamp.xout.xm1", "xamp.xout.xm2", "xamp.xout.xm3", "xamp.xout.xm4"],
    "bias": [f"xamp.xbias.xm{i}" for i in range(1, 20)],
    "switches": ["xnet.xmsb", "xnet.xmbsp", "xnet.xmbrn", "xamp.xfold.xm12", "xamp.xout.xm9",
                 "xamp.xout.xm10", "xamp.xout.xm11", "xamp.xout.xm12", "/xch.xsample.xmxbar"],
}

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error


def read_kv(path):
    """Read 'name = value' lines; every name of KV_NAMES must be there as a finite number."""
    return read_values(path, KV_NAMES)


def read_raw(path):
    """Read a one-point ngspice ASCII raw file into {vector name: value}."""
    lines = read_text(path).splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise WaveError(f"{path} is not an ngspice ASCII raw file") from error
    if points != 1:
        raise WaveError(f"{path} holds {points} points, not one")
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
    if len(tokens) != count + 1:
        raise WaveError(f"{path} holds {len(tokens) - 1} values for {count} variables")
    try:
        numbers = [float(token) for token in tokens[1:]]
    except ValueError as error:
        raise WaveError(f"{path} holds a value that is not a number") from error
    if not all(math.isfinite(number) for number in numbers):
        raise WaveError(f"{path} holds a value that is not finite")
    return dict(zip(names, numbers))


def read_subcircuits(path):
    """{name: (ports, element lines)} of every .subckt in a SPICE file, lower case."""
    text = read_text(path).lower()
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip() if not line.startswith("*") else ""
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line.strip())
    subcircuits = {}
    current = None
    for line in joined:
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            subcircuits[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("."):
            subcircuits[current][1].append(fields)
    return subcircuits


def flatten(subcircuits, top):
    """Transistors of subcircuit top, flattened: {path: (model, gate, (drain, source), body)}.

    Paths join instance names with '.', nets join them with '_' as the extraction does. An X
    line whose last non-parameter word is not a subcircuit of the file is a kit device.
    """
    if top not in subcircuits:
        raise WaveError(f"the netlist has no subcircuit {top}")
    devices = {}

    def walk(name, path_prefix, net_prefix, net_of):
        elements = subcircuits[name][1]
        for fields in elements:
            if not fields[0].startswith("x"):
                continue
            words = [f for f in fields[1:] if "=" not in f]
            model = words[-1]
            nets = [net_of.get(net, net_prefix + net) for net in words[:-1]]
            path = path_prefix + fields[0]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nets):
                    raise WaveError(f"{path} has {len(nets)} nets for {len(inner_ports)} ports")
                walk(model, path + ".", f"{net_prefix}{fields[0]}_", dict(zip(inner_ports, nets)))
            elif MOS_MODEL.match(model):
                if len(nets) != 4:
                    raise WaveError(f"{path} is a transistor with {len(nets)} nets")
                drain, gate, source, body = nets
                devices[path] = (model, gate, tuple(sorted((drain, source))), body)

    walk(top, "", "", {port: port for port in subcircuits[top][0]})
    return devices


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


def generator_powers(raw):
    """{device path: sum of its generators' integrated output noise power} from slot.raw."""
    powers = {}
    for name, value in raw.items():
        if not name.startswith("onoise_total_"):
            continue
        device, _, generator = name[len("onoise_total_"):].rpartition("_")
        if generator not in GENERATORS or not device.startswith("n."):
            continue
        path = device[2:].rpartition(".")[0]
        powers[path] = powers.get(path, 0.0) + value ** 2
    return powers


def group_powers(powers, core_instance, core_names):
    """Noise power of each group: core devices by their schematic names, others by path."""
    totals = {group: 0.0 for group in GROUPS}
    prefix = core_instance + "."
    for path, power in powers.items():
        if path.startswith(prefix):
            inner = path[len(prefix):]
            name = core_names.get(inner, inner)
        else:
            name = "/" + path
        group = group_of(name)
        if group is not None:
            totals[group] += power
    return totals


def figures(kv, totals):
    transfer = kv["transfer_per_f"]
    if transfer <= 0 or kv["island_dm_d1_f"] <= 0 or kv["island_dm_d2_f"] <= 0 or kv["kt_j"] <= 0:
        raise WaveError("the transfer, island capacitances and kT must be positive")
    terms = {
        "cs_sampling_uv": kv["cs_sampling_v"],
        "cr_sampling_uv": kv["cr_sampling_v"],
        "d1_reset_uv": math.sqrt(4 * kv["kt_j"] * kv["island_dm_d1_f"]) * transfer / 2,
        "d2_reset_uv": math.sqrt(4 * kv["kt_j"] * kv["island_dm_d2_f"]) * transfer / 2,
        "amplifier_slots_uv": math.sqrt(2) * kv["slot_bus_v"] / 2,
    }
    result = {name: 1e6 * value for name, value in terms.items()}
    result["island_dm_d1_ff"] = 1e15 * kv["island_dm_d1_f"]
    result["island_dm_d2_ff"] = 1e15 * kv["island_dm_d2_f"]
    result["charge_to_bus_ff"] = 1e15 / transfer
    result["input_uv"] = 1e6 * math.sqrt(sum(value ** 2 for value in terms.values()))
    slot_power = kv["slot_bus_v"] ** 2
    grouped = sum(totals.values())
    if grouped > slot_power * (1 + 1e-6):
        raise WaveError("the groups hold more noise than the bus has")
    for group, power in totals.items():
        result[f"amp_{group}_uv"] = 1e6 * math.sqrt(2 * power) / 2
    result["amp_other_uv"] = 1e6 * math.sqrt(2 * (slot_power - grouped)) / 2
    return result


def measure(directory, schematic_path, core_instance, core_cell):
    kv = read_kv(os.path.join(directory, "noise.kv"))
    raw = read_raw(os.path.join(directory, "slot.raw"))
    if "onoise_total" not in raw:
        raise WaveError("slot.raw holds no output noise total")
    if not math.isclose(raw["onoise_total"], kv["slot_bus_v"], rel_tol=1e-3):
        raise WaveError("slot.raw and noise.kv come from different runs")
    extracted = flatten(read_subcircuits(os.path.join(directory, "cells.spice")), core_cell)
    schematic = flatten(read_subcircuits(schematic_path), core_cell)
    names = schematic_names(extracted, schematic)
    return figures(kv, group_powers(generator_powers(raw), core_instance, names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.noise")
    parser.add_argument("--dir", default=None, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--schematic", default="build/dts_core.spice",
                        help="schematic netlist that names the core's devices")
    parser.add_argument("--core-instance", default="xch.xcore", help="path of the core in the deck")
    parser.add_argument("--core-cell", default="dts_core", help="subcircuit of the core")
    args = parser.parse_args(argv)
    directory = args.dir or os.environ.get("SIGNOFF_DIR", ".")
    return print_figures("measure.noise", lambda: measure(directory, args.schematic,
                                                          args.core_instance, args.core_cell))


if __name__ == "__main__":
    sys.exit(main())
