import math

import numpy as np
import pytest

from measure import noise
from measure.waves import WaveError

KT = 1.380649e-23 * 343.15
GAP = 140e-9
CORE = f"{noise.CHANNEL}.xcore"

SCHEMATIC = """* core of two levels
.subckt core ts tr bus p n vdd vss
xamp vdd vss p n bus amp
xnet p n bus vss net
.ends core
.subckt amp vdd vss inp inn out
xfold vdd vss inp inn out fold
.ends amp
.subckt fold vdd vss inp inn out
xm1 tail vbp vdd vdd sg13_lv_pmos w=4u l=0.5u
xm2 f1 inn tail tail sg13_lv_pmos w=3.5u l=0.13u
xm3 f2 inp tail tail sg13_lv_pmos w=3.5u l=0.13u
xm4 f1 vbn vss vss sg13_lv_nmos w=2u l=1u
.ends fold
.subckt net p n bus vss
xmsb bus sb out vss sg13_hv_nmos w=4u l=0.45u
xcs p vss cap_cmim w=10u l=10u
.ends net
"""

# Magic's numbering, two fingers of xm2 with drain and source the other way round, a shorted dummy
EXTRACTED = """* extracted
.subckt core ts tr bus p n vdd vss
X0 xamp_xfold_tail n xamp_xfold_f1 xamp_xfold_tail sg13_lv_pmos w=3.5u l=0.13u
X1 xamp_xfold_f1 n xamp_xfold_tail xamp_xfold_tail sg13_lv_pmos w=3.5u l=0.13u
X2 xamp_xfold_f2 p xamp_xfold_tail xamp_xfold_tail sg13_lv_pmos w=3.5u l=0.13u
X3 xamp_xfold_f1 xamp_xfold_vbn vss vss sg13_lv_nmos w=2u l=1u
X4 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.5u
X5 xamp_xfold_tail xamp_xfold_vbp vdd vdd sg13_lv_pmos w=4u l=0.5u
X6 p vss cap_cmim l=10u w=10u
X7 xnet_out xnet_sb bus vss sg13_hv_nmos w=4u l=0.45u
.ends core
"""

KV = {"cs_sampling_v": 90e-6, "cr_sampling_v": 95e-6, "transfer_per_f": 1 / 300e-15,
      "island_dm_d1_f": 300e-15, "island_dm_d2_f": 600e-15, "kt_j": KT, "slot_bus_v": 0.0}

SWEEP = np.logspace(3, 11, 81)


def write_kv(path, values):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


def write_raw(path, frequency, vectors):
    """An ASCII noise1 plot; vectors is a dict or a list of (name, density) pairs."""
    pairs = list(vectors.items()) if isinstance(vectors, dict) else list(vectors)
    names = [name for name, _ in pairs]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{i + 1}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{density[point]:.15e}" for _, density in pairs]
    path.write_text("\n".join(lines) + "\n")


def generator(device, name, model="nsg13_lv_pmos"):
    return f"onoise_n.{CORE}.{device}.{model}_{name}"


def record(tmp_path, densities, frequency=SWEEP, order=1):
    """A run folder whose generators have the given densities (V/rtHz), plus a resistor of the
    bench; the bus total is their root sum of squares."""
    vectors = dict(list(densities.items())[::order])
    total = np.sqrt(sum(np.asarray(value) ** 2 for value in vectors.values()))
    vectors["onoise_spectrum"] = total
    vectors["inoise_spectrum"] = 0.5 * total
    # the device's own total is wrong in the kit's models and must not be summed
    vectors[f"onoise_n.{CORE}.x0.nsg13_lv_pmos"] = 1e-3 * np.ones_like(frequency)
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    write_raw(tmp_path / "slot.raw", frequency, vectors)
    bus = math.sqrt(noise.band_power(frequency, total ** 2))
    write_kv(tmp_path / "noise.kv", dict(KV, slot_bus_v=bus))
    return bus


def white(level, frequency=SWEEP):
    return level * np.ones_like(frequency)


def measure(tmp_path, gap=GAP, biased=noise.BIASED):
    return noise.measure(str(tmp_path), str(tmp_path / "schematic.spice"), CORE, "core",
                         gap, biased)


def band_sweep(centre, width):
    """A log sweep with points packed around centre, and a density of 10 nV/rtHz on
    centre (1 +- width), zero outside."""
    packed = centre * np.linspace(1 - 2 * width, 1 + 2 * width, 41)
    frequency = np.unique(np.concatenate([SWEEP, packed]))
    inside = np.abs(frequency / centre - 1) <= width * (1 + 1e-9)
    return frequency, np.where(inside, 10e-9, 0.0)


