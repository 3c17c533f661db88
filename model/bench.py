import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from measure import noise as noise_reader
from measure.loop import margin, return_ratio
from measure.netlist import NetlistError, flatten
from measure.reads import extract
from measure.waves import WaveError, load, read_values
from scipy.optimize import brentq

from model import netlist, predict
from model.channel import feedback_factor, network
from model.params import Parameter, ParameterError, dump, load as load_parameters, values

CORE = "dts_core"
RECORDED = "model/recorded.toml"
PROBE_HZ = 1e6
NOISE_FROM_HZ = 1e5      # lower edge of the noise band, as in the noise bench
AMPLIFIER_GROUPS = ("pair", "sinks", "loads", "output", "bias")
LOW_GAIN = 10.0          # sweep points under this open-loop gain are outside the read range

# nets of the three floating nodes, the bus side and the test capacitors' outer plates, as
# the extraction names them
GROUPS = {"p": "p", "xnet_sp": "p", "n": "n", "xnet_sn": "n", "ts": "t", "tr": "t",
          "bus": "b", "xnet_fb": "b", "xnet_t": "tp", "xnet_tn": "tn"}

# outer plate, the island it is shorted to in a normal row, and the parameters of its wiring
# to that island and to the fixed nets
OUTER = {"tp": ("p", "wiring_ctp", "wiring_tp0"), "tn": ("n", "wiring_ctn", "wiring_tn0")}

# wiring between the groups (0 is every fixed net), and the model parameter each adds to
WIRING = {("p", "t"): "wiring_pt", ("n", "t"): "wiring_nt", ("b", "n"): "wiring_nb",
          ("b", "p"): "wiring_pb", ("n", "p"): "wiring_pn", ("b", "t"): "wiring_tb",
          ("0", "p"): "wiring_p0", ("0", "n"): "wiring_n0", ("0", "t"): "wiring_t0"}


class BenchError(Exception):
    pass


# RUN FOLDER

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the bench needs {', '.join(missing)} set")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            settings[name] = float(settings[name])
        except ValueError as error:
            raise BenchError(f"{name} is not a number") from error
    return settings


def prepare(directory, root, pdk_root):
    """The kit's .spiceinit in the run folder, with the project on the source path so
    that the benches' relative includes resolve."""
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        shutil.copyfile(kit, os.path.join(directory, ".spiceinit"))
    except OSError as error:
        raise BenchError(f"cannot copy the kit's .spiceinit: {error}") from error
    with open(os.path.join(directory, ".spiceinit"), "a") as handle:
        handle.write(f"\nsetcs sourcepath = ( $sourcepath {root} )\n")


def ngspice(directory, name, text):
    """Run one deck in the run folder; any error or a missing result stops the bench.

    No wall-clock limit is set here: the bench's own time-out in signoff stops a run that hangs.
    """
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=directory, PDK="ihp-sg13g2")
    log = os.path.join(directory, f"{name}.log")
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment).returncode
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error}") from error
    with open(log) as handle:
        text = handle.read()
    # gmin and source stepping may fail on the way to an operating point; a fall back to a
    # transient one may not, because it can leave a node wherever the ramp left it
    failure = re.search(r"^.*(error|aborted|too small|singular|no convergence|transient op started).*$",
                        text, re.IGNORECASE | re.MULTILINE)
    if status != 0 or failure:
        line = failure.group(0).strip() if failure else f"exit status {status}"
        raise BenchError(f"{name} failed: {line} (see {log})")
    return time.monotonic() - start


def header(settings, title):
    return (f"{title}\n.include {settings['SIGNOFF_HEADER']}\n.include {settings['SIGNOFF_NETLIST']}\n")


def read_kv(path, names):
    """'name = value' lines that ngspice printed; every name must be there as a number."""
    try:
        values = {name.lower(): value for name, value in read_values(path).items()}
    except WaveError as error:
        raise BenchError(str(error)) from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return values


# NETLIST

def group(net):
    return GROUPS.get(net, "0")


