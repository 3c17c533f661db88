import numpy as np
import pytest

from model import reads
from model.waves import WaveError, crossings, load, settling_time
from tests import synth

RAMP = [(1.0 - step, 1.0) for step in (0.0, 0.07, 0.14, 0.21, 0.28, 0.35)]


def run(tmp_path, bench, argv=(), **kwargs):
    time, waves = synth.record(kwargs.pop("levels", RAMP), **kwargs)
    path = tmp_path / "reads.dat"
    synth.write(path, time, waves)
    args = reads.main.__globals__["argparse"].Namespace(prime=0, over_range=0, ratio=4.0)
    for key, value in dict(argv).items():
        setattr(args, key, value)
    return reads.figures(bench, str(path), args)


# EDGES AND SAMPLES

def test_crossings_tell_rise_from_fall():
    time = np.linspace(0, 4, 401)
    value = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.0], abs=0.011)
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.0], abs=0.011)


def test_settling_time_of_known_exponential():
    time = np.arange(0, 100e-9, 0.01e-9)
    value = 0.6 - 0.4 * np.exp(-time / 5e-9)
    expected = 5e-9 * np.log(0.4 / 0.4e-3)
    assert settling_time(time, value, 0.0, time[-1], 0.4e-3) == pytest.approx(expected, rel=0.01)


# RAMP

def test_ramp_gain_of_two(tmp_path):
    figures = run(tmp_path, "ramp")
    assert figures["gain"] == pytest.approx(2.0, rel=1e-3)
    assert figures["monotonic"] == 1


def test_ramp_gain_sign_follows_reset_minus_signal(tmp_path):
    inverted = [(reset, signal) for signal, reset in RAMP]
    assert run(tmp_path, "ramp", levels=inverted)["gain"] == pytest.approx(2.0, rel=1e-3)
    assert run(tmp_path, "ramp", gain=-2.0)["gain"] == pytest.approx(-2.0, rel=1e-3)


def test_ramp_leaves_out_over_range_read(tmp_path):
    levels = RAMP + [(0.4, 1.0)]
    figures = run(tmp_path, "ramp", {"over_range": 1}.items(), levels=levels)
    assert figures["gain"] == pytest.approx(2.0, rel=1e-3)


def test_ramp_prime_read_is_dropped(tmp_path):
    levels = [(0.2, 1.0)] + RAMP
    figures = run(tmp_path, "ramp", {"prime": 1}.items(), levels=levels)
    assert figures["read0_in_mv"] == pytest.approx(0.0, abs=1e-6)


def test_folding_over_range_is_not_monotonic():
    x = [0.0, 0.1, 0.2, 0.5]
    assert not reads.monotonic(x, [0.0, 0.2, 0.4, 0.05])
    assert not reads.monotonic(x[::-1], [0.05, 0.4, 0.2, 0.0])
    assert reads.monotonic(x, [0.0, 0.2, 0.4, 0.9])
    assert reads.monotonic(x[::-1], [0.9, 0.4, 0.2, 0.0])


def test_swapped_sample_edges_fail(tmp_path):
    with pytest.raises(WaveError):
        run(tmp_path, "ramp", swap_samples=True)


# INL

def test_inl_of_straight_line_is_zero(tmp_path):
    assert run(tmp_path, "inl")["inl_pct"] == pytest.approx(0.0, abs=1e-3)


def test_inl_of_bowed_line():
    x = np.linspace(0, 1, 11)
    y = x + 0.01 * (x - 0.5) ** 2
    line = np.polyfit(x, y, 1)
    expected = 100 * np.max(np.abs(y - np.polyval(line, x))) / np.ptp(y)
    assert reads.inl_percent(x, y) == pytest.approx(expected, rel=1e-6)
    assert 0.1 < expected < 0.2


# OFFSET, SUPPLY, TEST MODE

def test_offset_residual_and_raw(tmp_path):
    figures = run(tmp_path, "offset", levels=[(0.8, 0.8)], offset=0.012)
    assert figures["residual_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["raw_mv"] == pytest.approx(12.0, abs=1e-3)


def test_supply_shift_in_both_orders(tmp_path):
    up = run(tmp_path, "supply", levels=[(0.8, 1.0), (0.8, 1.0005)])
    down = run(tmp_path, "supply", levels=[(0.8, 1.0005), (0.8, 1.0)])
    assert up["shift_mv"] == pytest.approx(1.0, rel=1e-3)
    assert down["shift_mv"] == pytest.approx(1.0, rel=1e-3)


def test_testmode_gain_error(tmp_path):
    # test read: shorted inputs, so its output comes from the synthetic gain alone
    levels = [(0.9, 1.0), (0.7, 1.0), (0.95, 1.0)]
    figures = run(tmp_path, "testmode", levels=levels, vtst=0.05 + 4 * 0.05 * 1.01)
    assert figures["normal_gain"] == pytest.approx(2.0, rel=1e-6)
    assert figures["test_gain"] == pytest.approx(2.0 / 1.01, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-3)


def test_settle_of_known_time_constant(tmp_path):
    figures = run(tmp_path, "settle", levels=[(0.8, 1.0)], tau=4e-9)
    assert figures["d1_ns"] == pytest.approx(4 * np.log(400 / 0.4), rel=0.02)
    assert figures["step_mv"] == pytest.approx(400.0, rel=1e-6)


def test_settle_too_late_fails(tmp_path):
    with pytest.raises(WaveError):
        run(tmp_path, "settle", levels=[(0.8, 1.0)], tau=12e-9)


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    assert reads.main(["ramp", "--file", str(tmp_path / "none.dat")]) == 1


def test_missing_column_fails(tmp_path):
    time, waves = synth.record(RAMP)
    path = tmp_path / "reads.dat"
    synth.write(path, time, waves, names=[n for n in synth.NAMES if n != "d2v"])
    with pytest.raises(WaveError):
        load(str(path), reads.SIGNALS)


def test_garbled_value_fails(tmp_path):
    time, waves = synth.record(RAMP)
    path = tmp_path / "reads.dat"
    synth.write(path, time, waves)
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    assert reads.main(["ramp", "--file", str(path)]) == 1


def test_truncated_row_fails(tmp_path):
    time, waves = synth.record(RAMP)
    path = tmp_path / "reads.dat"
    synth.write(path, time, waves)
    with open(path, "a") as handle:
        handle.write("1e-9 0.5\n")
    assert reads.main(["ramp", "--file", str(path)]) == 1


def test_record_without_strobe_fails(tmp_path):
    time, waves = synth.record(RAMP)
    waves["d1v"][:] = 0
    path = tmp_path / "reads.dat"
    synth.write(path, time, waves)
    assert reads.main(["ramp", "--file", str(path)]) == 1
