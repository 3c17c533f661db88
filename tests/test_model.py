import math
import os

import numpy as np
import pytest

from model import bench, channel, netlist, params

CASES = os.path.join(os.path.dirname(__file__), "cases")
KT = 1.380649e-23 * 300.0


def case(name):
    return os.path.join(CASES, name)


def bare(cs=600e-15, cf=300e-15, ct=150e-15, **changes):
    """A network of the kit capacitors alone, balanced: CFP matches CF and, in test rows, CTP
    matches CTN."""
    c = {name: 0.0 for name in channel.CAPACITORS}
    c.update(cs=cs, cr=cs, cf=cf, cfp=cf, ctp=ct, ctn=ct)
    c.update(changes)
    return c


def linear_amplifier(gain, offset=0.0, slope=0.0):
    output = np.linspace(0.05, 1.15, 23)
    return channel.Amplifier(output, offset + (output - 0.2) / gain, slope, 0.12)


# GAIN

def test_ideal_gain_is_the_capacitor_ratio():
    assert channel.ideal_gain(bare()) == pytest.approx(2.0, rel=1e-12)
    assert channel.ideal_gain(bare(cf=200e-15)) == pytest.approx(3.0, rel=1e-12)


def test_top_parasitic_alone_leaves_the_ratio():
    assert channel.ideal_gain(bare(top_hold=200e-15, wiring_t0=50e-15)) == pytest.approx(2.0, rel=1e-12)


def test_island_imbalance_moves_the_gain_both_ways():
    # extra capacitance on P holds P back as the islands rise, and on N the other way
    on_p = channel.ideal_gain(bare(wiring_p0=10e-15))
    on_n = channel.ideal_gain(bare(wiring_n0=10e-15))
    assert on_p < 2.0 < on_n
    assert 2.0 - on_p == pytest.approx(on_n - 2.0, rel=0.05)


def test_feedback_factor_of_the_bare_network():
    # bus to ground through CF, CR, CS and CFP in series: 100 fF, so N moves 2/3 and P 1/3
    c = bare()
    p, n, top = channel.island_moves(c, bus=1.0)
    assert channel.feedback_factor(c) == pytest.approx(n - p)
    assert channel.feedback_factor(c) == pytest.approx(1 / 3, rel=1e-12)
    # in a test row CTP and CTN load the islands as well
    assert channel.feedback_factor(c, test_row=True) < channel.feedback_factor(c)


@pytest.mark.parametrize("ctp, ctn", [(100e-15, 200e-15), (200e-15, 100e-15)])
def test_normal_read_ignores_the_test_capacitors_and_the_test_read_uses_them(ctp, ctn):
    c = bare(ctp=ctp, ctn=ctn)
    without = bare(ct=0.0)
    assert channel.ideal_gain(c) == pytest.approx(2.0, rel=1e-12)
    assert channel.feedback_factor(c) == pytest.approx(channel.feedback_factor(without), rel=1e-12)

    # With an ideal amplifier P and N move together by q / (CFP + CTP), and N's charge
    # balance gives the bus (CF + CTN) / CF times that.
    expected = ctp * (300e-15 + ctn) / (300e-15 * (300e-15 + ctp))
    assert channel.test_charge_output(c, 1e12) == pytest.approx(expected, rel=1e-6)
    assert channel.test_charge_output(without, 1e12) == pytest.approx(0.0, abs=1e-12)


def test_outer_plate_wiring_counts_by_row():
    # to the fixed nets it loads P in a normal row only; to P it adds to CTP in a test row only
    to_fixed = bare(wiring_tp0=10e-15)
    assert channel.ideal_gain(to_fixed) == pytest.approx(channel.ideal_gain(bare(wiring_p0=10e-15)), rel=1e-12)
    assert channel.test_charge_output(to_fixed, 1e12) == pytest.approx(channel.test_charge_output(bare(), 1e12))
    to_island = bare(wiring_ctp=10e-15)
    assert channel.ideal_gain(to_island) == pytest.approx(2.0, rel=1e-12)
    assert channel.test_charge_output(to_island, 1e12) == pytest.approx(
        channel.test_charge_output(bare(ctp=160e-15), 1e12), rel=1e-9)