def wiring_parameters(capacitors):
    """Extracted wiring between the floating nodes, the bus side and the fixed nets, and
    from TR alone (the input's charge).

    An outer plate's wiring to its own island and to the fixed nets is kept apart, as it
    counts differently in normal and test rows; the rest of it counts with the island.
    """
    totals = {name: 0.0 for name in WIRING.values()}
    totals.update(wiring_tr_p=0.0, wiring_tr_n=0.0, wiring_tr_rest=0.0, sample_bottom=0.0)
    for _, own, fixed in OUTER.values():
        totals.update({own: 0.0, fixed: 0.0})
    for first, second, value in capacitors:
        groups = [group(first), group(second)]
        outer = [name for name in groups if name in OUTER]
        if len(outer) == 1:
            island, own, fixed = OUTER[outer[0]]
            other = groups[1] if groups[0] == outer[0] else groups[0]
            if other in (island, "0"):
                totals[own if other == island else fixed] += value
                continue
        groups = [OUTER[name][0] if name in OUTER else name for name in groups]
        pair = tuple(sorted(groups))
        if pair in WIRING:
            totals[WIRING[pair]] += value
        for near, far in ((first, second), (second, first)):
            if near == "tr" and far != "ts":
                side = group(far)
                key = {"p": "wiring_tr_p", "n": "wiring_tr_n"}.get(side, "wiring_tr_rest")
                totals[key] += value
            if near == "xnet_sp" and far != "ts":
                totals["sample_bottom"] += value
    return totals


def core_netlist(path):
    devices, capacitors = flatten(path, CORE)
    units = netlist.capacitor_groups(devices)
    holds = {"top_hold": [], "cc": units.pop("cc")}
    for device in devices:
        if device.model != "cap_cmim":
            continue
        nets = set(device.nets)
        if nets in ({"ts", "vss"}, {"tr", "vss"}):
            width, length, _ = netlist.geometry(device)
            holds["top_hold"].append((width, length))
        elif nets & set(GROUPS) and not any(nets == pair for pair in netlist.ROLES.values()):
            raise NetlistError(f"cap_cmim {device.path} on {', '.join(sorted(nets))} has no place in the model")
    units.update(holds)
    pair = netlist.transistors(devices, "sg13_lv_pmos", gate="p")
    reset = netlist.transistors(devices, "sg13_lv_nmos", gate="prst")
    bottom = [d for d in devices if netlist.MOS.match(d.model) and "xnet_sp" in (d.nets[0], d.nets[2])]
    if not reset or not bottom:
        raise NetlistError("the core has no island reset switch on P or no switch on SP")
    return {"units": units, "wiring": wiring_parameters(capacitors), "pair": netlist.area(pair),
            "reset": netlist.area(reset), "bottom": bottom, "tail": netlist.tail(devices)}


# DECKS

