import math

import pytest

from measure import noise
from measure.waves import WaveError

KT = 1.380649e-23 * 343.15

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
.ends core
"""

KV = {"cs_sampling_v": 90e-6, "cr_sampling_v": 95e-6, "transfer_per_f": 1 / 300e-15,
      "island_dm_d1_f": 300e-15, "island_dm_d2_f": 600e-15, "kt_j": KT, "slot_bus_v": 0.0}


def write_kv(path, values):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\tv({name})\tvoltage" for i, name in enumerate(names)]
    lines += ["Values:", f" 0\t{vectors[names[0]]:.15e}"]
    lines += [f"\t{vectors[name]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def generators(device, values):
    return {f"onoise_total_n.xch.xcore.{device}.nsg13_lv_pmos_{g}": v for g, v in values.items()}


def record(tmp_path, order=1):
    """A run folder whose pair makes 5 uV and 12 uV on X0, 9 uV on X2; the sink 20 uV; a
    resistor 30 uV; the core's devices listed in the given order."""
    vectors = {}
    parts = [generators("x0", {"flicker": 3e-6, "idid": 4e-6}),
             generators("x1", {"idid": 12e-6}),
             generators("x2", {"igig": 9e-6}),
             {"onoise_total_n.xch.xcore.x3.nsg13_lv_nmos_idid": 20e-6},
             {"onoise_total_n.xch.xcore.x5.nsg13_lv_pmos_idid": 0.0}]
    for part in parts[::order]:
        vectors.update(part)
    # the device's own total is wrong in the kit's models and must not be summed
    vectors["onoise_total_n.xch.xcore.x0.nsg13_lv_pmos"] = 1e-3
    vectors["onoise_total_rcolumn_thermal"] = 30e-6
    total = math.sqrt(25e-12 + 144e-12 + 81e-12 + 400e-12 + 900e-12)
    vectors["onoise_total"] = total
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    write_raw(tmp_path / "slot.raw", vectors)
    write_kv(tmp_path / "noise.kv", dict(KV, slot_bus_v=total))
    return total


def measure(tmp_path):
    return noise.measure(str(tmp_path), str(tmp_path / "schematic.spice"), "xch.xcore", "core")


def test_known_terms(tmp_path):
    total = record(tmp_path)
    result = measure(tmp_path)
    # 4 kT C (T / 2)^2 by hand: 4 * 4.7376e-21 * 300e-15 / (600e-15)^2 = (125.7 uV)^2
    assert result["d1_reset_uv"] == pytest.approx(125.68, rel=1e-3)
    assert result["d2_reset_uv"] == pytest.approx(125.68 * math.sqrt(2), rel=1e-3)
    assert result["cs_sampling_uv"] == pytest.approx(90.0)
    assert result["cr_sampling_uv"] == pytest.approx(95.0)
    assert result["amplifier_slots_uv"] == pytest.approx(1e6 * total / math.sqrt(2))
    assert result["charge_to_bus_ff"] == pytest.approx(300.0)
    assert result["island_dm_d2_ff"] == pytest.approx(600.0)
    expected = math.sqrt(90 ** 2 + 95 ** 2 + 125.68 ** 2 * 3 + (1e6 * total) ** 2 / 2)
    assert result["input_uv"] == pytest.approx(expected, rel=1e-3)


def test_groups_sum_their_devices(tmp_path):
    record(tmp_path)
    result = measure(tmp_path)
    # pair: X0 and X1 are fingers of xm2, X2 is xm3
    assert result["amp_pair_uv"] == pytest.approx(math.sqrt(25 + 144 + 81) / math.sqrt(2), rel=1e-6)
    assert result["amp_sinks_uv"] == pytest.approx(20 / math.sqrt(2), rel=1e-6)
    assert result["amp_loads_uv"] == 0
    assert result["amp_other_uv"] == pytest.approx(30 / math.sqrt(2), rel=1e-6)


def test_device_order_does_not_matter(tmp_path):
    record(tmp_path, order=1)
    first = measure(tmp_path)
    record(tmp_path, order=-1)
    assert measure(tmp_path) == pytest.approx(first)


def test_islands_in_the_right_slots(tmp_path):
    record(tmp_path)
    values = noise.read_kv(tmp_path / "noise.kv")
    values["island_dm_d1_f"], values["island_dm_d2_f"] = 600e-15, 300e-15
    write_kv(tmp_path / "noise.kv", values)
    result = measure(tmp_path)
    assert result["d1_reset_uv"] > result["d2_reset_uv"]


def test_unmatched_device_fails(tmp_path):
    record(tmp_path)
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("X3 xamp_xfold_f1 xamp_xfold_vbn",
                                                            "X3 xamp_xfold_f2 xamp_xfold_vbn"))
    with pytest.raises(WaveError):
        measure(tmp_path)


def test_missing_and_garbled_records_fail(tmp_path):
    record(tmp_path)
    text = (tmp_path / "noise.kv").read_text()
    (tmp_path / "noise.kv").write_text(text.replace("kt_j", "kt"))
    with pytest.raises(WaveError):
        measure(tmp_path)
    (tmp_path / "noise.kv").write_text(text.replace("= 9", "= x9"))
    with pytest.raises(WaveError):
        measure(tmp_path)
    record(tmp_path)
    raw = (tmp_path / "slot.raw").read_text().splitlines()
    (tmp_path / "slot.raw").write_text("\n".join(raw[:-2]) + "\n")
    with pytest.raises(WaveError):
        measure(tmp_path)
    record(tmp_path)
    (tmp_path / "slot.raw").unlink()
    assert noise.main(["--dir", str(tmp_path), "--schematic", str(tmp_path / "schematic.spice"),
                       "--core-cell", "core"]) == 1


def test_record_from_another_run_fails(tmp_path):
    total = record(tmp_path)
    write_kv(tmp_path / "noise.kv", dict(KV, slot_bus_v=1.1 * total))
    with pytest.raises(WaveError):
        measure(tmp_path)