def test_finite_gain_correction_sign_and_size():
    c = bare()
    beta = channel.feedback_factor(c)
    factor = channel.finite_gain_factor(1000.0, beta)
    assert factor == pytest.approx(1.0 / (1.0 + 1.0 / (1000.0 * beta)))
    assert factor < 1.0
    assert 1.0 - factor == pytest.approx(1.0 / (1000.0 * beta), rel=0.01)
    assert channel.linear_gain(c, 1000.0) == pytest.approx(2.0 * factor, rel=1e-9)


def test_large_signal_solve_agrees_with_the_linear_gain():
    c = bare()
    amplifier = linear_amplifier(1000.0, offset=1e-3)
    gain = channel.read_gain(c, amplifier, 0.04, 0.28, 0.2, 0.12)
    assert gain == pytest.approx(channel.linear_gain(c, 1000.0), rel=1e-6)


def test_raw_offset_is_the_input_offset_times_the_noise_gain():
    c = bare()
    amplifier = linear_amplifier(1e6, offset=1e-3)
    beta = channel.feedback_factor(c)
    # P - N must be +1 mV, which the bus makes by falling
    assert channel.raw_offset(c, amplifier, 0.2, 0.12) == pytest.approx(-1e-3 / beta, rel=1e-3)


def test_island_swing_scales_with_the_input_and_grows_with_ct_shorted():
    amplifier = linear_amplifier(1e5)
    shorted = bare()
    # the same network with CTP and CTN on fixed nets, as when they sat on VCM
    held = bare(wiring_p0=150e-15, wiring_n0=150e-15)
    small = channel.island_swing(shorted, amplifier, 0.1, 0.2, 0.12)
    large = channel.island_swing(shorted, amplifier, 0.2, 0.2, 0.12)
    assert large == pytest.approx(2 * small, rel=1e-3)
    assert abs(small) > 1e-3
    assert abs(small) > abs(channel.island_swing(held, amplifier, 0.1, 0.2, 0.12)) * 1.1


def test_common_mode_term_moves_the_gain():
    c = bare()
    flat = channel.read_gain(c, linear_amplifier(1e5), 0.04, 0.28, 0.2, 0.12)
    sloped = channel.read_gain(c, linear_amplifier(1e5, slope=-1e-3), 0.04, 0.28, 0.2, 0.12)
    assert sloped != pytest.approx(flat, rel=1e-5)


def test_amplifier_table_must_rise():
    output = np.linspace(0.1, 1.0, 10)
    with pytest.raises(params.ParameterError):
        channel.Amplifier(output, np.r_[output[:5], output[4::-1]] / 1000, 0.0, 0.12)
    with pytest.raises(params.ParameterError):
        linear_amplifier(1000.0).input_for(1.3, 0.12)


def test_charge_transfer_is_one_over_cf():
    assert channel.charge_transfer(bare()) == pytest.approx(1.0 / 300e-15, rel=1e-9)


# NOISE

def test_sampling_noise_is_kt_over_c():
    assert channel.sampling_noise(KT, 600e-15, 0.0) == pytest.approx(math.sqrt(KT / 600e-15))
    assert channel.sampling_noise(KT, 600e-15, 0.0) == pytest.approx(83.07e-6, rel=1e-3)
    # a bottom-plate parasitic adds charge noise on the frozen node
    assert channel.sampling_noise(KT, 600e-15, 60e-15) == pytest.approx(math.sqrt(1.1 * KT / 600e-15))


def test_reset_noise_of_two_equal_islands():
    # islands of 450 fF each: C_dm 225 fF, charge 1/CF to the bus, referred by the gain of 2
    value = channel.reset_noise(KT, 225e-15, 1 / 300e-15, 2.0)
    assert value == pytest.approx(math.sqrt(2 * KT * 450e-15) / 600e-15)