def parts_deck(settings, sizes, reset, bottom):
    lines = [header(settings, "* Model parts: cap_cmim sizes, island reset gate, bottom-plate leakage")]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vcap{index} cap{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} cap{index} 0 cap_cmim w={width}u l={length}u")
    width, length = reset
    lines.append("vgate gate 0 dc {vdd} ac 1")
    lines.append("vchannel channel 0 0.12")
    lines.append(f"xreset channel gate channel 0 sg13_lv_nmos w={width}u l={length}u ng=1")
    for index, device in enumerate(bottom):
        width, length, multiplier = netlist.geometry(device)
        lines.append(f"vleak{index} leak{index} 0 0.12")
        lines.append(f"vside{index} side{index} 0 0.12")
        for copy in range(round(multiplier)):
            lines.append(f"xleak{index}_{copy} leak{index} 0 side{index} 0 {device.model} w={width}u l={length}u ng=1")
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    leak = " + ".join(f"abs(i(vleak{index}))" for index in range(len(bottom)))
    lines.append(f"let leakage_a = {leak}")
    lines.append("print leakage_a > parts.kv")
    lines.append(f"ac lin 1 {PROBE_HZ} {PROBE_HZ}")
    for index in range(len(sizes)):
        lines.append(f"let cap{index}_f = imag(-i(vcap{index})) / (2 * pi * {PROBE_HZ})")
        lines.append(f"print cap{index}_f >> parts.kv")
    lines.append(f"let gate_f = imag(-i(vgate)) / (2 * pi * {PROBE_HZ})")
    lines.append("print gate_f >> parts.kv")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe_deck(settings, root, tail):
    lines = [header(settings, "* Model AC probe of the channel in D1 and in the island releases"),
             f".include {root}/tb/model_probe.inc",
             ".control", "set num_threads=1", "set numdgt=12", "op",
             "let tail_a = 0"]
    for device in tail:
        kind = device.model
        lines.append(f"let tail_a = tail_a + abs(@n.xb.xch.xcore.{device.path}.n{kind}[ids])")
    lines += ["let bus_dc_v = v(bus_b)", "print tail_a > probe.kv", "print bus_dc_v >> probe.kv",
              "ac dec 20 10k 3g"]
    columns = []
    for name, node in [("t_bus", "bus_t"), ("t_p", "xt.xch.xcore.p"), ("t_n", "xt.xch.xcore.n"),
                       ("t_top", "xt.xch.ts"),
                       ("b_bus", "bus_b"), ("b_p", "xb.xch.xcore.p"), ("b_n", "xb.xch.xcore.n"),
                       ("p_bus", "bus_p"), ("p_p", "xp.xch.xcore.p"), ("p_n", "xp.xch.xcore.n"),
                       ("n_bus", "bus_n"), ("n_p", "xn.xch.xcore.p"), ("n_n", "xn.xch.xcore.n"),
                       ("r1_p", "xr1.xch.xcore.p"), ("r1_n", "xr1.xch.xcore.n"),
                       ("r2_p", "xr2.xch.xcore.p"), ("r2_n", "xr2.xch.xcore.n")]:
        lines.append(f"let {name}_re = real(v({node}))")
        lines.append(f"let {name}_im = imag(v({node}))")
        columns += [f"{name}_re", f"{name}_im"]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata probe.dat " + " ".join(columns), ".endc", ".end", ""]
    return "\n".join(lines), columns


def noise_deck(settings, root):
    # The noise1 plot keeps every generator's spectrum, which the strobe weighting needs.
    return "\n".join([
        header(settings, "* Model .noise of the channel in D1"),
        f".include {root}/tb/model_noise.inc",
        ".control", "set num_threads=1",
        f"noise v(bus_1) vplevel dec 10 {NOISE_FROM_HZ:g} 100g 1",
        "setplot noise1", "set filetype=ascii", "set rawfileprec=7", "write slot.raw",
        ".endc", ".end", ""])


TIGHT = "reltol=1e-6 vntol=1e-10 abstol=1e-15"
LOOSE = "reltol=1e-4 vntol=1e-6 abstol=1e-12"


