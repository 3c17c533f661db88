import numpy as np
import pytest

from measure import references
from measure.waves import WaveError
from tests import synth

NAMES = ["time"] + references.SIGNALS
ROW = 1000e-9
# row marks: BS and BR instants, release, D1 and D2 strobes
MARKS = {"bs": 300e-9, "br": 500e-9, "release": 520e-9, "d1": 700e-9, "d2": 840e-9}


def record(rows, vcm=0.12, vref=0.2, vdd=1.2):
    """Rows of reference steps: each row is {event: (VCM offset, VREF offset)} held for 10 ns from the event."""
    time = np.arange(0.0, ROW * len(rows), 0.5e-9)
    waves = {name: np.zeros_like(time) for name in references.SIGNALS}
    waves["vdd"][:] = vdd
    waves["vcm"][:] = vcm
    waves["vref"][:] = vref
    for index, row in enumerate(rows):
        base = index * ROW
        inside = (time >= base) & (time < base + ROW)
        waves["bs"][inside & (time < base + MARKS["bs"])] = vdd
        waves["br"][inside & (time < base + MARKS["br"])] = vdd
        waves["nrst"][inside & ((time < base + MARKS["release"]) | (time >= base + 900e-9))] = vdd
        for name, event in (("d1v", "d1"), ("d2v", "d2")):
            waves[name][(time >= base + MARKS[event] - 10e-9) & (time < base + MARKS[event])] = vdd
        for event, (vcm_step, vref_step) in row.items():
            window = (time >= base + MARKS[event] - 5e-9) & (time < base + MARKS[event] + 5e-9)
            waves["vcm"][window] += vcm_step
            waves["vref"][window] += vref_step
    return time, waves


def figures(tmp_path, rows, prime=0, names=NAMES, **kwargs):
    time, waves = record(rows, **kwargs)
    path = tmp_path / "refs.dat"
    synth.write(path, time, waves, names)
    return references.main(["--file", str(path), "--prime", str(prime)]), path


def test_known_excursions_with_their_signs(tmp_path):
    time, waves = record([{"bs": (50e-6, 0.0), "br": (-20e-6, 0.0), "d1": (0.0, 30e-6), "release": (0.0, -8e-6)}])
    result = references.excursions(time, waves)
    assert result["vcm_bs_uv"] == pytest.approx(50.0, abs=0.5)
    assert result["vcm_br_uv"] == pytest.approx(-20.0, abs=0.5)
    assert result["vcm_release_uv"] == pytest.approx(0.0, abs=0.5)
    assert result["vref_release_uv"] == pytest.approx(-8.0, abs=0.5)
    assert result["vcm_bs_br_uv"] == pytest.approx(70.0, abs=0.5)
    assert result["vref_d1_d2_uv"] == pytest.approx(30.0, abs=0.5)
    assert result["vcm_peak_mv"] == pytest.approx(0.05, abs=1e-4)


def test_instants_follow_the_edges():
    time, waves = record([{}])
    row = references.instants(time, waves)[0]
    for event, mark in MARKS.items():
        assert row[event] == pytest.approx(mark, abs=0.3e-9)


def test_worst_row_is_taken_in_either_order():
    small = {"bs": (10e-6, 0.0), "d2": (0.0, 5e-6)}
    large = {"bs": (-40e-6, 0.0), "d2": (0.0, -25e-6)}
    for rows in ([small, large], [large, small]):
        result = references.excursions(*record(rows))
        assert result["vcm_bs_uv"] == pytest.approx(-40.0, abs=0.5)
        assert result["vref_d1_d2_uv"] == pytest.approx(25.0, abs=0.5)


def test_primed_rows_are_left_out():
    result = references.excursions(*record([{"bs": (-90e-6, 0.0)}, {"bs": (10e-6, 0.0)}]), prime=1)
    assert result["vcm_bs_uv"] == pytest.approx(10.0, abs=0.5)


def test_missing_release_fails():
    time, waves = record([{}])
    waves["nrst"][:] = waves["vdd"]
    with pytest.raises(WaveError):
        references.excursions(time, waves)


def test_missing_column_fails(tmp_path):
    status, _ = figures(tmp_path, [{}], names=[name for name in NAMES if name != "nrst"])
    assert status == 1


def test_garbled_or_missing_file_fails(tmp_path):
    status, path = figures(tmp_path, [{}])
    assert status == 0
    path.write_text(path.read_text().replace("e-", "x-", 1))
    assert references.main(["--file", str(path)]) == 1
    assert references.main(["--file", str(tmp_path / "absent.dat")]) == 1