def test_amplifier_noise_and_sum():
    slot = channel.amplifier_slot_noise(3.0, KT, 0.2, 3.5e-12)
    assert slot == pytest.approx(math.sqrt(3.0 * KT / 0.7e-12))
    assert channel.both_slots(slot, 2.0) == pytest.approx(slot / math.sqrt(2))
    assert channel.total_noise({"a": 3e-6, "b": 4e-6}) == pytest.approx(5e-6)
    assert channel.total_noise({"known": 90e-6, "zero": 0.0}) == pytest.approx(90e-6)


# SETTLING AND OFFSET

def test_settling_linear_and_slewing():
    tau = channel.time_constant(40e6)
    assert tau == pytest.approx(3.979e-9, rel=1e-3)
    # 0.4 V at 200 V/us and 4 ns never slews
    assert channel.settling_time(0.4, 1e-3, 200e6, tau) == pytest.approx(tau * math.log(1000))
    # at 50 V/us it slews 8 ns less one tau, then settles the last SR tau
    rate = 50e6
    expected = 0.4 / rate - tau + tau * math.log(rate * tau / 0.4e-3)
    assert channel.settling_time(0.4, 1e-3, rate, tau) == pytest.approx(expected)
    assert channel.slewing_time(0.4, rate, tau) == pytest.approx(0.4 / rate - tau)
    assert channel.slew_rate(400e-6, 4e-12) == pytest.approx(100e6)


def test_pelgrom_terms():
    assert channel.pair_offset_sigma(2.2e-3, 9.0) == pytest.approx(math.sqrt(2) * 2.2e-3 / 3.0)
    assert channel.injection_mismatch_sigma(1.6e-15, 3.9e-3, 0.16) == pytest.approx(
        math.sqrt(2) * 1.6e-15 * 3.9e-3 / 0.4 / 2)
    assert channel.leakage_error(1e-14, 6.2e-6, 600e-15) == pytest.approx(1.0333e-7, rel=1e-4)


# COLUMNS

def test_fixed_pattern_and_unit_sigma():
    assert channel.unit_sigma(1.0, 100.0) == pytest.approx(1e-3)
    offsets = np.array([1e-3, -1e-3, 1e-3, -1e-3])
    gains = np.array([2.0, 2.0, 2.0, 2.0])
    assert channel.fixed_pattern(gains, offsets, 0.0) == pytest.approx(1e-3)
    assert channel.fixed_pattern(gains, offsets, 0.3) == pytest.approx(1e-3)
    gains = np.array([2.002, 1.998, 2.002, 1.998])
    assert channel.fixed_pattern(gains, 0 * offsets, 0.25) == pytest.approx(0.5e-3)


def test_column_draws_are_fixed_and_spread_as_the_units():
    units = {"cs": 4, "cr": 4, "cf": 2, "cfp": 2}
    first = channel.columns(bare(), 1e5, units, 1e-3, 0.0, 0.5e-3, 256, 1)
    second = channel.columns(bare(), 1e5, units, 1e-3, 0.0, 0.5e-3, 256, 1)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    spread = float(np.std(first[0]) / np.mean(first[0]))
    # CS over CF from four and two units of 0.1 %, with CR and CFP on the islands
    assert 0.5e-3 < spread < 1.2e-3


# PARAMETER FILES

def test_parameters_read_with_sources(tmp_path):
    path = tmp_path / "good.toml"
    path.write_text('[cs]\nvalue = 6e-13\nunit = "F"\nsource = "netlist"\n'
                    '[amp_output_v]\nvalue = [0.1, 0.2, 0.3]\nunit = "V"\nsource = "sweep"\n')
    loaded = params.load(str(path))
    assert loaded["cs"].value == 6e-13 and loaded["cs"].source == "netlist"
    assert params.values(loaded, ["cs"], ["amp_output_v"])["amp_output_v"] == (0.1, 0.2, 0.3)
    again = tmp_path / "again.toml"
    again.write_text(params.dump(loaded.values()))
    assert params.load(str(again)) == loaded


def test_garbled_parameter_file_fails():
    with pytest.raises(params.ParameterError, match="not a readable parameter file"):
        params.load(case("model_params_garbled.toml"))
    with pytest.raises(params.ParameterError, match="cs has no finite numeric value"):
        params.load(case("model_params_text.toml"))


