import numpy as np
import pytest

from measure import power, reads
from measure.waves import WaveError
from tests import synth

TIME = np.linspace(0, 1e-6, 1001)


def table(path, supplies, gates):
    columns = {name: np.full_like(TIME, value) for name, value in zip(power.SUPPLIES, supplies)}
    columns.update({name: np.full_like(TIME, value) for name, value in zip(power.HV_GATES, gates)})
    synth.write_table(path, TIME, columns)


def test_power_sums_every_supply(tmp_path):
    path = tmp_path / "power.dat"
    table(path, [300e-6, 20e-6, 10e-6, 5e-6, 1e-6], [3.3] * 8)
    args = reads.parser().parse_args(["ramp"])
    figures = power.power_figures(str(path), args)
    assert figures["power_uw"] == pytest.approx(336.0, rel=1e-9)
    assert figures["vddd_uw"] == pytest.approx(20.0, rel=1e-9)


def test_average_of_a_ramp():
    assert power.average(TIME, TIME * 1e3, 0.5e-6) == pytest.approx(0.75e-3, rel=1e-9)


def test_largest_hv_gate_in_both_orders(tmp_path):
    path = tmp_path / "power.dat"
    args = reads.parser().parse_args(["ramp"])
    gates = [3.0] * 8
    gates[0] = 3.4
    table(path, [1e-6] * 5, gates)
    first = power.power_figures(str(path), args)["hv_gate_max_v"]
    table(path, [1e-6] * 5, gates[::-1])
    last = power.power_figures(str(path), args)["hv_gate_max_v"]
    assert first == pytest.approx(3.4)
    assert last == pytest.approx(3.4)


def test_missing_supply_fails(tmp_path):
    path = tmp_path / "power.dat"
    columns = {name: np.ones_like(TIME) for name in power.SUPPLIES[1:] + power.HV_GATES}
    synth.write_table(path, TIME, columns)
    with pytest.raises(WaveError):
        power.power_figures(str(path), reads.parser().parse_args(["ramp"]))
