from types import SimpleNamespace

import numpy as np
import pytest

from measure import reads
from measure.waves import WaveError, crossings, load, settle_profile, settling_time, slewing_interval
from tests import synth

RAMP = [(1.0 - step, 1.0) for step in (0.0, 0.07, 0.14, 0.21, 0.28, 0.35)]


# inputs that take D1 from 0.15 V to VDD - 0.15 V at 1.2 V
FULL = [(1.0 - step, 1.0) for step in np.linspace(-0.025, 0.425, 7)]


def arguments(**changes):
    args = reads.parser().parse_args(["ramp"])
    for key, value in changes.items():
        setattr(args, key, value)
    return args


def run(tmp_path, bench, argv=(), **kwargs):
    time, waves = synth.record(kwargs.pop("levels", RAMP), **kwargs)
    path = tmp_path / "reads.dat"
    synth.write(path, time, waves)
    return reads.figures(bench, str(path), arguments(**dict(argv)))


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


def test_over_range_input_is_printed(tmp_path):
    levels = RAMP + [(0.4, 1.0)]
    figures = run(tmp_path, "ramp", {"over_range": 1}.items(), levels=levels)
    assert figures["over_range_in_mv"] == pytest.approx(600.0, rel=1e-6)


# STROBE AND ENABLE

def test_strobe_to_enable_of_known_hold(tmp_path):
    figures = run(tmp_path, "ramp", hold_d1=5e-9, hold_d2=8e-9)
    assert figures["strobe_to_en_ns"] == pytest.approx(5.0, abs=0.15)


def test_strobe_to_enable_takes_the_least_in_either_slot(tmp_path):
    first = run(tmp_path, "ramp", hold_d1=7e-9, hold_d2=3e-9)
    second = run(tmp_path, "ramp", hold_d1=3e-9, hold_d2=7e-9)
    assert first["strobe_to_en_ns"] == pytest.approx(3.0, abs=0.15)
    assert second["strobe_to_en_ns"] == pytest.approx(3.0, abs=0.15)


def test_strobe_to_enable_takes_the_least_over_reads():
    early = SimpleNamespace(d1_hold=6e-9, d2_hold=9e-9)
    late = SimpleNamespace(d1_hold=9e-9, d2_hold=4e-9)
    assert reads.strobe_to_enable([early, late]) == pytest.approx(4e-9)
    assert reads.strobe_to_enable([late, early]) == pytest.approx(4e-9)


def test_enable_falling_before_the_strobe_reads_negative(tmp_path):
    figures = run(tmp_path, "ramp", hold_d1=-5e-9)
    assert figures["strobe_to_en_ns"] == pytest.approx(-5.0, abs=0.15)


# INL

def test_inl_of_straight_line_is_zero(tmp_path):
    figures = run(tmp_path, "inl", levels=FULL)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["d1_low_v"] == pytest.approx(0.15, abs=1e-6)
    assert figures["d1_high_v"] == pytest.approx(1.05, abs=1e-6)


def test_inl_short_of_the_output_range_fails(tmp_path):
    with pytest.raises(WaveError):
        run(tmp_path, "inl", levels=FULL[1:])
    with pytest.raises(WaveError):
        run(tmp_path, "inl", levels=FULL[:-1])


def test_inl_worst_point_first_and_last():
    # one end point off the line by d: its residual is d (1 - 1/11 - 25/110) over a span of 10 - d
    x = np.arange(11.0)
    d = 0.05
    expected = 100 * d * (1 - 1 / 11 - 25 / 110) / (10 - d)
    first = x.copy()
    first[0] += d
    last = x.copy()
    last[-1] -= d
    assert reads.inl_percent(x, first) == pytest.approx(expected, rel=1e-6)
    assert reads.inl_percent(x, last) == pytest.approx(expected, rel=1e-6)


def test_inl_of_bowed_line():
    x = np.linspace(0, 1, 11)
    y = x + 0.01 * (x - 0.5) ** 2
    line = np.polyfit(x, y, 1)
    expected = 100 * np.max(np.abs(y - np.polyval(line, x))) / np.ptp(y)
    assert reads.inl_percent(x, y) == pytest.approx(expected, rel=1e-6)
    assert 0.1 < expected < 0.2