def test_missing_parameter_fails_by_name(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text('[cs]\nvalue = 6e-13\nunit = "F"\nsource = "netlist"\n')
    with pytest.raises(params.ParameterError, match="missing parameter cf"):
        params.values(params.load(str(path)), ["cs", "cf"])
    with pytest.raises(params.ParameterError, match="missing parameter"):
        channel.capacitors(params.load(str(path)))
    nosource = tmp_path / "nosource.toml"
    nosource.write_text('[cs]\nvalue = 6e-13\nunit = "F"\n')
    with pytest.raises(params.ParameterError, match="does not name its source"):
        params.load(str(nosource))


def test_parameter_given_twice_or_of_the_wrong_kind_fails(tmp_path):
    path = tmp_path / "one.toml"
    path.write_text('[cs]\nvalue = 6e-13\nunit = "F"\nsource = "netlist"\n')
    with pytest.raises(params.ParameterError, match="given in"):
        params.load(str(path), str(path))
    with pytest.raises(params.ParameterError, match="list of numbers"):
        params.values(params.load(str(path)), tables=["cs"])


def test_recorded_parameters_read():
    recorded = params.load("model/recorded.toml")
    assert recorded["offset_sigma_v"].value == pytest.approx(0.51e-3)
    assert "200 seeds" in recorded["offset_sigma_v"].source


# BENCH READERS

def test_netlist_roles_and_wiring():
    core = bench.core_netlist(case("model_core.spice"))
    units = core["units"]
    assert len(units["cs"]) == 2 and len(units["cr"]) == 2 and len(units["cf"]) == 1
    assert units["ctp"] == [(9.95, 9.95)] and units["ctn"] == [(9.95, 9.95)]
    assert "cbal" not in units and len(units["top_hold"]) == 2
    wiring = core["wiring"]
    assert wiring["wiring_pt"] == pytest.approx(5e-15, rel=1e-6, abs=0)         # SP to TS and TR to P
    assert wiring["wiring_pn"] == pytest.approx(16.3e-15, rel=1e-6, abs=0)      # P to N and T to N
    assert wiring["wiring_ctp"] == pytest.approx(0.7e-15, rel=1e-6, abs=0)
    assert wiring["wiring_ctn"] == pytest.approx(0.4e-15, rel=1e-6, abs=0)
    assert wiring["wiring_tp0"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert wiring["wiring_tn0"] == pytest.approx(1.2e-15, rel=1e-6, abs=0)
    assert wiring["wiring_nt"] == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert wiring["wiring_nb"] == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert wiring["wiring_pb"] == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert wiring["wiring_tb"] == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert wiring["wiring_t0"] == pytest.approx(20e-15, rel=1e-6, abs=0)
    assert wiring["wiring_p0"] == pytest.approx(17e-15, rel=1e-6, abs=0)
    assert wiring["wiring_tr_p"] == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert wiring["wiring_tr_n"] == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert wiring["wiring_tr_rest"] == pytest.approx(20.5e-15, rel=1e-6, abs=0)
    assert wiring["sample_bottom"] == pytest.approx(17e-15, rel=1e-6, abs=0)
    assert core["pair"] == (pytest.approx(0.91), 0.13)
    assert len(core["tail"]) == 3 and core["reset"] == (pytest.approx(0.104), 0.13)
    assert {device.path for device in core["bottom"]} == {"x26", "x27"}


def test_netlist_without_a_role_fails(tmp_path):
    text = open(case("model_core.spice")).read().replace("X5 n xnet_fb", "X5 n xnet_fbx")
    path = tmp_path / "nocf.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match="cf"):
        bench.core_netlist(str(path))


def test_netlist_with_ctn_on_vcm_or_a_balance_capacitor_fails(tmp_path):
    text = open(case("model_core.spice")).read()
    old = tmp_path / "ctn_vcm.spice"
    old.write_text(text.replace("X8 n xnet_tn", "X8 n VCM"))
    with pytest.raises(netlist.NetlistError, match="ctn"):
        bench.core_netlist(str(old))
    balance = tmp_path / "cbal.spice"
    balance.write_text(text.replace("X13 VSS VSS", "X13 p VSS"))
    with pytest.raises(netlist.NetlistError, match="no place in the model"):
        bench.core_netlist(str(balance))


def test_kv_reader():
    values = bench.read_kv(case("model_parts.kv"), ["leakage_a", "gate_f"])
    assert values["cap0_f"] == pytest.approx(9e-15, rel=1e-6, abs=0)
    with pytest.raises(bench.BenchError, match="cannot read the line"):
        bench.read_kv(case("model_parts_garbled.kv"), ["leakage_a"])
    with pytest.raises(bench.BenchError, match="lacks tail_a"):
        bench.read_kv(case("model_parts.kv"), ["tail_a"])


def test_sweep_reader_gives_gain_offset_and_common_mode():
    paths = [case("model_sweep0.dat"), case("model_sweep1.dat")]
    output, difference, slope = bench.amplifier_table(paths, [0.12, 0.22], 0.12)
    amplifier = channel.Amplifier(output, difference, slope, 0.12)
    assert amplifier.gain_at(0.5) == pytest.approx(5000, rel=1e-6)
    assert amplifier.input_for(0.2, 0.12) == pytest.approx(1e-3, rel=1e-6)
    assert slope == pytest.approx(-5e-3, rel=1e-6)
    # the two files the other way round give the slope's sign turned
    assert bench.amplifier_table(paths[::-1], [0.22, 0.12], 0.12)[2] == pytest.approx(-5e-3, rel=1e-6)


def test_sweep_without_gain_fails(tmp_path):
    path = tmp_path / "flat.dat"
    path.write_text("v-sweep bus p n\n" + "".join(f"{i} 0.5 0.12 {0.12 - i * 1e-3}\n" for i in range(20)))
    with pytest.raises(bench.BenchError, match="no gain"):
        bench.amplifier_table([str(path), str(path)], [0.12, 0.22], 0.12)


def test_device_capacitances_from_a_known_network():
    c = bare(top_hold=200e-15, wiring_pn=20e-15, wiring_pb=2e-15, wiring_nb=3e-15)
    devices = {"device_p": 40e-15, "device_n": 30e-15, "device_t": 25e-15}
    full = dict(c, **devices)
    matrix, to_bus = channel.network(full)
    frequency = 1e6
    bus = 0.01 + 0.002j
    charges = np.array([0, 0, 1 / (2j * math.pi * frequency)]) + to_bus * bus
    moves = np.linalg.solve(matrix, charges)
    top = {"p": moves[0], "n": moves[1], "top": moves[2], "bus": bus}
    found = bench.device_capacitances(c, top, frequency)
    assert found == pytest.approx([40e-15, 30e-15, 25e-15], rel=1e-9, abs=0)


def test_differential_capacitance_gives_the_measured_beta():
    c = bare()
    target = 0.8 * channel.feedback_factor(c)
    value = bench.differential_capacitance(c, target)
    assert value > 0
    assert channel.feedback_factor(dict(c, device_pn=value)) == pytest.approx(target, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.differential_capacitance(c, 1.1 * channel.feedback_factor(c))


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


# NOISE READER

PAIR = "onoise_n.x1.xch.xcore.xamp.xfold.xm2.nsg13_lv_pmos"
OUTPUT = "onoise_n.x1.xch.xcore.xamp.xout.xm1.nsg13_lv_nmos"
SWITCH = "onoise_n.x1.xch.xcore.xnet.xmsb.nsg13_hv_nmos"


def write_spectra(path, frequency, densities):
    """An ngspice ASCII raw file of a noise1 plot, densities in V/rtHz."""
    names = ["frequency"] + list(densities)
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{float(value)!r}")
        lines += [f"\t{float(densities[name][point])!r}" for name in densities]
    path.write_text("\n".join(lines) + "\n")


def synthetic_slot(tmp_path, white=2e-15, flicker_at_1mhz=1e-15, output=0.5e-15, switch=1e-15, rest=0.3e-15):
    """Flat densities (V^2/Hz) of a biased pair, an unbiased output device, a switch and a
    resistor, and 1/f flicker on the pair, from 100 kHz to 10 MHz, where the weighting of
    a 140 ns gap differs from 2 by a factor of up to 4 both ways."""
    frequency = np.logspace(5, 7, 41)
    flat = np.ones_like(frequency)
    flicker = flicker_at_1mhz * 1e6 / frequency
    densities = {PAIR + "_idid": np.sqrt(white * flat), PAIR + "_flicker": np.sqrt(flicker),
                 OUTPUT + "_idid": np.sqrt(output * flat), SWITCH + "_idid": np.sqrt(switch * flat),
                 "onoise_r.x1.rvcm": np.sqrt(rest * flat)}
    densities["onoise_spectrum"] = np.sqrt(white + flicker + output + switch + rest)
    write_spectra(tmp_path / "slot.raw", frequency, densities)


def weighted_flat(density, low, high, gap):
    """Integral of a flat density times 4 sin^2(pi f gap)."""
    omega = 2 * math.pi * gap
    return 2 * density * ((high - low) - (math.sin(omega * high) - math.sin(omega * low)) / omega)


def weighted_flicker(level, low, high, gap):
    """Integral of level / f times 4 sin^2(pi f gap)."""
    from scipy.special import sici
    omega = 2 * math.pi * gap
    return 2 * level * (math.log(high / low) - sici(omega * high)[1] + sici(omega * low)[1])


@pytest.mark.parametrize("gap", [140e-9, 60e-9])
def test_slot_noise_weights_the_biased_devices_for_the_gap(tmp_path, gap):
    synthetic_slot(tmp_path)
    found = bench.slot_noise(str(tmp_path), {}, gap)
    low, high = 1e5, 1e7
    pair_white = weighted_flat(2e-15, low, high, gap)
    pair_flicker = weighted_flicker(1e-15 * 1e6, low, high, gap)
    output = 2 * 0.5e-15 * (high - low)
    assert found["amplifier"] == pytest.approx(pair_white + pair_flicker + output, rel=1e-3)
    assert found["switches"] == pytest.approx(2 * 1e-15 * (high - low), rel=1e-6, abs=0)
    assert found["other"] == pytest.approx(2 * 0.3e-15 * (high - low), rel=1e-6, abs=0)
    assert found["flicker_share"] == pytest.approx(pair_flicker / found["amplifier"], rel=1e-3)
    # the white part of pair and output over twice their density at 100 kHz
    assert found["band_hz"] == pytest.approx((pair_white + output) / (2 * 2.5e-15), rel=1e-3)


def test_slot_noise_flicker_share_follows_the_flicker(tmp_path):
    synthetic_slot(tmp_path, flicker_at_1mhz=1e-15)
    small = bench.slot_noise(str(tmp_path), {}, 140e-9)["flicker_share"]
    synthetic_slot(tmp_path, flicker_at_1mhz=4e-15)
    large = bench.slot_noise(str(tmp_path), {}, 140e-9)["flicker_share"]
    assert 0 < small < large < 1


def test_slot_noise_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.WaveError):
        bench.slot_noise(str(tmp_path), {}, 140e-9)
    (tmp_path / "slot.raw").write_text("Title: noise\nNo. Variables: 2\n")
    with pytest.raises(bench.WaveError):
        bench.slot_noise(str(tmp_path), {}, 140e-9)
    frequency = np.logspace(5, 9, 5)
    write_spectra(tmp_path / "slot.raw", frequency, {PAIR + "_idid": np.ones(5) * 1e-8})
    with pytest.raises(bench.BenchError, match="no output noise spectrum"):
        bench.slot_noise(str(tmp_path), {}, 140e-9)
    outside = PAIR.replace("x1.", "x2.")
    write_spectra(tmp_path / "slot.raw", frequency, {outside + "_idid": np.ones(5) * 1e-8,
                                                     "onoise_spectrum": np.ones(5) * 1e-8})
    with pytest.raises(bench.BenchError, match="outside the probed copy"):
        bench.slot_noise(str(tmp_path), {}, 140e-9)
