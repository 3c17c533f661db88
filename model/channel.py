import math

import numpy as np
from scipy.optimize import brentq

from model.params import ParameterError, values

BOLTZMANN = 1.380649e-23

CAPACITORS = ["cs", "cr", "cf", "cfp", "ctp", "ctn", "top_hold",
              "wiring_pt", "wiring_nt", "wiring_nb", "wiring_pb", "wiring_pn", "wiring_tb",
              "wiring_p0", "wiring_n0", "wiring_t0", "wiring_tr_p", "wiring_tr_n", "wiring_tr_rest",
              "wiring_ctp", "wiring_ctn", "wiring_tp0", "wiring_tn0",
              "device_p", "device_n", "device_t", "device_pn"]


# ISLAND NETWORK
# During D1 and D2 three nodes float: island P with CS's bottom plate SP, island N with
# SN, and the tied tops TS and TR. Each keeps the charge it held when it was released,
# so their moves v = (dP, dN, dT) for a bus move b solve
#
#   K v = q + k b
#
# where K is the capacitance matrix of the three nodes (every capacitor to another
# floating node off the diagonal, every capacitor at all on it), k their capacitance to
# the bus and FB, and q the charge that the input leaves: before XBAR ties the tops, TR
# sits VR - VS above TS, so each capacitor from TR to a node X carries C (VR - VS) more
# on TR's side and as much less on X's. Capacitors to the references, supplies and the
# amplifier's inner nodes count as fixed. Each island also carries its devices'
# capacitance (the input pair, switch junctions), taken from an AC probe of the channel
# in D1: to the fixed nets as the islands move together, and between P and N as they
# move apart, where the pair's gates face each other through the tail. Each quantity
# below is linear in b, VR - VS and the island charges.
#
# The test capacitors depend on the row. In a normal row TROW is low and the outer plates
# T and TN are shorted onto P and N, so CTP and CTN hold no charge and only the outer
# plates' wiring to fixed nets loads the islands. In a test row T and TN are driven from
# VCM and VTST, so CTP and CTN, with the outer plates' wiring to their own islands, count
# as capacitors to fixed nets. The rest of the outer plates' wiring counts with their
# islands in both rows, and so do the junctions on T and TN, which the probe of a normal
# row includes in device_p and device_n.

def network(c, test_row=False):
    """Capacitance matrix K of (P, N, tops) and their capacitances k to the bus."""
    pt = c["cs"] + c["wiring_pt"]
    nt = c["cr"] + c["wiring_nt"]
    pn = c["wiring_pn"] + c["device_pn"]
    if test_row:
        outer_p = c["ctp"] + c["wiring_ctp"]
        outer_n = c["ctn"] + c["wiring_ctn"]
    else:
        outer_p = c["wiring_tp0"]
        outer_n = c["wiring_tn0"]
    to_bus = np.array([c["wiring_pb"], c["cf"] + c["wiring_nb"], c["wiring_tb"]])
    to_fixed = np.array([
        c["cfp"] + outer_p + c["wiring_p0"] + c["device_p"],
        outer_n + c["wiring_n0"] + c["device_n"],
        c["top_hold"] + c["wiring_t0"] + c["device_t"],
    ])
    coupling = np.array([[0.0, pn, pt], [pn, 0.0, nt], [pt, nt, 0.0]])
    matrix = np.diag(coupling.sum(axis=1) + to_bus + to_fixed) - coupling
    return matrix, to_bus


def input_charges(c):
    """Charges q on (P, N, tops) for VR - VS of 1 V.

    TR's share of the tops' capacitance to fixed nets is taken as half, as the drawn tops
    mirror each other.
    """
    to_p = c["wiring_tr_p"]
    to_n = c["cr"] + c["wiring_tr_n"]
    to_rest = c["wiring_tr_rest"] + (c["top_hold"] + c["device_t"]) / 2
    return np.array([-to_p, -to_n, to_p + to_n + to_rest])


def island_moves(c, bus=0.0, difference=0.0, charge_p=0.0, charge_n=0.0, test_row=False):
    """Moves of P, N and the tied tops (V) for a bus move, an input VR - VS and island charges."""
    matrix, to_bus = network(c, test_row)
    charges = input_charges(c) * difference + np.array([charge_p, charge_n, 0.0]) + to_bus * bus
    return np.linalg.solve(matrix, charges)


def feedback_factor(c, test_row=False):
    """beta: the island difference dN - dP that a bus move of 1 V makes."""
    p, n, _ = island_moves(c, bus=1.0, test_row=test_row)
    return n - p


def input_sensitivity(c):
    """dP - dN for VR - VS of 1 V with the bus held."""
    p, n, _ = island_moves(c, difference=1.0)
    return p - n