# KNOWN TERMS

def test_known_terms(tmp_path):
    bus = record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    result = measure(tmp_path)
    # 4 kT C (T / 2)^2 by hand: 4 * 4.7376e-21 * 300e-15 / (600e-15)^2 = (125.7 uV)^2
    assert result["d1_reset_uv"] == pytest.approx(125.68, rel=1e-3)
    assert result["d2_reset_uv"] == pytest.approx(125.68 * math.sqrt(2), rel=1e-3)
    assert result["cs_sampling_uv"] == pytest.approx(90.0)
    assert result["cr_sampling_uv"] == pytest.approx(95.0)
    assert result["amplifier_independent_uv"] == pytest.approx(1e6 * bus / math.sqrt(2), rel=1e-6)
    assert result["charge_to_bus_ff"] == pytest.approx(300.0)
    assert result["island_dm_d2_ff"] == pytest.approx(600.0)
    expected = math.sqrt(90 ** 2 + 95 ** 2 + 125.68 ** 2 * 3 + result["amplifier_slots_uv"] ** 2)
    assert result["input_uv"] == pytest.approx(expected, rel=1e-3)
    assert result["strobe_gap_ns"] == pytest.approx(140.0)


def test_islands_in_the_right_slots(tmp_path):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    values = noise.read_kv(tmp_path / "noise.kv")
    values["island_dm_d1_f"], values["island_dm_d2_f"] = 600e-15, 300e-15
    write_kv(tmp_path / "noise.kv", values)
    result = measure(tmp_path)
    assert result["d1_reset_uv"] > result["d2_reset_uv"]


# INTEGRATION

def test_band_power_of_white_and_falling_densities():
    # 1e-16 V^2/Hz from 1 kHz to 100 GHz, and 1e-10 / f^2, which a power law follows exactly
    assert noise.band_power(SWEEP, white(1e-8) ** 2) == pytest.approx(1e-16 * (1e11 - 1e3), rel=1e-9)
    assert noise.band_power(SWEEP, 1e-10 / SWEEP ** 2) == pytest.approx(1e-10 * (1e-3 - 1e-11), rel=2e-5, abs=0)


def test_weighted_white_density_by_hand():
    frequency = np.linspace(0.0, 20e6, 3)[1:]
    omega = 2 * math.pi * GAP
    expected = 2 * (10e6 - (math.sin(omega * 20e6) - math.sin(omega * 10e6)) / omega)
    assert noise.band_power(frequency, np.ones(2), GAP) == pytest.approx(expected, rel=1e-9)


def test_weight_cancels_slow_noise():
    # a density of 1 / f^2 below 1 / dt keeps a fraction (2 pi f dt)^2 / 2 of its independent count
    frequency = np.logspace(3, 4, 11)
    power = 1.0 / frequency ** 2
    ratio = noise.band_power(frequency, power, GAP) / (2 * noise.band_power(frequency, power))
    assert ratio == pytest.approx((2 * math.pi * GAP) ** 2 * 1e7 / 2, rel=1e-3)


# WEIGHTING OF THE BIASED DEVICES

def test_white_density_counts_as_independent(tmp_path):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    result = measure(tmp_path)
    assert result["amplifier_slots_uv"] == pytest.approx(result["amplifier_independent_uv"], rel=1e-3)
    assert result["amp_pair_uv"] == pytest.approx(20e-3 * math.sqrt(1e11 - 1e3) / math.sqrt(2), rel=1e-3)


def test_density_at_the_strobe_rate_cancels(tmp_path):
    frequency, density = band_sweep(1 / GAP, 0.01)
    record(tmp_path, {generator("x0", "idid"): density}, frequency)
    result = measure(tmp_path)
    assert result["amplifier_independent_uv"] > 0.1
    assert result["amplifier_slots_uv"] < 0.05 * result["amplifier_independent_uv"]
    assert result["amp_biased_uv"] < 0.05 * result["amp_biased_independent_uv"]


def test_density_at_half_the_strobe_rate_doubles(tmp_path):
    frequency, density = band_sweep(0.5 / GAP, 0.01)
    record(tmp_path, {generator("x0", "idid"): density}, frequency)
    result = measure(tmp_path)
    assert result["amplifier_slots_uv"] == pytest.approx(math.sqrt(2) * result["amplifier_independent_uv"], rel=2e-3)


