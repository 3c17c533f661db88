from measure.netlist import MOS, NetlistError, number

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