def common_mode(c, bus, difference):
    """Move of island P, which the amplifier sees as its input common mode."""
    return island_moves(c, bus=bus, difference=difference)[0]


# GAIN

def ideal_gain(c):
    """Gain with an amplifier of infinite gain: CS/CF, changed by the islands' imbalance."""
    return input_sensitivity(c) / feedback_factor(c)


def finite_gain_factor(amp_gain, beta):
    """Closed-loop gain over its ideal value for an open-loop gain A: 1 / (1 + 1 / (A beta))."""
    return 1.0 / (1.0 + 1.0 / (amp_gain * beta))


def linear_gain(c, amp_gain):
    """Gain of D1 - D2 with a linear amplifier of open-loop gain A."""
    return ideal_gain(c) * finite_gain_factor(amp_gain, feedback_factor(c))


class Amplifier:
    """Large-signal DC transfer of the amplifier in its loop: the input difference P - N that
    holds the bus at a level, at the swept common mode, plus a common-mode term."""

    def __init__(self, output, input_difference, common_mode_slope, vcm):
        output = np.asarray(output, dtype=float)
        input_difference = np.asarray(input_difference, dtype=float)
        if output.size < 3 or output.size != input_difference.size:
            raise ParameterError("amp_output_v and amp_input_v need the same length, at least 3")
        order = np.argsort(output)
        self.output = output[order]
        self.input = input_difference[order]
        if np.any(np.diff(self.output) <= 0) or np.any(np.diff(self.input) <= 0):
            raise ParameterError("the amplifier sweep is not monotonic (amp_output_v, amp_input_v)")
        self.slope = common_mode_slope
        self.vcm = vcm

    @property
    def low(self):
        return float(self.output[0])

    @property
    def high(self):
        return float(self.output[-1])

    def input_for(self, bus, common):
        """P - N that holds the bus at a level (V) with the islands' common mode at a level."""
        if not self.low <= bus <= self.high:
            raise ParameterError(f"bus level {bus:.3f} V lies outside the amplifier sweep "
                                 f"{self.low:.3f} V to {self.high:.3f} V")
        return float(np.interp(bus, self.output, self.input)) + self.slope * (common - self.vcm)

    def gain_at(self, bus, span=0.05):
        """Small-signal open-loop gain around a bus level, over a span of the sweep."""
        low = max(self.low, bus - span / 2)
        high = min(self.high, bus + span / 2)
        return (high - low) / (np.interp(high, self.output, self.input)
                               - np.interp(low, self.output, self.input))


def output(c, amplifier, difference, vref, vcm):
    """Bus level with an input VR - VS, solved with the amplifier's large-signal transfer.

    The reference state is the islands at VCM and CF's outer plate at VREF, as both D1 and
    D2 start from it, so D2 is output(..., 0) and the pixel value output(v) - output(0).
    """
    def mismatch(bus):
        p, n, _ = island_moves(c, bus=bus - vref, difference=difference)
        return (p - n) - amplifier.input_for(bus, vcm + p)

    low, high = amplifier.low, amplifier.high
    if mismatch(low) * mismatch(high) > 0:
        raise ParameterError(f"the read of {1e3 * difference:.1f} mV does not settle inside the "
                             f"amplifier sweep")
    return brentq(mismatch, low, high, xtol=1e-9)


def island_swing(c, amplifier, difference, vref, vcm):
    """Move of island P from VCM (V) with an input VR - VS: the input pair's common-mode swing.

    With CTP and CTN shorted onto the islands in normal rows nothing holds the islands to a
    fixed net but CFP and the wiring, so they swing further than with CT on VCM; the pair's
    input range must take this move at full scale.
    """
    bus = output(c, amplifier, difference, vref, vcm)
    return float(common_mode(c, bus - vref, difference))


def pixel_value(c, amplifier, difference, vref, vcm):
    """D1 - D2 for an input VR - VS."""
    return output(c, amplifier, difference, vref, vcm) - output(c, amplifier, 0.0, vref, vcm)


def read_gain(c, amplifier, first, second, vref, vcm):
    """Gain of D1 - D2 between two inputs, as the transistor reads measure it."""
    return ((pixel_value(c, amplifier, second, vref, vcm) - pixel_value(c, amplifier, first, vref, vcm))
            / (second - first))


def test_charge_output(c, amp_gain):
    """Bus move in a test row for VTST - VCM of 1 V: the charge that T's step puts on P
    through CTP and their wiring, moved to the bus by the test row's network, in which CTP
    and CTN load the islands."""
    p, n, _ = island_moves(c, charge_p=c["ctp"] + c["wiring_ctp"], test_row=True)
    beta = feedback_factor(c, test_row=True)
    return (p - n) / beta * finite_gain_factor(amp_gain, beta)