# OFFSET, SUPPLY, TEST MODE

def test_offset_residual_and_raw(tmp_path):
    # a gain of 1.9 and a 0.9 mV residual on every D1: the intercepts at zero input remain,
    # whichever read comes first and whichever way the dark read's levels lie
    levels = [(0.8, 0.92), (0.8, 0.8006)]
    first = run(tmp_path, "offset", levels=levels, gain=1.9, offset=0.012, residual=0.0009)
    second = run(tmp_path, "offset", levels=[(0.8006, 0.8), (0.8, 0.92)], gain=1.9, offset=0.012,
                 residual=-0.0009)
    assert first["residual_mv"] == pytest.approx(0.9, rel=1e-3)
    assert first["signed_mv"] == pytest.approx(0.9, rel=1e-3)
    assert first["raw_mv"] == pytest.approx(12.9, rel=1e-3)
    assert first["input_mv"] == pytest.approx(0.6, rel=1e-3)
    assert first["gain"] == pytest.approx(1.9, rel=1e-6)
    assert second["residual_mv"] == pytest.approx(0.9, rel=1e-3)
    assert second["signed_mv"] == pytest.approx(-0.9, rel=1e-3)
    assert second["raw_mv"] == pytest.approx(11.1, rel=1e-3)
    assert second["input_mv"] == pytest.approx(120.0, rel=1e-3)


def test_offset_without_a_brighter_read_fails(tmp_path):
    with pytest.raises(WaveError):
        run(tmp_path, "offset", levels=[(0.8, 0.8006)])
    with pytest.raises(WaveError):
        run(tmp_path, "offset", levels=[(0.8, 0.81), (0.8, 0.8006)])


STEPPED = {"levels": [(0.8, 1.0), (0.8, 1.0005)], "step": (580e-9, 0.03)}


def test_supply_shift_in_both_orders(tmp_path):
    up = run(tmp_path, "supply", **STEPPED, residual=[0.0, 0.0007])
    down = run(tmp_path, "supply", **STEPPED, residual=[0.0007, 0.0])
    assert up["shift_mv"] == pytest.approx(0.7, rel=1e-3)
    assert up["signed_shift_mv"] == pytest.approx(0.7, rel=1e-3)
    assert down["shift_mv"] == pytest.approx(0.7, rel=1e-3)
    assert down["signed_shift_mv"] == pytest.approx(-0.7, rel=1e-3)


