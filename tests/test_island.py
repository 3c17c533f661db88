import numpy as np
import pytest

from measure import island
from measure.waves import WaveError
from tests import synth

FREQUENCY = np.logspace(4, np.log10(3e9), 200)


def impedances(c_p, c_n, coupling=5e-15, miller=2e-3, hold=1e-8):
    """Impedance matrix of two islands with capacitance c_p and c_n to quiet nets, a
    coupling between them, a DC path each and an amplifier term on P that follows P - N."""
    s = 2j * np.pi * FREQUENCY
    follows = miller / (1 + s / (2 * np.pi * 20e6))
    y = np.empty((FREQUENCY.size, 2, 2), dtype=complex)
    y[:, 0, 0] = hold + s * (c_p + coupling) + follows
    y[:, 0, 1] = -s * coupling - follows
    y[:, 1, 0] = -s * coupling
    y[:, 1, 1] = hold + s * (c_n + coupling)
    return np.linalg.inv(y)


def write(path, z, drop=None):
    columns = {}
    for run, column in (("p", 0), ("n", 1)):
        for node, row in (("p", 0), ("n", 1)):
            columns[f"{run}_{node}_re"] = z[:, row, column].real
            columns[f"{run}_{node}_im"] = z[:, row, column].imag
    if drop:
        del columns[drop]
    synth.write_table(path, FREQUENCY, columns, scale_name="frequency")


def swap_islands(z):
    return z[:, ::-1, ::-1]


def test_known_islands(tmp_path):
    path = tmp_path / "island.dat"
    write(path, impedances(350e-15, 341e-15))
    found = island.figures(str(path), 1e6)
    assert found["island_p_ff"] == pytest.approx(350.0, abs=0.01)
    assert found["island_n_ff"] == pytest.approx(341.0, abs=0.01)
    assert found["island_diff_ff"] == pytest.approx(9.0, abs=0.01)


def test_swapped_islands_change_sign(tmp_path):
    path = tmp_path / "island.dat"
    write(path, swap_islands(impedances(350e-15, 341e-15)))
    found = island.figures(str(path), 1e6)
    assert found["island_p_ff"] == pytest.approx(341.0, abs=0.01)
    assert found["island_n_ff"] == pytest.approx(350.0, abs=0.01)
    assert found["island_diff_ff"] == pytest.approx(-9.0, abs=0.01)


def test_runs_that_cannot_be_told_apart_fail():
    z = impedances(350e-15, 341e-15)
    run = (z[:, 0, 0], z[:, 1, 0])
    with pytest.raises(WaveError):
        island.capacitances(FREQUENCY, run, run)


def test_inductive_island_fails(tmp_path):
    path = tmp_path / "island.dat"
    write(path, -impedances(350e-15, 341e-15))
    with pytest.raises(WaveError):
        island.figures(str(path), 1e6)


def test_reference_outside_record_fails(tmp_path):
    path = tmp_path / "island.dat"
    write(path, impedances(350e-15, 341e-15))
    with pytest.raises(WaveError):
        island.figures(str(path), 5e9)


def test_missing_and_garbled_records_fail(tmp_path):
    assert island.main(["--file", str(tmp_path / "none.dat")]) == 1
    path = tmp_path / "island.dat"
    write(path, impedances(350e-15, 341e-15), drop="n_p_im")
    assert island.main(["--file", str(path)]) == 1
    write(path, impedances(350e-15, 341e-15))
    assert island.main(["--file", str(path)]) == 0
    text = path.read_text().splitlines()
    text[9] = text[9].replace("e", "q", 2)
    path.write_text("\n".join(text) + "\n")
    assert island.main(["--file", str(path)]) == 1