def sweep_deck(settings, root, levels):
    lines = [header(settings, "* Model DC sweep of the amplifier in its loop"),
             f".include {root}/tb/model_sweep.inc",
             # the input difference is a few microvolts a step, so the sweep is solved tighter
             f".options {TIGHT}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12"]
    vdd = settings["SIGNOFF_VDD"]
    for index, level in enumerate(levels):
        # The 316 and 100 MOhm paths make the bus fall 3.16 V per volt of vsweep. The off
        # switches' leakage into N shifts the bus at vsweep = 0 by up to 0.3 V (fast_hot),
        # so the range starts from an operating point and ends 0.05 V from each rail. That
        # point only places the range, and at the sweep's tolerances its Newton steps failed
        # at slow_cold on the extracted core, so it is solved at the benches' usual ones.
        lines += [f"alter vplevel dc={level}", "alter vsweep dc=0",
                  f"option {LOOSE}", "op", f"option {TIGHT}", "let start = v(bus_s)",
                  f"let low = (start - {vdd - 0.05:.3f}) / 3.16", "let high = (start - 0.05) / 3.16",
                  "dc vsweep $&low $&high 0.002",
                  "let bus = v(bus_s)", "let p = v(xs.xch.xcore.p)", "let n = v(xs.xch.xcore.n)",
                  f"wrdata sweep{index}.dat bus p n", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sequencer_link(directory, root):
    """A link to the sequencer in the run folder, with a name in lower case.

    ngspice lowers the case of the path in sim_args. A project path with capitals (a clone
    under mktemp's /tmp/tmp.XXXXXXXXXX) then names no file, and d_cosim comes up with no ports.
    """
    name = "sequencer.vvp"
    link = os.path.join(directory, name)
    target = os.path.join(root, "build", "seq2.vvp")
    if not os.path.isfile(target):
        raise BenchError(f"{target} is missing; build it with make rtl")
    try:
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
    except OSError as error:
        raise BenchError(f"cannot link the sequencer: {error}") from error
    return f"./{name}"


def reads_deck(settings, root, sequencer):
    return "\n".join([
        header(settings, "* Model comparison: two reads of the whole channel"),
        f".include {settings['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {root}/tb/model_reads.inc",
        f'.model seqio_logic d_cosim simulation="ivlng" sim_args=["{sequencer}"]',
        ".control", "set num_threads=1",
        "save v(col) v(bus) v(bs) v(br) v(en) v(d1v) v(d2v) v(vdda) v(vref) v(vcm) v(vtst)",
        "tran 0.2n 4.55u 0 1n uic",
        f".include {root}/tb/reads.inc",
        ".endc", ".end", ""])


# RESULTS

def complex_columns(path, names):
    frequency, waves = load(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return frequency, {name: waves[f"{name}_re"] + 1j * waves[f"{name}_im"] for name in names}


def at(frequency, values, target):
    return complex(np.interp(np.log(target), np.log(frequency), values.real)
                   + 1j * np.interp(np.log(target), np.log(frequency), values.imag))


def differential_capacitance(c, beta):
    """P - N device capacitance that gives the network the feedback factor of the AC probe."""
    def excess(value):
        return feedback_factor(dict(c, device_pn=value)) - beta
    high = 10 * (c["cs"] + c["cr"])
    if excess(0.0) * excess(high) > 0:
        raise BenchError(f"no P - N capacitance gives the network the measured beta {beta:.4f}")
    return brentq(excess, 0.0, high, xtol=1e-21, rtol=1e-12)


def device_capacitances(c, top, frequency):
    """Device capacitance of P, N and the tops from the run with a unit current into the tops.

    Each node's charge balance holds the wiring and the kit capacitors known from the
    netlist; what the injected charge needs beyond them is the devices' own. The real part
    drops the DC paths' conductance.
    """
    known = dict(c, device_p=0.0, device_n=0.0, device_t=0.0)
    matrix, to_bus = network(known)
    moves = np.array([top["p"], top["n"], top["top"]])
    injected = np.array([0.0, 0.0, 1.0 / (2j * math.pi * frequency)])
    excess = injected - matrix @ moves + to_bus * top["bus"]
    return [float((excess[i] / moves[i]).real) for i in range(3)]


def amplifier_table(paths, levels, vcm):
    """Output and input difference of the sweep at VCM, and the input's common-mode slope."""
    curves = []
    for path in paths:
        _, waves = load(path, ["bus", "p", "n"])
        bus, difference = waves["bus"], waves["p"] - waves["n"]
        order = np.argsort(bus)
        bus, difference = bus[order], difference[order]
        gain = np.gradient(bus, difference)
        keep = gain > LOW_GAIN
        if np.count_nonzero(keep) < 10:
            raise BenchError(f"{path}: the amplifier shows no gain over its sweep")
        index = np.nonzero(keep)[0]
        span = slice(index[0], index[-1] + 1)
        if not np.all(keep[span]):
            raise BenchError(f"{path}: the amplifier's gain falls under {LOW_GAIN} inside its range")
        curves.append((bus[span], difference[span]))
    (bus0, diff0), (bus1, diff1) = curves[0], curves[1]
    low, high = max(bus0[0], bus1[0]), min(bus0[-1], bus1[-1])
    if high - low < 0.3:
        raise BenchError("the two sweeps share less than 0.3 V of output range")
    grid = np.linspace(low, high, 41)
    shift = np.interp(grid, bus1, diff1) - np.interp(grid, bus0, diff0)
    slope = float(np.mean(shift)) / (levels[1] - levels[0])
    return bus0, diff0, slope


def core_names(root):
    """Schematic name of each device of the core in the bench's netlist."""
    extracted = noise_reader.transistors(os.environ["SIGNOFF_NETLIST"], CORE)
    schematic = noise_reader.transistors(os.path.join(root, "build", f"{CORE}.spice"), CORE)
    return noise_reader.schematic_names(extracted, schematic)


def slot_spectra(directory, names, flicker=False):
    """Sweep, bus density and {device name: density} of the probed copy, from slot.raw.

    Devices are named as measure.noise names them in the noise bench. With flicker set
    only the flicker generators are taken, and the total is their sum.
    """
    frequency, spectra = noise_reader.read_spectra(os.path.join(directory, "slot.raw"))
    if "onoise_spectrum" not in spectra:
        raise BenchError("slot.raw holds no output noise spectrum")
    if flicker:
        spectra = {name: power for name, power in spectra.items() if name.endswith("_flicker")}
    powers = noise_reader.spectrum_powers(spectra)
    copy = noise_reader.CHANNEL.split(".")[0] + "."
    outside = sorted(path for path in powers if not path.startswith(copy))
    if outside:
        raise BenchError(f"slot.raw holds a device {outside[0]} outside the probed copy")
    named = noise_reader.named_powers(powers, f"{noise_reader.CHANNEL}.xcore", names)
    total = sum(named.values(), np.zeros_like(frequency)) if flicker else spectra["onoise_spectrum"]
    return frequency, total, named


def amplifier_density(frequency, named):
    """Summed density of the amplifier groups' devices."""
    zero = np.zeros_like(frequency)
    return sum((power for name, power in named.items()
                if noise_reader.group_of(name) in AMPLIFIER_GROUPS), zero)


def slot_noise(directory, names, gap):
    """Bus noise of D1 - D2 from the transfer-state spectra, weighted for the strobe gap as the
    noise bench weights it.

    Returns the power of the amplifier groups, the transfer switches and the rest over both
    slots, the amplifier's equivalent noise bandwidth and its flicker share. The bandwidth
    is that of a flat density, counted twice, at the level of the amplifier's density
    without flicker at the band's lower edge.
    """
    frequency, total, named = slot_spectra(directory, names)
    slots = noise_reader.slot_powers(frequency, total, named, gap)
    amplifier = sum(slots[name] for name in AMPLIFIER_GROUPS)
    if amplifier <= 0:
        raise BenchError("slot.raw holds no noise of the amplifier's devices")

    flicker_frequency, flicker_total, flicker_named = slot_spectra(directory, names, flicker=True)
    flicker_slots = noise_reader.slot_powers(flicker_frequency, flicker_total, flicker_named, gap)
    flicker = sum(flicker_slots[name] for name in AMPLIFIER_GROUPS)
    floor = (amplifier_density(frequency, named)[0]
             - amplifier_density(flicker_frequency, flicker_named)[0])
    if floor <= 0:
        raise BenchError("the amplifier's density at the band's lower edge is all flicker")
    band = (amplifier - flicker) / (2 * floor)
    return {"amplifier": amplifier, "switches": slots["switches"], "other": slots["other"],
            "band_hz": band, "flicker_share": flicker / amplifier}


def transistor_reads(directory):
    time_axis, waves = load(os.path.join(directory, "reads.dat"),
                            ["col", "bus", "bs", "br", "en", "d1v", "d2v", "vdd", "vref", "vcm", "vtst"])
    reads = extract(time_axis, waves)
    if len(reads) != 3:
        raise BenchError(f"the read deck gave {len(reads)} reads, not a priming read and two")
    first, second = reads[1], reads[2]
    if second.input - first.input < 0.1:
        raise BenchError("the two reads lie less than 100 mV apart")
    gain = (second.output - first.output) / (second.input - first.input)
    return first, second, gain


# BENCH

def recorded_value(root, name):
    return values(load_parameters(os.path.join(root, RECORDED)), [name])[name]


def measure(settings, root):
    directory = settings["SIGNOFF_DIR"]
    prepare(directory, root, settings["PDK_ROOT"])
    core = core_netlist(settings["SIGNOFF_NETLIST"])
    source_netlist = "extracted core netlist ($SIGNOFF_NETLIST)"
    timings = {}

    # KIT PARTS
    sizes = sorted({size for units in core["units"].values() for size in units})
    reset_area, reset_length = core["reset"]
    deck = parts_deck(settings, sizes, (reset_area / reset_length, reset_length), core["bottom"])
    timings["parts"] = ngspice(directory, "parts", deck)
    names = ["leakage_a", "gate_f"] + [f"cap{index}_f" for index in range(len(sizes))]
    parts = read_kv(os.path.join(directory, "parts.kv"), names)
    unit_value = {size: parts[f"cap{index}_f"] for index, size in enumerate(sizes)}
    totals = {role: sum(unit_value[size] for size in units) for role, units in core["units"].items()}

    # AC PROBE
    text, columns = probe_deck(settings, root, core["tail"])
    timings["probe"] = ngspice(directory, "probe", text)
    probe_kv = read_kv(os.path.join(directory, "probe.kv"), ["tail_a", "bus_dc_v"])
    names = sorted({column[:-3] for column in columns})
    frequency, series = complex_columns(os.path.join(directory, "probe.dat"), names)
    bus_run = (series["b_bus"], series["b_p"], series["b_n"])
    p_run = (series["p_bus"], series["p_p"], series["p_n"])
    n_run = (series["n_bus"], series["n_p"], series["n_n"])
    loop, beta_series, _ = return_ratio(bus_run, p_run, n_run)
    phase_margin, crossover, _ = margin(frequency, loop, PROBE_HZ)
    beta = abs(at(frequency, beta_series, PROBE_HZ))
    omega = 2 * math.pi * PROBE_HZ
    differential = {}
    for state in ("r1", "r2"):
        move = at(frequency, series[f"{state}_p"] - series[f"{state}_n"], PROBE_HZ)
        differential[state] = 1.0 / (omega * abs(move))
    top = {key: at(frequency, series[f"t_{key}"], PROBE_HZ) for key in ("p", "n", "top", "bus")}

    # NOISE
    gap = recorded_value(root, "strobe_gap_s")
    timings["noise"] = ngspice(directory, "noise", noise_deck(settings, root))
    slots = slot_noise(directory, core_names(root), gap)

    # DC SWEEP
    levels = [0.12, 0.22]
    timings["sweep"] = ngspice(directory, "sweep", sweep_deck(settings, root, levels))
    sweep_bus, sweep_input, cm_slope = amplifier_table(
        [os.path.join(directory, f"sweep{index}.dat") for index in range(len(levels))], levels, 0.12)

    # PARAMETERS
    kit = f"kit cap_cmim at {settings['SIGNOFF_CORNER']} (AC of one instance), units from the {source_netlist}"
    c_source = lambda role: f"{kit}: {len(core['units'][role])} {role.upper()} units"
    found = []

    def add(name, value, unit, source):
        found.append(Parameter(name, float(value) if np.isscalar(value) else tuple(float(v) for v in value), unit, source))

    for role in ("cs", "cr", "cf", "cfp", "ctp", "ctn", "cc", "top_hold"):
        add(role, totals[role], "F", c_source(role))
    for role in ("cs", "cr", "cf", "cfp", "ctp"):
        add(f"{role}_units", len(core["units"][role]), "", f"{role.upper()} instances in the {source_netlist}")
    unit_width, unit_length = core["units"]["cs"][0]
    add("unit_area_um2", unit_width * unit_length, "um2", f"CS unit size in the {source_netlist}")
    for name, value in core["wiring"].items():
        add(name, value, "F", f"extracted wiring capacitors in the {source_netlist}")
    capacitors = {p.name: p.value for p in found}
    # The two device terms depend on each other a little, so they are solved in turn.
    capacitors["device_pn"] = 0.0
    for _ in range(4):
        devices = device_capacitances(capacitors, top, PROBE_HZ)
        capacitors.update(zip(("device_p", "device_n", "device_t"), devices))
        capacitors["device_pn"] = differential_capacitance(capacitors, beta)
    for name in ("device_p", "device_n", "device_t"):
        add(name, capacitors[name], "F", f"AC probe at {PROBE_HZ:.0e} Hz, unit current into the tied tops "
                                         f"in D1, less the netlist's capacitors")
    add("device_pn", capacitors["device_pn"], "F", "AC probe: P - N capacitance that gives the network "
                                                   "the return ratio's feedback factor")
    add("island_dm_d1", differential["r1"], "F", "AC probe of the D1 island release, unit current into P and out of N")
    add("island_dm_d2", differential["r2"], "F", "AC probe of the D2 island release, unit current into P and out of N")
    add("beta", beta, "", f"return ratio of the D1 loop at {PROBE_HZ:.0e} Hz (AC probe, bus, P and N injections)")
    add("loop_crossover_hz", crossover, "Hz", "crossover of the D1 return ratio (AC probe)")
    add("phase_margin_deg", phase_margin, "deg", "phase margin of the D1 return ratio (AC probe)")
    add("tail_current", probe_kv["tail_a"], "A", f"op of the D1 copy, ids of the {len(core['tail'])} tail transistors")
    add("amp_output_v", sweep_bus, "V", "DC sweep of the amplifier in its loop, islands at VCM")
    add("amp_input_v", sweep_input, "V", "DC sweep of the amplifier in its loop, P - N at each bus level")
    add("amp_common_mode_slope", cm_slope, "V/V", "DC sweeps with P at 0.12 V and 0.22 V, shift of P - N")
    kt = 1.380649e-23 * (settings["SIGNOFF_TEMP"] + 273.15)
    weighting = (f".noise of the channel in D1 from {NOISE_FROM_HZ:.0e} Hz, devices biased between the "
                 f"strobes weighted by 4 sin^2(pi f {1e9 * gap:.0f} ns), the others by 2")
    # A slot's share is half of D1 - D2, so nf kT / (beta Cc) in each slot gives the weighted sum.
    add("amp_noise_factor", slots["amplifier"] / 2 * beta * totals["cc"] / kt, "",
        f"{weighting}: amplifier devices' bus power over two, times beta Cc / kT")
    add("switch_slot_noise_v", math.sqrt(slots["switches"] / 2), "V",
        f"{weighting}: transfer switches' bus noise, half the power")
    add("other_slot_noise_v", math.sqrt(slots["other"] / 2), "V",
        f"{weighting}: bus noise of the references and the rest, half the power")
    add("amp_noise_band_hz", slots["band_hz"], "Hz",
        f"{weighting}: amplifier power without flicker over twice its density at {NOISE_FROM_HZ:.0e} Hz")
    add("amp_flicker_share", slots["flicker_share"], "", f"{weighting}: flicker part of the amplifier power")
    add("temperature_c", settings["SIGNOFF_TEMP"], "C", "corner temperature")
    add("vdd", settings["SIGNOFF_VDD"], "V", "corner supply")
    add("pair_area_um2", core["pair"][0], "um2", f"input transistors gated by P in the {source_netlist}")
    add("reset_area_um2", core["reset"][0], "um2", f"island reset switch on P in the {source_netlist}")
    add("reset_gate_capacitance", parts["gate_f"], "F", "AC of one island reset switch, gate at VDD")
    add("bottom_leakage", parts["leakage_a"], "A", "op of the switches on SP, off, at VCM")
    return found, timings


def compare(parameters, first, second, gain):
    figures = predict.figures(parameters, first.input, second.input)
    error = 100.0 * abs(figures["gain"] / gain - 1.0)
    result = {"gain_error_pct": error, "transistor_gain": gain, "read1_in_mv": 1e3 * first.input,
              "read2_in_mv": 1e3 * second.input}
    result.update(figures)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench")
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        settings = environment()
        directory = settings["SIGNOFF_DIR"]
        measured, timings = measure(settings, root)
        path = os.path.join(directory, "measured.toml")
        with open(path, "w") as handle:
            handle.write(dump(measured))
        parameters = load_parameters(os.path.join(root, RECORDED), path)
        timings["reads"] = ngspice(directory, "reads", reads_deck(settings, root, sequencer_link(directory, root)))
        first, second, gain = transistor_reads(directory)
        result = compare(parameters, first, second, gain)
    except (BenchError, NetlistError, ParameterError, WaveError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    for name, seconds in timings.items():
        result[f"{name}_s"] = seconds
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
