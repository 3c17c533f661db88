import re
from dataclasses import dataclass

from measure.waves import WaveError

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(WaveError):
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


def read_subcircuits(path):
    """{name: (ports, element lines)} of every .subckt in a SPICE file, lower case."""
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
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


def flatten(path, top):
    """Kit devices and plain capacitors of subcircuit top in a SPICE file, flattened.

    Returns (devices, capacitors): devices are the X instances of models that the file does not
    define, capacitors are (net, net, farad) of C elements. Paths join instance names with '.',
    and nets inside the subcircuits join them with '_', as Magic's extraction names them.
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