def test_switch_density_stays_independent(tmp_path):
    frequency, density = band_sweep(1 / GAP, 0.01)
    record(tmp_path, {generator("x7", "idid", "nsg13_hv_nmos"): density}, frequency)
    result = measure(tmp_path)
    assert result["amplifier_slots_uv"] == pytest.approx(result["amplifier_independent_uv"], rel=1e-6)
    assert result["amp_switches_uv"] == pytest.approx(result["amplifier_slots_uv"], rel=1e-6)


def test_gap_sets_the_cancelled_band(tmp_path):
    frequency, density = band_sweep(0.5 / GAP, 0.01)
    record(tmp_path, {generator("x0", "idid"): density}, frequency)
    assert measure(tmp_path, gap=2 * GAP)["amplifier_slots_uv"] < 0.05 * measure(tmp_path)["amplifier_slots_uv"]


@pytest.mark.parametrize("gap", [0.0, -GAP])
def test_gap_that_is_not_positive_fails(tmp_path, gap):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    with pytest.raises(WaveError):
        measure(tmp_path, gap=gap)


def test_swapped_device_changes_the_figure(tmp_path):
    frequency, density = band_sweep(0.5 / GAP, 0.01)
    record(tmp_path, {generator("x0", "idid"): density,
                      generator("x7", "idid", "nsg13_hv_nmos"): 0.5 * density}, frequency)
    assigned = measure(tmp_path)
    swapped = measure(tmp_path, biased=noise.BIASED - {"xamp.xfold.xm2"} | {"xnet.xmsb"})
    # near 1 / (2 dt) a biased device counts 4 and an independent one 2: (4 + 2/4) against (2 + 4/4)
    ratio = swapped["amplifier_slots_uv"] / assigned["amplifier_slots_uv"]
    assert ratio == pytest.approx(math.sqrt(3.0 / 4.5), rel=2e-3)
    assert swapped["amp_pair_uv"] == pytest.approx(assigned["amp_pair_uv"] / math.sqrt(2), rel=2e-3)


def test_biased_set_holds_the_first_stage_and_not_the_switched_devices():
    assert {"xamp.xfold.xm2", "xamp.xfold.xm11", "xamp.xout.xm3", "xamp.xout.xm4",
            "xamp.xbias.xm19"} <= noise.BIASED
    assert not {"xamp.xfold.xm12", "xamp.xout.xm1", "xamp.xout.xm2", "xamp.xout.xm5",
                "xamp.xout.xm12", "xnet.xmsb", f"/{noise.CHANNEL}.xsample.xmxbar"} & noise.BIASED


# GROUPS AND DENSITIES

def test_groups_sum_their_devices(tmp_path):
    record(tmp_path, {generator("x0", "flicker"): white(3e-9), generator("x0", "idid"): white(4e-9),
                      generator("x1", "idid"): white(12e-9), generator("x2", "igig"): white(9e-9),
                      generator("x3", "idid", "nsg13_lv_nmos"): white(20e-9),
                      generator("x5", "idid"): white(0.0),
                      "onoise_rcolumn_thermal": white(30e-9)})
    result = measure(tmp_path)
    band = 1e-3 * math.sqrt(1e11 - 1e3) / math.sqrt(2)
    # pair: X0 and X1 are fingers of xm2, X2 is xm3
    assert result["amp_pair_uv"] == pytest.approx(math.sqrt(25 + 144 + 81) * band, rel=1e-3)
    assert result["amp_sinks_uv"] == pytest.approx(20 * band, rel=1e-3)
    assert result["amp_loads_uv"] == 0
    assert result["amp_other_uv"] == pytest.approx(30 * band, rel=1e-6)


def test_duplicate_generators_add(tmp_path):
    # PSP reports flicker twice a device, and both must count
    raw = tmp_path / "slot.raw"
    write_raw(raw, SWEEP[:2], [("onoise_spectrum", [5e-9, 5e-9]), (generator("x0", "flicker"), [3e-9, 3e-9]),
                               (generator("x0", "flicker"), [4e-9, 4e-9])])
    frequency, spectra = noise.read_spectra(raw)
    powers = noise.spectrum_powers(spectra)
    assert powers[f"{CORE}.x0"] == pytest.approx([25e-18, 25e-18], rel=1e-6, abs=0)


def test_device_order_does_not_matter(tmp_path):
    densities = {generator("x0", "idid"): white(4e-9), generator("x2", "igig"): white(9e-9),
                 generator("x3", "idid", "nsg13_lv_nmos"): SWEEP ** -0.5 * 1e-6}
    record(tmp_path, densities, order=1)
    first = measure(tmp_path)
    record(tmp_path, densities, order=-1)
    assert measure(tmp_path) == pytest.approx(first)


