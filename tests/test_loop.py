import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop
from measure.waves import WaveError
from tests import synth

FREQUENCY = np.logspace(4, np.log10(3e9), 400)


def two_pole(dc_gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(dc_gain, first, second):
    # crossover of |T| = 1 for two real poles, then the phase of each pole there
    a, b = first ** 2, second ** 2
    x = 0.5 * (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain ** 2)))
    crossover = np.sqrt(x)
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


# feedback network from the bus to the islands, and the share of the loop through P
BP, BN, SHARE_P = 0.1, 0.35, 0.3


def runs(t, gain_check=False):
    """Bus and island voltages of the three injections of a loop with return ratio t.

    The amplifier's partial gains are chosen so that -(ap BP + an BN) = t, with a share of
    -0.3 t through P; the island runs drive P and N in unequal mixes.
    """
    ap = SHARE_P * t / BP
    an = -(1 + SHARE_P) * t / BN
    impedance = 1 / (2j * np.pi * FREQUENCY * 1.5e-12)
    bus_run = (impedance, BP * impedance, BN * impedance)
    p_1, n_1 = 1.0 + 0.2j, 0.3
    p_2, n_2 = -0.1, 0.8 - 0.1j
    p_run = (ap * p_1 + an * n_1, p_1 * np.ones_like(t), n_1 * np.ones_like(t))
    n_run = (ap * p_2 + an * n_2, p_2 * np.ones_like(t), n_2 * np.ones_like(t))
    return bus_run, p_run, n_run, 0.5 * (ap - an)


def write(path, t_d1, t_ts=None, configurations=("d1", "ts")):
    t_ts = t_d1 if t_ts is None else t_ts
    columns = {}
    for name, t in (("d1", t_d1), ("ts", t_ts)):
        if name not in configurations:
            continue
        for injection, run in zip(("b", "p", "n"), runs(t)[:3]):
            for node, value in zip(("bus", "p", "n"), run):
                value = value * np.ones_like(FREQUENCY)
                columns[f"{name}_{injection}_{node}_re"] = value.real
                columns[f"{name}_{injection}_{node}_im"] = value.imag
    synth.write_table(path, FREQUENCY, columns, scale_name="frequency")


def test_return_ratio_of_known_loop():
    t = two_pole(1e4, 5e3, 80e6)
    bus_run, p_run, n_run, gain = runs(t)
    found, beta, amplifier = loop.return_ratio(bus_run, p_run, n_run)
    assert np.allclose(found, t, rtol=1e-9)
    assert np.allclose(beta, BN - BP)
    assert np.allclose(amplifier, gain)
    # P and N swapped in the network turns the feedback positive
    swapped = (bus_run[0], bus_run[2], bus_run[1])
    inverted, _, _ = loop.return_ratio(swapped, p_run, n_run)
    assert not np.allclose(inverted, t)
    assert np.real(inverted[0]) < 0 < np.real(t[0])


def test_island_runs_that_cannot_be_told_apart_fail():
    t = two_pole(1e4, 5e3, 80e6)
    bus_run, p_run, _, _ = runs(t)
    with pytest.raises(WaveError):
        loop.return_ratio(bus_run, p_run, p_run)


def test_two_pole_margin_and_crossover():
    expected, crossover = expected_margin(1e4, 5e3, 80e6)
    pm, found, lag = loop.margin(FREQUENCY, two_pole(1e4, 5e3, 80e6), 1e6)
    assert pm == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(crossover, rel=1e-3)
    assert lag == pytest.approx(np.degrees(np.arctan(1e6 / 5e3) + np.arctan(1e6 / 80e6)), abs=0.05)
    assert 55 < expected < 65