# OFFSET

def raw_offset(c, amplifier, vref, vcm):
    """D2 - VREF: the amplifier's own input offset times the noise gain."""
    return output(c, amplifier, 0.0, vref, vcm) - vref


def pair_offset_sigma(mismatch_v_um, area_um2):
    """Input offset sigma of the differential pair from the kit's Pelgrom coefficient, with
    area_um2 the gate area of each side."""
    return math.sqrt(2) * mismatch_v_um / math.sqrt(area_um2)


def injection_mismatch_sigma(gate_capacitance, mismatch_v_um, area_um2):
    """Sigma of the island charge difference left by the NRST and PRST turn-off.

    Half of each switch's channel charge goes to its island, and its threshold spread moves
    that charge by C_gate sigma_Vt / 2; the two switches are drawn independently.
    """
    threshold_sigma = mismatch_v_um / math.sqrt(area_um2)
    return math.sqrt(2) * gate_capacitance * threshold_sigma / 2


def charge_transfer(c):
    """Bus move for a charge difference qP - qN of 1 C on the islands, amplifier ideal."""
    p, n, _ = island_moves(c, charge_p=0.5, charge_n=-0.5)
    return (p - n) / feedback_factor(c)


def leakage_error(leakage, wait, capacitance):
    """Input-referred drift of a held sample from its bottom plate's leakage over the wait."""
    return leakage * wait / capacitance


# NOISE

def thermal_energy(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15)


def sampling_noise(kt, capacitance, bottom_parasitic):
    """Input-referred kT/C of a bottom-plate sample: the frozen charge of the bottom plate's
    node, kT (C + Cb), over C."""
    return math.sqrt(kt * (capacitance + bottom_parasitic)) / capacitance


def reset_noise(kt, differential_capacitance, transfer, gain):
    """Input-referred island reset noise: charge difference 4 kT C_dm, moved to the bus."""
    return math.sqrt(4 * kt * differential_capacitance) * transfer / gain


def amplifier_slot_noise(noise_factor, kt, beta, compensation):
    """Bus noise of the amplifier in one slot, nf kT / (beta Cc).

    The devices biased between the strobes give D1 and D2 correlated noise, so a slot's
    share is taken as half the power of D1 - D2 and nf carries that weighting.
    """
    return math.sqrt(noise_factor * kt / (beta * compensation))


def both_slots(bus_noise, gain):
    """Input-referred noise of a bus term that D1 and D2 each carry."""
    return math.sqrt(2) * bus_noise / gain


def total_noise(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


# SETTLING

def slew_rate(tail_current, compensation):
    return tail_current / compensation


def time_constant(crossover_hz):
    """Closed-loop time constant of a single-pole loop with this crossover."""
    return 1.0 / (2 * math.pi * crossover_hz)


def settling_time(step, tolerance, rate, tau):
    """Time to settle a step to a fraction tolerance of it: slewing until the needed rate falls
    to the slew rate, then exponential."""
    if step <= rate * tau:
        return tau * math.log(1.0 / tolerance)
    slewing = step / rate - tau
    return slewing + tau * math.log(rate * tau / (tolerance * step))


def slewing_time(step, rate, tau):
    return max(0.0, step / rate - tau)


# COLUMNS

def unit_sigma(percent_um, area_um2):
    """Relative sigma of one cap_cmim instance, the kit's 1 % over the root of its area."""
    return percent_um / 100.0 / math.sqrt(area_um2)


def column_capacitors(c, units, sigma, generator):
    """One column's capacitors: each unit of CS, CR, CF, CFP drawn on its own."""
    drawn = dict(c)
    for name, count in units.items():
        draws = generator.normal(1.0, sigma, count)
        drawn[name] = c[name] * float(np.mean(draws))
    return drawn


def columns(c, amp_gain, units, sigma, offset_mean, offset_sigma, count, seed):
    """Gain and offset of each column: offsets from the recorded spread, gains from the drawn units."""
    generator = np.random.default_rng(seed)
    offsets = generator.normal(offset_mean, offset_sigma, count)
    gains = np.array([linear_gain(column_capacitors(c, units, sigma, generator), amp_gain)
                      for _ in range(count)])
    return gains, offsets


def fixed_pattern(gains, offsets, level):
    """rms across columns of D1 - D2 at an input level, about the columns' mean."""
    return float(np.std(offsets + gains * level))


# PARAMETER SETS

def capacitors(parameters):
    return values(parameters, CAPACITORS)


def amplifier(parameters):
    v = values(parameters, ["amp_common_mode_slope", "vcm"], ["amp_output_v", "amp_input_v"])
    return Amplifier(v["amp_output_v"], v["amp_input_v"], v["amp_common_mode_slope"], v["vcm"])
