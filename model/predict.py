import numpy as np

from model import channel
from model.params import values

NOISE_TEMPERATURE_C = 70.0   # the noise row's temperature


def noise_terms(p, c, gain, temperature_c):
    """Input-referred noise terms (V) at a temperature, with the corner's capacitances and noise factor."""
    kt = channel.thermal_energy(temperature_c)
    transfer = channel.charge_transfer(c)
    scale = np.sqrt((temperature_c + 273.15) / (p["temperature_c"] + 273.15))
    slot = channel.amplifier_slot_noise(p["amp_noise_factor"], kt, p["beta"], p["cc"])
    return {
        "cs_sampling": channel.sampling_noise(kt, c["cs"], p["sample_bottom"]),
        "cr_sampling": channel.sampling_noise(kt, c["cr"], p["sample_bottom"]),
        "d1_reset": channel.reset_noise(kt, p["island_dm_d1"], transfer, gain),
        "d2_reset": channel.reset_noise(kt, p["island_dm_d2"], transfer, gain),
        "switches": channel.both_slots(p["switch_slot_noise_v"] * scale, gain),
        "amplifier": channel.both_slots(slot, gain),
        "other": channel.both_slots(p["other_slot_noise_v"] * scale, gain),
    }


SCALARS = ["temperature_c", "amp_noise_factor", "beta", "cc", "sample_bottom", "island_dm_d1",
           "island_dm_d2", "switch_slot_noise_v", "other_slot_noise_v", "amp_noise_band_hz",
           "amp_flicker_share", "vref", "vcm",
           "pair_area_um2", "pair_mismatch_v_um", "reset_area_um2", "reset_mismatch_v_um",
           "reset_gate_capacitance", "bottom_leakage", "wait_s", "tail_current", "loop_crossover_hz",
           "settle_step_v", "settle_tolerance", "unit_area_um2", "unit_mismatch_pct_um",
           "offset_mean_v", "offset_sigma_v", "full_scale_input_v", "columns", "column_seed",
           "cs_units", "cr_units", "cf_units", "cfp_units", "ctp_units"]


def figures(parameters, first_input, second_input):
    """Every figure of the model, named with its unit, for reads at two inputs VR - VS."""
    p = values(parameters, SCALARS)
    c = channel.capacitors(parameters)
    amplifier = channel.amplifier(parameters)
    vref, vcm = p["vref"], p["vcm"]
    result = {}

    # GAIN
    gain = channel.read_gain(c, amplifier, first_input, second_input, vref, vcm)
    middle = vref + gain * (first_input + second_input) / 2
    amp_gain = amplifier.gain_at(middle)
    beta_model = channel.feedback_factor(c)
    result.update(gain=gain, ideal_gain=channel.ideal_gain(c), cs_over_cf=c["cs"] / c["cf"],
                  amp_gain=amp_gain, beta_model=beta_model, beta=p["beta"],
                  finite_gain_pct=100 * (channel.finite_gain_factor(amp_gain, beta_model) - 1))

    # TEST MODE
    # The test read is judged as (D_test - D2) times CS over CTP in nominal units, over VTST - VCM.
    test_gain = channel.test_charge_output(c, amp_gain) * p["cs_units"] / p["ctp_units"]
    linear = channel.linear_gain(c, amp_gain)
    result.update(test_gain=test_gain, test_error_pct=100 * abs(test_gain / linear - 1))

    # OFFSET
    raw_sigma = channel.pair_offset_sigma(p["pair_mismatch_v_um"], p["pair_area_um2"]) / p["beta"]
    injection = channel.injection_mismatch_sigma(p["reset_gate_capacitance"], p["reset_mismatch_v_um"],
                                                 p["reset_area_um2"]) * channel.charge_transfer(c)
    result.update(raw_offset_mv=1e3 * channel.raw_offset(c, amplifier, vref, vcm),
                  raw_sigma_mv=1e3 * raw_sigma, injection_sigma_mv=1e3 * injection,
                  leakage_uv=1e6 * channel.leakage_error(p["bottom_leakage"], p["wait_s"], c["cs"]))

    # HEADROOM
    # island P at full scale, which the input pair must hold in its range
    swing = channel.island_swing(c, amplifier, p["full_scale_input_v"], vref, vcm)
    result.update(island_swing_mv=1e3 * swing, island_full_scale_v=vcm + swing)

    # NOISE
    terms = noise_terms(p, c, gain, p["temperature_c"])
    for name, value in terms.items():
        result[f"{name}_uv"] = 1e6 * value
    result["noise_uv"] = 1e6 * channel.total_noise(terms)
    hot = noise_terms(p, c, gain, NOISE_TEMPERATURE_C)
    result["noise_70c_uv"] = 1e6 * channel.total_noise(hot)
    result["noise_factor"] = p["amp_noise_factor"]

    # the bus term of both slots, named as the noise bench prints it
    for suffix, values_at in (("", terms), ("_70c", hot)):
        slots = {name: values_at[name] for name in ("amplifier", "switches", "other")}
        result[f"amplifier_slots{suffix}_uv"] = 1e6 * channel.total_noise(slots)
    result["amplifier_70c_uv"] = 1e6 * hot["amplifier"]
    result["amp_noise_band_mhz"] = 1e-6 * p["amp_noise_band_hz"]
    result["amp_flicker_pct"] = 100 * p["amp_flicker_share"]

    # SETTLING
    rate = channel.slew_rate(p["tail_current"], p["cc"])
    tau = channel.time_constant(p["loop_crossover_hz"])
    result.update(slew_v_per_us=1e-6 * rate, tau_ns=1e9 * tau,
                  slewing_ns=1e9 * channel.slewing_time(p["settle_step_v"], rate, tau),
                  settle_ns=1e9 * channel.settling_time(p["settle_step_v"], p["settle_tolerance"], rate, tau))

    # COLUMNS
    result.update(column_figures(p, c, amp_gain, gain))
    return result


def column_figures(p, c, amp_gain, gain):
    sigma = channel.unit_sigma(p["unit_mismatch_pct_um"], p["unit_area_um2"])
    units = {name: int(p[f"{name}_units"]) for name in ("cs", "cr", "cf", "cfp")}
    gains, offsets = channel.columns(c, amp_gain, units, sigma, p["offset_mean_v"], p["offset_sigma_v"],
                                     int(p["columns"]), int(p["column_seed"]))
    temporal = channel.total_noise(noise_terms(p, c, gain, p["temperature_c"]))
    return {"fpn_dark_mv": 1e3 * channel.fixed_pattern(gains, offsets, 0.0),
            "fpn_full_mv": 1e3 * channel.fixed_pattern(gains, offsets, p["full_scale_input_v"]),
            "gain_spread_pct": 100 * float(np.std(gains) / np.mean(gains)),
            "temporal_uv": 1e6 * temporal,
            "temporal_out_uv": 1e6 * temporal * float(np.mean(gains))}