def test_forty_five_degrees():
    # an integrator and a pole at the crossover: |T| = 1 and 135 degrees of lag there
    s = 1j * 2 * np.pi * FREQUENCY
    pole = 2 * np.pi * 40e6
    t = np.sqrt(2) * pole / (s * (1 + s / pole))
    pm, crossover, _ = loop.margin(FREQUENCY, t, 1e6)
    assert pm == pytest.approx(45.0, abs=0.1)
    assert crossover == pytest.approx(40e6, rel=1e-3)


def test_inverted_loop_never_passes():
    healthy, _, _ = loop.margin(FREQUENCY, two_pole(1e4, 5e3, 80e6), 1e6)
    pm, _, lag = loop.margin(FREQUENCY, -two_pole(1e4, 5e3, 80e6), 1e6)
    assert lag > 180
    assert pm == pytest.approx(healthy - 180, abs=0.1)
    assert pm < 0


def test_margin_uses_the_unwrapped_phase():
    # a double pole puts the crossover lag past 180 degrees, where a wrapped phase reads a margin
    # of the same size with the wrong sign (about 6 degrees here)
    def magnitude(f):
        return 1e4 / (np.sqrt(1 + (f / 5e3) ** 2) * (1 + (f / 20e6) ** 2)) - 1

    crossover = brentq(magnitude, 1e6, 1e9)
    lag = np.degrees(np.arctan(crossover / 5e3) + 2 * np.arctan(crossover / 20e6))
    s = 2j * np.pi * FREQUENCY
    t = two_pole(1e4, 5e3, 20e6) / (1 + s / (2 * np.pi * 20e6))
    pm, found, _ = loop.margin(FREQUENCY, t, 1e6)
    assert found == pytest.approx(crossover, rel=1e-3)
    assert pm == pytest.approx(180 - lag, abs=0.1)
    assert pm < 0


def test_worst_configuration_in_both_orders(tmp_path):
    low, _ = expected_margin(1e4, 5e3, 50e6)
    high, _ = expected_margin(1e4, 5e3, 120e6)
    path = tmp_path / "loop.dat"
    write(path, two_pole(1e4, 5e3, 50e6), two_pole(1e4, 5e3, 120e6))
    first = loop.figures(str(path), 1e6)
    write(path, two_pole(1e4, 5e3, 120e6), two_pole(1e4, 5e3, 50e6))
    second = loop.figures(str(path), 1e6)
    assert first["pm_deg"] == pytest.approx(low, abs=0.1)
    assert second["pm_deg"] == pytest.approx(low, abs=0.1)
    assert first["pm_test_deg"] == pytest.approx(high, abs=0.1)
    assert second["pm_d1_deg"] == pytest.approx(high, abs=0.1)
    assert first["beta"] == pytest.approx(BN - BP)
    gain = abs(np.interp(np.log(1e6), np.log(FREQUENCY), np.abs(runs(two_pole(1e4, 5e3, 50e6))[3])))
    assert first["gbw_mhz"] == pytest.approx(gain, rel=1e-3)


def test_loop_without_crossover_fails():
    with pytest.raises(WaveError):
        loop.margin(FREQUENCY, two_pole(1e8, 5e3, 1e12), 1e6)


def test_loop_below_unity_at_reference_fails():
    with pytest.raises(WaveError):
        loop.margin(FREQUENCY, two_pole(10, 5e3, 80e6), 1e6)


def test_missing_and_garbled_records_fail(tmp_path):
    assert loop.main(["--file", str(tmp_path / "none.dat")]) == 1
    path = tmp_path / "loop.dat"
    write(path, two_pole(1e4, 5e3, 80e6))
    text = path.read_text().splitlines()
    text[7] = text[7].replace("e", "q", 2)
    path.write_text("\n".join(text) + "\n")
    assert loop.main(["--file", str(path)]) == 1


def test_record_without_test_configuration_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write(path, two_pole(1e4, 5e3, 80e6), configurations=("d1",))
    assert loop.main(["--file", str(path)]) == 1
    assert loop.main(["--file", str(path), "--configurations", "d1"]) == 0
