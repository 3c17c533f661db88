import numpy as np
import pytest

from measure import column
from measure.waves import WaveError
from tests import synth

SWEEP = np.arange(0.0, 1.5001, 0.002)
SIGNAL_AT, RESET_AT, IDLE_AT = 1190e-9, 1690e-9, 400e-9


def mirror(knee=0.05, current=2e-6):
    # the current is 1 % low where tanh(v / knee) = 0.99, at v = 2.6467 knee
    return current * np.tanh(SWEEP / knee)


def test_one_percent_limit_of_known_mirror():
    limit, current = column.saturation_limit(SWEEP, mirror(), 0.01)
    assert limit == pytest.approx(0.05 * np.arctanh(0.99), abs=5e-4)
    assert current == pytest.approx(2e-6, rel=1e-6)
    five, _ = column.saturation_limit(SWEEP, mirror(), 0.05)
    assert five == pytest.approx(0.05 * np.arctanh(0.95), abs=5e-4)


def test_limit_scales_with_the_knee():
    limit, _ = column.saturation_limit(SWEEP, mirror(knee=0.1), 0.01)
    assert limit == pytest.approx(0.1 * np.arctanh(0.99), abs=5e-4)


def test_sweep_average_cancels_the_capacitive_current():
    # a capacitance that grows at low levels adds to the current going up and takes it going down
    charge = 50e-9 * (1 + 1 / (0.05 + SWEEP))
    level = np.concatenate([SWEEP, SWEEP[-2::-1]])
    sunk = np.concatenate([mirror() + charge, (mirror() - charge)[-2::-1]])
    averaged = column.sweep_average(level, sunk)
    limit, _ = column.saturation_limit(*averaged, 0.01)
    assert limit == pytest.approx(0.05 * np.arctanh(0.99), abs=5e-4)
    biased, _ = column.saturation_limit(SWEEP, mirror() + charge, 0.01)
    assert biased < limit - 0.005


def test_sweep_without_return_fails():
    with pytest.raises(WaveError):
        column.sweep_average(SWEEP, mirror())


def test_headroom_of_known_levels():
    result = column.headroom(0.55, 1.0, 0.13)
    assert result["headroom_mv"] == pytest.approx(1e3 * (1.0 - 0.35 - 0.13))
    assert result["swing_v"] == pytest.approx(0.45)


def test_short_or_reversed_swing_fails():
    with pytest.raises(WaveError):
        column.headroom(0.7, 1.0, 0.13)
    with pytest.raises(WaveError):
        column.headroom(1.0, 0.55, 0.13)


def test_mirror_that_never_drops_fails():
    with pytest.raises(WaveError):
        column.saturation_limit(SWEEP, np.full_like(SWEEP, 2e-6), 0.01)


def write_records(directory, col_signal=0.55, col_reset=1.0):
    time = np.linspace(0, 1.7e-6, 1701)
    level = np.where(time < 1.2e-6, col_signal, col_reset)
    synth.write_table(directory / "idle.dat", np.linspace(0, 400e-9, 401), {"fd": np.full(401, 0.5)})
    synth.write_table(directory / "read.dat", time,
                      {"col": level, "fd": level + 1.0, "fdidle": np.full_like(time, 0.5)})
    level = np.concatenate([SWEEP, SWEEP[-2::-1]])
    sunk = np.concatenate([mirror(), mirror()[-2::-1]])
    synth.write_table(directory / "sweep.dat", np.arange(level.size) * 1e-8, {"level": level, "sunk": sunk})


def arguments(directory):
    return ["--dir", str(directory), "--signal-at", str(SIGNAL_AT), "--reset-at", str(RESET_AT),
            "--idle-at", str(IDLE_AT)]


def test_bench_records(tmp_path, capsys):
    write_records(tmp_path)
    assert column.main(arguments(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 1e3 * (1.0 - 0.35 - 0.05 * np.arctanh(0.99))
    assert float(printed["headroom_mv"]) == pytest.approx(expected, abs=0.5)
    assert float(printed["swing_v"]) == pytest.approx(0.45, abs=1e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    write_records(tmp_path)
    (tmp_path / "idle.dat").unlink()
    assert column.main(arguments(tmp_path)) == 1
    write_records(tmp_path)
    text = (tmp_path / "sweep.dat").read_text().splitlines()
    text[10] = text[10].split()[0]
    (tmp_path / "sweep.dat").write_text("\n".join(text) + "\n")
    assert column.main(arguments(tmp_path)) == 1