def test_supply_shift_leaves_out_the_pixel_levels(tmp_path):
    # the second read's input is 0.5 mV larger, which moves D1 - D2 by 1 mV but is no shift
    figures = run(tmp_path, "supply", **STEPPED)
    assert figures["input_change_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["stepped_mv"] - figures["quiet_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["shift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_supply_step_lead_and_direction(tmp_path):
    # the second read's reset sample is at 600 ns and the step's midpoint 0.5 ns after 580 ns
    up = run(tmp_path, "supply", **STEPPED)
    down = run(tmp_path, "supply", levels=STEPPED["levels"], vdd=1.32, step=(580e-9, -0.03))
    assert up["step_lead_ns"] == pytest.approx(19.5, abs=0.1)
    assert up["step_mv"] == pytest.approx(30.0, rel=1e-3)
    assert up["vdd_high_v"] == pytest.approx(1.23, abs=1e-6)
    assert down["step_lead_ns"] == pytest.approx(19.5, abs=0.1)
    assert down["step_mv"] == pytest.approx(-30.0, rel=1e-3)
    assert down["vdd_low_v"] == pytest.approx(1.29, abs=1e-6)


def test_supply_without_step_fails(tmp_path):
    with pytest.raises(WaveError):
        run(tmp_path, "supply", levels=STEPPED["levels"])


def test_supply_step_in_the_wrong_read_fails(tmp_path):
    with pytest.raises(WaveError):
        run(tmp_path, "supply", levels=STEPPED["levels"], step=(100e-9, 0.03))


def test_testmode_gain_error(tmp_path):
    # test read: shorted inputs, so its output comes from the synthetic gain alone; the
    # channel offset is common to D1 and D2 and must drop out
    levels = [(0.9, 1.0), (0.7, 1.0), (0.95, 1.0)]
    figures = run(tmp_path, "testmode", levels=levels, offset=0.007, vtst=0.05 + 4 * 0.05 * 1.01)
    assert figures["normal_gain"] == pytest.approx(2.0, rel=1e-6)
    assert figures["test_gain"] == pytest.approx(2.0 / 1.01, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-3)
    assert figures["d2_v"] == pytest.approx(0.207, abs=1e-6)


def test_settle_of_known_time_constant(tmp_path):
    figures = run(tmp_path, "settle", levels=[(0.8, 1.0)], tau=4e-9)
    assert figures["d1_ns"] == pytest.approx(4 * np.log(400 / 0.4), rel=0.02)
    assert figures["step_mv"] == pytest.approx(400.0, rel=1e-5)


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


# BUS CAPACITANCE

def probe(capacitance=1.5e-12, leakage=0.0):
    time = np.linspace(0, 600e-9, 6001)
    voltage = np.interp(time, [0, 300e-9, 400e-9, 500e-9, 600e-9], [0.3, 0.3, 0.9, 0.3, 0.3])
    # leakage out of the bus that grows with its level, as the idle PMOS pairs' does
    current = -capacitance * np.gradient(voltage, time) + leakage * voltage / 0.9
    return time, current, voltage


def test_bus_capacitance_of_known_ramp():
    time, current, voltage = probe()
    rise, fall = (310e-9, 390e-9), (410e-9, 490e-9)
    assert reads.bus_capacitance(time, current, voltage, rise, fall) == pytest.approx(1.5e-12, rel=1e-3)
    time, current, voltage = probe(capacitance=0.75e-12)
    assert reads.bus_capacitance(time, current, voltage, rise, fall) == pytest.approx(0.75e-12, rel=1e-3)


def test_bus_capacitance_leaves_out_leakage():
    time, current, voltage = probe(leakage=2e-6)
    capacitance = reads.bus_capacitance(time, current, voltage, (310e-9, 390e-9), (410e-9, 490e-9))
    assert capacitance == pytest.approx(1.5e-12, rel=1e-3)
    one_way = -reads.charge(time, current, 310e-9, 390e-9) / 0.48
    assert one_way < 1.4e-12


def test_bus_capacitance_without_ramp_fails():
    time = np.linspace(0, 600e-9, 6001)
    flat = np.full_like(time, 0.3)
    with pytest.raises(WaveError):
        reads.bus_capacitance(time, np.zeros_like(time), flat, (310e-9, 390e-9), (410e-9, 490e-9))
    _, current, voltage = probe()
    with pytest.raises(WaveError):
        reads.bus_capacitance(time, current, voltage, (410e-9, 490e-9), (310e-9, 390e-9))


# LONG WAIT

def test_longwait_change_and_wait(tmp_path):
    # the last read's input is 1 mV larger, which is no change, and it has 3 mV more at D1
    figures = run(tmp_path, "longwait", levels=[(0.8, 1.0), (0.8, 1.001)], residual=[0.0, 0.003])
    assert figures["change_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["change_pct"] == pytest.approx(0.75, rel=1e-3)
    assert figures["last_mv"] - figures["first_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["last_wait_us"] == pytest.approx(0.1, abs=1e-3)
    reverse = run(tmp_path, "longwait", levels=[(0.8, 1.001), (0.8, 1.0)], residual=[0.003, 0.0])
    assert reverse["change_mv"] == pytest.approx(-3.0, rel=1e-3)


def test_longwait_needs_two_reads(tmp_path):
    with pytest.raises(WaveError):
        run(tmp_path, "longwait", levels=[(0.8, 1.0)])


def slewing_step(sign, kick=0.06, rate=23e6, ramp=18e-9, tau=4e-9):
    """A kick of 60 mV in 0.3 ns, a ramp at 23 V/us for 18 ns, then an exponential tail."""
    time = np.arange(0.0, 150e-9, 0.05e-9)
    kicked = kick * np.clip(time / 0.3e-9, 0.0, 1.0)
    ramped = rate * np.clip(time, 0.0, ramp)
    tail = np.where(time > ramp, rate * tau * (1 - np.exp(-(time - ramp) / tau)), 0.0)
    return time, 0.2 + sign * (kicked + ramped + tail)


def test_slewing_interval_of_known_ramp():
    for sign in (1, -1):
        time, value = slewing_step(sign)
        # the ramp ends at 18 ns; the tail's slope is half of the ramp's 4 ln 2 = 2.8 ns later,
        # and the 5 ns span reads the bend up to 2.5 ns late
        found = slewing_interval(time, value, 0.0, 150e-9)
        assert 18e-9 < found < 23.5e-9


def test_slewing_interval_scales_with_the_ramp():
    short = slewing_interval(*slewing_step(1, ramp=9e-9), 0.0, 150e-9)
    long = slewing_interval(*slewing_step(1, ramp=18e-9), 0.0, 150e-9)
    assert long - short == pytest.approx(9e-9, abs=0.5e-9)


def test_slewing_interval_of_short_window_fails():
    time, value = slewing_step(1)
    with pytest.raises(WaveError):
        slewing_interval(time, value, 0.0, 5e-9)


# SETTLING PROFILE

def ringing_step(sign, ring=0.05, tau=5e-9):
    """A ramp from 0.2 V past the final 0.6 V by ring in 10 ns, then an exponential return."""
    time = np.arange(0.0, 150e-9, 0.05e-9)
    peak = 0.4 + ring
    rising = peak * np.clip(time / 10e-9, 0.0, 1.0)
    value = np.where(time < 10e-9, rising, 0.4 + ring * np.exp(-(time - 10e-9) / tau))
    return time, 0.2 + sign * value


def test_settle_profile_of_known_ring():
    for sign in (1, -1):
        time, value = ringing_step(sign)
        ring, errors = settle_profile(time, value, 0.0, 149e-9)
        assert ring == pytest.approx(0.05, rel=1e-3)
        expected = [sign * 0.05 * np.exp(-(after - 10) / 5) for after in (30, 40, 50)]
        assert errors == pytest.approx(expected, rel=1e-3, abs=1e-9)


def test_settle_profile_reads_a_dip_short_of_the_final_value():
    for sign in (1, -1):
        # up to 0.55 V in 10 ns, back to 0.52 V by 12 ns, then on to 0.6 V
        time = np.arange(0.0, 150e-9, 0.05e-9)
        value = np.interp(time, [0, 10e-9, 12e-9, 30e-9, 150e-9], [0.2, 0.55, 0.52, 0.6, 0.6])
        ring, errors = settle_profile(time, 0.2 + sign * (value - 0.2), 0.0, 149e-9)
        assert ring == pytest.approx(0.03, rel=1e-3)
        assert errors == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_settle_profile_without_ring_reads_the_shortfall():
    for sign in (1, -1):
        time = np.arange(0.0, 150e-9, 0.05e-9)
        value = 0.6 + sign * (-0.4 * np.exp(-time / 8e-9))
        ring, errors = settle_profile(time, value, 0.0, 149e-9)
        assert ring == pytest.approx(0.0, abs=1e-6)
        # the bus sits short of its final value, below it for a rise and above it for a fall
        assert errors[0] == pytest.approx(-sign * 0.4 * (np.exp(-30 / 8) - np.exp(-149 / 8)), rel=1e-3)
        assert abs(errors[0]) > abs(errors[1]) > abs(errors[2])


def test_settle_profile_of_short_window_fails():
    time, value = ringing_step(1)
    with pytest.raises(WaveError):
        settle_profile(time, value, 0.0, 45e-9)


def test_settle_profile_of_flat_value_fails():
    time = np.arange(0.0, 150e-9, 0.05e-9)
    with pytest.raises(WaveError):
        settle_profile(time, np.full(time.size, 0.6), 0.0, 149e-9)


def test_settle_prints_ring_and_errors(tmp_path):
    figures = run(tmp_path, "settle", levels=[(0.8, 1.0)], tau=4e-9)
    assert figures["ring_mv"] >= 0.0
    assert abs(figures["error_30ns_mv"]) > abs(figures["error_50ns_mv"])
    assert abs(figures["error_30ns_mv"]) < 0.4
