import numpy as np
import pytest

from measure import psrr
from measure.waves import WaveError
from tests import synth

FREQUENCY = np.logspace(3, 7, 81)


def records(a_dm=2000.0, a_vdd=10.0, sup_diff=-4e-3 + 1e-3j):
    """Closed-loop records of two instances that share an amplifier of known gains."""
    ones = np.ones_like(FREQUENCY)
    in_diff = 1e-3 * (1 - 0.2j) * ones
    return {"in_out": a_dm * in_diff, "in_diff": in_diff,
            "sup_out": a_vdd + a_dm * sup_diff * ones, "sup_diff": sup_diff * ones}


def test_psrr_of_known_gains():
    result = psrr.psrr(FREQUENCY, at=1e5, **records())
    assert result["psrr_db"] == pytest.approx(20 * np.log10(200), abs=1e-6)
    assert result["adm_db"] == pytest.approx(20 * np.log10(2000), abs=1e-6)


def test_psrr_refers_to_the_amplifier_input_not_the_output():
    # the same amplifier with the island term doubled must read the same PSRR
    base = psrr.psrr(FREQUENCY, at=1e5, **records(sup_diff=-2e-3))
    moved = psrr.psrr(FREQUENCY, at=1e5, **records(sup_diff=-4e-3))
    assert base["psrr_db"] == pytest.approx(moved["psrr_db"], abs=1e-6)


def test_psrr_follows_the_supply_gain():
    quiet = psrr.psrr(FREQUENCY, at=1e5, **records(a_vdd=5.0))
    loud = psrr.psrr(FREQUENCY, at=1e5, **records(a_vdd=10.0))
    assert quiet["psrr_db"] - loud["psrr_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_psrr_outside_the_record_fails():
    with pytest.raises(WaveError):
        psrr.psrr(FREQUENCY, at=1e8, **records())


def test_missing_and_garbled_records_fail(tmp_path):
    assert psrr.main(["--file", str(tmp_path / "none.dat")]) == 1
    columns = {}
    for name, value in records().items():
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    path = tmp_path / "psrr.dat"
    synth.write_table(path, FREQUENCY, columns, scale_name="frequency")
    assert psrr.main(["--file", str(path)]) == 0
    text = path.read_text().splitlines()
    text[3] = text[3].replace("e", "#", 1)
    path.write_text("\n".join(text) + "\n")
    assert psrr.main(["--file", str(path)]) == 1
    del columns["sup_diff_im"]
    synth.write_table(path, FREQUENCY, columns, scale_name="frequency")
    assert psrr.main(["--file", str(path)]) == 1