def test_bus_density_at_its_frequencies(tmp_path):
    # 100 nV/rtHz at 1 MHz falling as 1 / sqrt(f)
    record(tmp_path, {generator("x0", "flicker"): 100e-9 * np.sqrt(1e6 / SWEEP)})
    result = measure(tmp_path)
    assert result["bus_1mhz_nv_rthz"] == pytest.approx(100.0, rel=1e-6)
    assert result["bus_10mhz_nv_rthz"] == pytest.approx(100 / math.sqrt(10), rel=1e-6)
    assert result["bus_1ghz_nv_rthz"] == pytest.approx(100 / math.sqrt(1000), rel=1e-6)


def test_density_outside_the_sweep_fails():
    with pytest.raises(WaveError):
        noise.density_at(SWEEP[:30], white(1e-16)[:30], 1e9)


# BAD RECORDS

def test_unmatched_device_fails(tmp_path):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("X3 xamp_xfold_f1 xamp_xfold_vbn",
                                                            "X3 xamp_xfold_f2 xamp_xfold_vbn"))
    with pytest.raises(WaveError):
        measure(tmp_path)


def test_missing_and_garbled_records_fail(tmp_path):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    text = (tmp_path / "noise.kv").read_text()
    (tmp_path / "noise.kv").write_text(text.replace("kt_j", "kt"))
    with pytest.raises(WaveError):
        measure(tmp_path)
    (tmp_path / "noise.kv").write_text(text.replace("= 9", "= x9"))
    with pytest.raises(WaveError):
        measure(tmp_path)


@pytest.mark.parametrize("garble", ["truncated", "word", "nan", "backwards", "no total", "complex"])
def test_garbled_density_file_fails(tmp_path, garble):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    raw = tmp_path / "slot.raw"
    lines = raw.read_text().splitlines()
    if garble == "truncated":
        lines = lines[:-2]
    elif garble == "word":
        lines[-1] = "\tfast"
    elif garble == "nan":
        lines[-1] = "\tnan"
    elif garble == "backwards":
        second = lines.index(" 1\t" + f"{SWEEP[1]:.15e}")
        lines[second] = " 1\t9.0e+02"
    elif garble == "no total":
        lines = [line.replace("onoise_spectrum", "onoise_sum") for line in lines]
    else:
        lines = [line.replace("Flags: real", "Flags: complex") for line in lines]
    raw.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        measure(tmp_path)


def test_missing_density_file_fails(tmp_path):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    (tmp_path / "slot.raw").unlink()
    with pytest.raises(WaveError):
        measure(tmp_path)
    assert noise.main(["--dir", str(tmp_path), "--schematic", str(tmp_path / "schematic.spice"),
                       "--core-cell", "core", "--strobe-gap", "140e-9"]) == 1


def test_missing_strobe_gap_fails(tmp_path):
    record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    with pytest.raises(SystemExit):
        noise.main(["--dir", str(tmp_path), "--schematic", str(tmp_path / "schematic.spice"),
                    "--core-cell", "core"])


def test_record_from_another_run_fails(tmp_path):
    bus = record(tmp_path, {generator("x0", "idid"): white(20e-9)})
    write_kv(tmp_path / "noise.kv", dict(KV, slot_bus_v=1.1 * bus))
    with pytest.raises(WaveError):
        measure(tmp_path)


# INTEGRATED RECORDS OF THE MODEL BENCH

def test_one_point_record_joins_duplicate_generators(tmp_path):
    raw = tmp_path / "slot.raw"
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real", "No. Variables: 3",
             "No. Points: 1", "Variables:", "\t0\tonoise_total\tvoltage",
             "\t1\tonoise_total_n.x1.xm2.nsg13_lv_pmos_flicker\tvoltage",
             "\t2\tonoise_total_n.x1.xm2.nsg13_lv_pmos_flicker\tvoltage",
             "Values:", " 0\t5e-6", "\t3e-6", "\t4e-6"]
    raw.write_text("\n".join(lines) + "\n")
    values = noise.read_raw(raw)
    assert values["onoise_total_n.x1.xm2.nsg13_lv_pmos_flicker"] == pytest.approx(5e-6)
    assert noise.generator_powers(values) == {"x1.xm2": pytest.approx(25e-12, rel=1e-6, abs=0)}
