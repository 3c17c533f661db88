import re
from dataclasses import dataclass

from measure.noise import read_subcircuits

# Each capacitor of the DTS network by its two nets in the flattened core. Nets inside the
# core's own subcircuits are joined with '_', as Magic's extraction names them.
ROLES = {
    "cs": {"xnet_sp", "ts"},
    "cr": {"xnet_sn", "tr"},
    "cf": {"n", "xnet_fb"},
    "cfp": {"p", "vref"},
    "ctp": {"p", "xnet_t"},
    "ctn": {"n", "xnet_tn"},
    "cc": {"xamp_xfold_cctop", "xamp_xfold_f2"},
}

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple
    parameters: dict


def number(text):
    """A SPICE number with an optional scale suffix and unit letters, e.g. 9.95u or 2.4e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def flatten(path, top):
    """Kit devices and plain capacitors of subcircuit top, flattened.

    Returns (devices, capacitors): devices are X instances of kit models, capacitors are
    (net, net, farad) of C elements, both with nets named as the extraction names them.
    """
    subcircuits = read_subcircuits(path)
    if top not in subcircuits:
        raise NetlistError(f"{path} has no subcircuit {top}")
    devices = []
    capacitors = []

    def walk(name, path_prefix, net_prefix, net_of):
        for fields in subcircuits[name][1]:
            kind = fields[0][0]
            words = [f for f in fields[1:] if "=" not in f]
            settings = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
            nets = lambda count: [net_of.get(net, net_prefix + net) for net in words[:count]]
            if kind == "x":
                model = words[-1]
                connected = nets(len(words) - 1)
                instance = path_prefix + fields[0]
                if model in subcircuits:
                    ports = subcircuits[model][0]
                    if len(ports) != len(connected):
                        raise NetlistError(f"{instance} has {len(connected)} nets for {len(ports)} ports")
                    walk(model, instance + ".", f"{net_prefix}{fields[0]}_", dict(zip(ports, connected)))
                else:
                    devices.append(Device(instance, model, tuple(connected), settings))
            elif kind == "c":
                if len(words) < 3:
                    raise NetlistError(f"cannot read the capacitor line {' '.join(fields)}")
                first, second = nets(2)
                capacitors.append((first, second, number(words[2])))

    walk(top, "", "", {port: port for port in subcircuits[top][0]})
    return devices, capacitors


def geometry(device):
    """(w, l, m) of a kit device in um."""
    try:
        width = number(device.parameters["w"]) * 1e6
        length = number(device.parameters["l"]) * 1e6
    except KeyError as error:
        raise NetlistError(f"{device.path} has no {error.args[0]}") from error
    multiplier = number(device.parameters.get("m", "1"))
    return width, length, multiplier


def capacitor_groups(devices):
    """{role: [(w, l) in um of each unit]} of the DTS network's cap_cmim instances."""
    groups = {role: [] for role in ROLES}
    for device in devices:
        if device.model != "cap_cmim":
            continue
        nets = set(device.nets)
        for role, pair in ROLES.items():
            if nets == pair:
                width, length, multiplier = geometry(device)
                groups[role].extend([(width, length)] * round(multiplier))
    empty = [role for role, units in groups.items() if not units]
    if empty:
        raise NetlistError(f"no cap_cmim instance found for {', '.join(empty)}")
    return groups


def wiring(capacitors, net):
    """Sum of the extracted wiring capacitance on a net."""
    return sum(value for first, second, value in capacitors if net in (first, second) and first != second)


def transistors(devices, model, gate=None, diffusion=None):
    """Kit transistors of a model, with a gate net and a set of diffusion nets where given."""
    found = []
    for device in devices:
        if not MOS.match(device.model) or device.model != model:
            continue
        drain, device_gate, source, _ = device.nets
        if gate is not None and device_gate != gate:
            continue
        if diffusion is not None and {drain, source} != set(diffusion):
            continue
        found.append(device)
    return found


def area(devices):
    """Sum of w l m over devices, um^2, and the length they share."""
    if not devices:
        raise NetlistError("no device to take an area from")
    total = 0.0
    lengths = set()
    for device in devices:
        width, length, multiplier = geometry(device)
        total += width * length * multiplier
        lengths.add(round(length, 4))
    if len(lengths) != 1:
        raise NetlistError(f"devices {', '.join(d.path for d in devices)} differ in length")
    return total, lengths.pop()


def tail(devices):
    """Tail transistors of the input pair: PMOS from VDD to the pair's common source."""
    pair = transistors(devices, "sg13_lv_pmos", gate="p")
    if not pair:
        raise NetlistError("no input transistor gated by island P")
    commons = set()
    for device in pair:
        drain, _, source, body = device.nets
        commons.add(body)
    if len(commons) != 1:
        raise NetlistError("the input pair has more than one body net")
    common = commons.pop()
    found = transistors(devices, "sg13_lv_pmos", diffusion={common, "vdd"})
    if not found:
        raise NetlistError(f"no tail transistor from VDD to {common}")
    return found
