"""Closed-form equations of the two-stage Miller op-amp, in SI units."""

import itertools
import math

import numpy as np

BOLTZMANN = 1.380649e-23

# crossover search, 100 points a decade
FREQUENCY_RANGE_HZ = (1.0, 1.0e12)
POINTS_PER_DECADE = 100
BISECTIONS = 100
# the follower's crossing is refined on finer grids inside its 100-a-decade cell, to a ratio of 1 + 4e-9
REFINEMENTS = 3
REFINEMENT_POINTS = 182


# input checks

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if math.isnan(number):
        raise ValueError(f"{name} must be a number, got NaN")
    return number


def _finite(name, value):
    number = _number(name, value)
    if math.isinf(number):
        raise ValueError(f"{name} must be finite, got {number!r}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number!r}")
    return number


def _not_negative(name, value):
    number = _finite(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {number!r}")
    return number


# gain, bandwidth and compensation

def dc_gain(gm1, gds1, gds3, gm11, gds11, gds12):
    """Open-loop DC gain A0 in V/V.

    "Integrated Circuit Operational Amplifiers", "Two stage opamp" table:
    A0 = gm1 gm11 / ((gds1 + gds3)(gds11 + gds12)).
    """
    gm1, gds1, gds3 = _positive("gm1", gm1), _positive("gds1", gds1), _positive("gds3", gds3)
    gm11, gds11, gds12 = _positive("gm11", gm11), _positive("gds11", gds11), _positive("gds12", gds12)
    return gm1 / (gds1 + gds3) * gm11 / (gds11 + gds12)


def unity_gain_frequency(gm1, cc):
    """Unity-gain frequency wu = gm1/Cc in rad/s.

    "Integrated Circuit Operational Amplifiers", "Two stage opamp" table.
    """
    return _positive("gm1", gm1) / _positive("cc", cc)


def nulling_resistor(gm11):
    """Nulling resistor Rc = 1/gm11 in ohm, which moves z1 to infinity.

    "Integrated Circuit Operational Amplifiers", "Common source amplifier: Frequency response".
    """
    return 1.0 / _positive("gm11", gm11)


def _denominator(g1, gl, c1, cl, cc, rc, gm11):
    # G1 GL (a3 s^3 + a2 s^2 + a1 s + 1), highest power first
    return [
        rc * c1 * cl * cc,
        c1 * cc + cc * cl + cl * c1 + rc * cc * (g1 * cl + c1 * gl),
        cc * (gm11 + g1 + gl + g1 * gl * rc) + c1 * gl + g1 * cl,
        g1 * gl,
    ]


def poles_and_zero(gm11, g1, gl, c1, cl, cc, rc):
    """Poles p1, p2, p3 (magnitudes) and zero z1 of the compensated second stage, in rad/s.

    "Integrated Circuit Operational Amplifiers", "Common source amplifier: Poles and zeros".
    The poles are the widely spaced approximations p1 = 1/a1, p2 = a1/a2 and p3 = a2/a3, with
    a1 to a3 of "Common source amplifier: Frequency response". Two terms of the p1 and p2
    expressions as printed disagree with those coefficients (C1 G1/GL in p1, where a1 gives
    CL G1/GL, and the Rc term of p2 divided by Cc + CL, where a2 gives C1 + Cc), and we follow
    the coefficients. z1 = 1/((1/gm11 - Rc) Cc) is signed, positive in the right half-plane.
    Rc = 0 (shorted) gives p3 = inf, and Rc = 1/gm11 gives z1 = inf.
    """
    gm11, g1, gl = _positive("gm11", gm11), _positive("g1", g1), _positive("gl", gl)
    c1, cl, cc = _positive("c1", c1), _positive("cl", cl), _positive("cc", cc)
    rc = _not_negative("rc", rc)

    a3, a2, a1, _ = (term / (g1 * gl) for term in _denominator(g1, gl, c1, cl, cc, rc, gm11))
    offset = 1.0 / gm11 - rc
    return {
        "p1": 1.0 / a1,
        "p2": a1 / a2,
        "p3": a2 / a3 if a3 > 0 else math.inf,
        "z1": 1.0 / (offset * cc) if offset != 0 else math.inf,
    }


def compensation_ratio(gm11_over_gm1, c1_over_cl, phase_margin_deg):
    """Cc/CL for a phase margin from the two-pole model, ignoring p3 and z1.

    "Integrated Circuit Operational Amplifiers", "Compensation cap sizing":
    (gm11/gm1) x^2 = x (1 + C1/CL) tan(PM) + (C1/CL) tan(PM), with x = Cc/CL.
    We return the root with the + sign, the physical branch, which is the only positive root
    for C1/CL >= 0 (C1/CL = 0 is the small-C1 limit of the text). For C1/CL between -1 and 0
    both roots can be positive, but a negative capacitance ratio has no meaning here, so it
    is refused with ValueError rather than answered from either root.
    """
    ratio = _positive("gm11_over_gm1", gm11_over_gm1)
    load = _not_negative("c1_over_cl", c1_over_cl)
    margin = _finite("phase_margin_deg", phase_margin_deg)
    if not 0 < margin < 90:
        raise ValueError(f"phase_margin_deg must lie between 0 and 90 degrees, got {margin!r}")

    tangent = math.tan(math.radians(margin))
    linear = (1 + load) * tangent
    return (linear + math.sqrt(linear**2 + 4 * ratio * load * tangent)) / (2 * ratio)


def mirror_pole(gm3, cgs3, cgs4, cd1, cd3):
    """Mirror pole gm3/(Cgs3 + Cgs4 + Cd1 + Cd3) in rad/s, positive; its zero is at twice this.

    "Integrated Circuit Operational Amplifiers", "Differential pair opamp" table,
    p2 = -gm3/(Cdb1 + Cdb3 + 2 Cgs3) and z1 = 2 p2, which the "Two stage opamp" table refers to.
    Cgs3 and Cgs4 are given apart so that unequal halves can be entered.
    """
    gm3 = _positive("gm3", gm3)
    capacitances = {"cgs3": cgs3, "cgs4": cgs4, "cd1": cd1, "cd3": cd3}
    total = sum(_not_negative(name, value) for name, value in capacitances.items())
    if total <= 0:
        raise ValueError("cgs3, cgs4, cd1 and cd3 must not all be zero")
    return gm3 / total


# loop gain and crossover

def _loop_values(gm1, g1, gm11, gl, c1, cl, cc, rc, mirror_pole):
    values = {
        "gm1": _positive("gm1", gm1), "g1": _positive("g1", g1), "gm11": _positive("gm11", gm11),
        "gl": _positive("gl", gl), "c1": _positive("c1", c1), "cl": _positive("cl", cl),
        "cc": _positive("cc", cc), "rc": _not_negative("rc", rc),
    }
    pole = _number("mirror_pole", mirror_pole)
    if pole <= 0:
        raise ValueError(f"mirror_pole must be positive, got {pole!r}")
    values["mirror_pole"] = pole
    return values


def _polynomials(values):
    gm1, gm11, cc, rc = values["gm1"], values["gm11"], values["cc"], values["rc"]
    numerator = [gm1 * cc * (gm11 * rc - 1), gm1 * gm11]
    denominator = _denominator(values["g1"], values["gl"], values["c1"], values["cl"], cc, rc, gm11)
    return numerator, denominator


def _gain(omega, values):
    numerator, denominator = _polynomials(values)
    s = 1j * omega
    gain = np.polyval(numerator, s) / np.polyval(denominator, s)
    pole = values["mirror_pole"]
    if math.isinf(pole):
        return gain
    return gain * (1 + s / (2 * pole)) / (1 + s / pole)


def _frequencies(frequency_hz):
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"frequency_hz must be a number or an array of numbers, got {frequency_hz!r}") from None
    if not np.all(np.isfinite(frequency)) or np.any(frequency < 0):
        raise ValueError("frequency_hz must be finite and not negative")
    return frequency


def loop_gain(frequency_hz, gm1, g1, gm11, gl, c1, cl, cc, rc, mirror_pole):
    """Loop gain of the op-amp in unity feedback at frequency_hz (scalar or numpy array).

    "Integrated Circuit Operational Amplifiers", "Common source amplifier: Frequency response":
    (gm1 gm11/(G1 GL)) (s Cc (Rc - 1/gm11) + 1)/(a3 s^3 + a2 s^2 + a1 s + 1), times the mirror
    doublet (1 + s/(2 pm))/(1 + s/pm) with pm = mirror_pole in rad/s. It is positive at DC.
    mirror_pole = inf leaves the doublet out. Rc = 0 is a shorted nulling resistor.
    """
    values = _loop_values(gm1, g1, gm11, gl, c1, cl, cc, rc, mirror_pole)
    gain = _gain(2 * np.pi * _frequencies(frequency_hz), values)
    return complex(gain) if gain.ndim == 0 else gain


def _phase_deg(omega, values):
    # Sum the phase of each factor (1 - s/root) so that the phase runs on past -180 degrees
    # without unwrapping. The roots are found with s scaled by gm1/Cc to keep them well
    # conditioned.
    numerator, denominator = _polynomials(values)
    scale = values["gm1"] / values["cc"]
    zeros = np.roots([term * scale**power for power, term in enumerate(reversed(numerator))][::-1]) * scale
    poles = np.roots([term * scale**power for power, term in enumerate(reversed(denominator))][::-1]) * scale

    s = 1j * omega
    phase = sum(np.angle(1 - s / zero) for zero in zeros) - sum(np.angle(1 - s / pole) for pole in poles)
    mirror = values["mirror_pole"]
    if not math.isinf(mirror):
        phase += np.angle(1 + s / (2 * mirror)) - np.angle(1 + s / mirror)
    return math.degrees(phase)


def crossover(gm1, g1, gm11, gl, c1, cl, cc, rc, mirror_pole):
    """Unity-gain frequency in Hz and phase margin in degrees of loop_gain.

    The magnitude is sampled from 1 Hz to 1 THz (FREQUENCY_RANGE_HZ) at 100 points a decade,
    and the crossing of |L| = 1 is bisected. The margin is 180 degrees plus the phase of L,
    which starts at 0 at DC and is not wrapped, so an unstable loop gives a negative margin.
    ValueError is raised when |L| does not fall through 1 inside that range, and also when it
    crosses 1 more than once, because a single margin would then be ambiguous.
    """
    values = _loop_values(gm1, g1, gm11, gl, c1, cl, cc, rc, mirror_pole)
    low, high = FREQUENCY_RANGE_HZ
    decades = math.log10(high / low)
    frequencies = np.logspace(math.log10(low), math.log10(high), int(round(decades * POINTS_PER_DECADE)) + 1)
    above = np.abs(_gain(2 * np.pi * frequencies, values)) >= 1

    if not above[0]:
        raise ValueError(f"|loop gain| is below 1 already at {low:g} Hz, so no crossover lies in "
                         f"{low:g} to {high:g} Hz")
    if above[-1]:
        raise ValueError(f"|loop gain| is still above 1 at {high:g} Hz, so no crossover lies in "
                         f"{low:g} to {high:g} Hz")
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) != 1:
        crossings = ", ".join(f"{frequencies[index]:.3g}" for index in changes)
        raise ValueError(f"|loop gain| crosses 1 more than once (near {crossings} Hz), "
                         "so the phase margin is ambiguous")

    lower, upper = frequencies[changes[0]], frequencies[changes[0] + 1]
    for _ in range(BISECTIONS):
        middle = math.sqrt(lower * upper)
        if abs(_gain(2 * math.pi * middle, values)) >= 1:
            lower = middle
        else:
            upper = middle
    frequency = math.sqrt(lower * upper)
    return frequency, 180.0 + _phase_deg(2 * math.pi * frequency, values)


# noise and offset

def input_noise_density(gm1, gm3, temperature_k, flicker1=0.0, flicker3=0.0):
    """Input-referred noise voltage density in V^2/Hz.

    Thermal part from "Integrated Circuit Operational Amplifiers", "Two stage opamp" table,
    S_vi = 16kT/(3 gm1) (1 + gm3/gm1). The flicker part is 2 (S_f1 + S_f3)/gm1^2, where
    flicker1 and flicker3 are the drain flicker current densities of one pair device and one
    load device in A^2/Hz, at the frequency of interest.
    """
    gm1, gm3 = _positive("gm1", gm1), _positive("gm3", gm3)
    temperature = _positive("temperature_k", temperature_k)
    flicker1, flicker3 = _not_negative("flicker1", flicker1), _not_negative("flicker3", flicker3)

    thermal = 16 * BOLTZMANN * temperature / (3 * gm1) * (1 + gm3 / gm1)
    return thermal + 2 * (flicker1 + flicker3) / gm1**2


def pair_vt_sigma(avt, width_um, length_um):
    """Standard deviation in V of the VT difference of a matched pair, sqrt(2) AVT/sqrt(W L).

    avt is the one-device Pelgrom coefficient in V um, as the kit gives it.
    """
    avt = _positive("avt", avt)
    area = _positive("width_um", width_um) * _positive("length_um", length_um)
    return math.sqrt(2) * avt / math.sqrt(area)


def offset_sigma(sigma_vt1, sigma_vt3, gm1, gm3):
    """Standard deviation of the input offset voltage in V.

    "Integrated Circuit Operational Amplifiers", "Two stage opamp" table,
    sigma_Vos^2 = sigma_VT1^2 + (gm3/gm1)^2 sigma_VT3^2, with sigma_VT1 and sigma_VT3 the
    pair-difference values from pair_vt_sigma.
    """
    sigma_vt1, sigma_vt3 = _not_negative("sigma_vt1", sigma_vt1), _not_negative("sigma_vt3", sigma_vt3)
    gm1, gm3 = _positive("gm1", gm1), _positive("gm3", gm3)
    return math.hypot(sigma_vt1, gm3 / gm1 * sigma_vt3)


def systematic_offset(delta_current, gm1):
    """Input offset V(INP) - V(INN) in V that lets the pair carry a forced imbalance.

    delta_current = I2 - I1 is the difference between the drain currents of m2 (INP, driving
    N1) and m1 (INN) that the load needs for the first stage to balance. A pMOS carries less
    current when its gate is raised, so I2 - I1 = -gm1 (V(INP) - V(INN)), and the offset is
    -delta_current/gm1. A positive delta_current therefore needs INP below INN.
    """
    return -_finite("delta_current", delta_current) / _positive("gm1", gm1)


# slew

def slew_nmos_input(i0, i1, cc, cl):
    """(SR+, SR-) in V/s for Krishnapura's nMOS-input two-stage op-amp.

    "Integrated Circuit Operational Amplifiers", "Two stage opamp" table:
    SR+ = I0/Cc and SR- = min{I0/Cc, I1/(CL + Cc)}.
    """
    i0, i1 = _positive("i0", i0), _positive("i1", i1)
    cc, cl = _positive("cc", cc), _positive("cl", cl)
    return i0 / cc, min(i0 / cc, i1 / (cl + cc))


def slew_rates(i0, i1, cc, cl):
    """Rising and falling slew rates in V/s of our pMOS-input op-amp.

    Our circuit is the mirror image of the nMOS-input one, so the edges of slew_nmos_input
    swap: m5 sources I1, which limits the rising edge to min{I0/Cc, I1/(CL + Cc)}, and m2
    feeds I0 through Cc on the falling edge, I0/Cc. "3. Multi-Stage OpAmps", "Design
    Equations" puts the same edge as the slow one but writes it (I_inv - I_diff)/(Cc + CL).
    A transistor-level simulation at CL = 20 pF came closer to I1/(CL + Cc), which we use.
    """
    falling, rising = slew_nmos_input(i0, i1, cc, cl)
    return {"rise": rising, "fall": falling}


# follower loop at transistor detail

FOLLOWER_TERMS = (
    "gm1", "gm2", "g1", "c1", "gm11", "gl", "cl", "cc", "rc", "cx",
    "gm3", "mirror_cap", "feed1", "feed4", "feed6",
    "tail_gate", "tail_cap", "tail_g", "tail_feed",
    "cgd5", "gm5", "feed5", "bank_g", "bank_cap", "gate_load",
)


def _follower_values(terms):
    if not isinstance(terms, dict):
        raise ValueError(f"terms must be a dict of {', '.join(FOLLOWER_TERMS)}, got {terms!r}")
    missing = [name for name in FOLLOWER_TERMS if name not in terms]
    if missing:
        raise ValueError(f"{missing[0]} is missing from the follower terms")
    # feedforward and tail terms are differences of capacitances and may take either sign
    signed = ("feed1", "feed4", "feed5", "feed6", "tail_feed")
    return {name: _finite(name, terms[name]) if name in signed
            else _not_negative(name, terms[name]) if name in ("rc", "cx", "cgd5", "tail_gate", "gate_load")
            else _positive(name, terms[name]) for name in FOLLOWER_TERMS}


def _follower_gain(omega, values):
    s = 1j * np.asarray(omega, dtype=float)
    v = values

    # first stage: the tail solved, the mirror with its node and m4's feedforward, and m1's own feedforward
    tail = (v["gm1"] + s * v["tail_gate"]) / (v["tail_g"] + s * v["tail_cap"])
    mirror = (v["gm3"] - s * v["feed4"]) / (v["gm3"] + s * v["mirror_cap"])
    current = tail * (v["gm2"] - s * v["tail_feed"]) \
        + mirror * ((v["gm1"] - s * v["feed1"]) - tail * (v["gm1"] - s * v["tail_feed"]))

    # second stage: N1 and OUT, Rc from N1 to X and Cc from X to OUT with X's own capacitance eliminated,
    # and the bank's gate node seen from OUT through m5
    spread = 1 + s * v["rc"] * (v["cc"] + v["cx"])
    series = s * v["cc"] / spread
    bank = s * v["cgd5"] * (v["gm5"] - s * v["feed5"]) / (v["bank_g"] + s * v["bank_cap"])
    y11 = v["g1"] + s * v["c1"] + series + s * v["cx"] / spread
    y12 = -series
    y21 = v["gm11"] - series - s * v["feed6"]
    y22 = v["gl"] + s * (v["cl"] + v["gate_load"]) + series * (1 + s * v["rc"] * v["cx"]) + bank
    return y21 * current / (y11 * y22 - y12 * y21)


def follower_loop_gain(frequency_hz, terms):
    """Loop gain of the unity-gain follower (feedback into INN, INP held) at frequency_hz.

    A nodal solution of the circuit in two stages. The second stage is the two-node network
    of "Integrated Circuit Operational Amplifiers", "Common source amplifier: Frequency
    response" (N1 and OUT, Cc in series with Rc), whose denominator it reproduces when the
    extra terms are zero. Beside it, the first stage carries the mirror pole of the
    "Differential pair opamp" table with its node written out (mirror_cap), and the
    gate-to-drain feedforward of m1 (feed1) and m4 (feed4), the tail node (tail_g,
    tail_cap, tail_gate, tail_feed), m6's feedforward (feed6), the admittance that m5's
    gate-drain capacitance adds at OUT through the bank's gate node (cgd5, gm5, feed5,
    bank_g, bank_cap), the m1 gate that a closed follower hangs on OUT (gate_load), and the
    capacitance to ground on X between Rc and Cc (cx).
    These terms came from a transistor-level comparison at two points, where the
    Krishnapura form alone read the margin 5 to 6 deg high.
    """
    values = _follower_values(terms)
    gain = _follower_gain(2 * np.pi * _frequencies(frequency_hz), values)
    return complex(gain) if gain.ndim == 0 else gain


def follower_crossover(terms):
    """Unity-gain frequency in Hz and phase margin in degrees of follower_loop_gain.

    The phase is unwrapped from DC over the same grid as crossover, and |L| must fall
    through 1 exactly once in FREQUENCY_RANGE_HZ, or ValueError is raised.
    """
    values = _follower_values(terms)
    low, high = FREQUENCY_RANGE_HZ
    decades = math.log10(high / low)
    frequencies = np.logspace(math.log10(low), math.log10(high), int(round(decades * POINTS_PER_DECADE)) + 1)
    gains = _follower_gain(2 * np.pi * frequencies, values)
    above = np.abs(gains) >= 1
    if not above[0]:
        raise ValueError(f"|loop gain| is below 1 already at {low:g} Hz")
    if above[-1]:
        raise ValueError(f"|loop gain| is still above 1 at {high:g} Hz")
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) != 1:
        crossings = ", ".join(f"{frequencies[index]:.3g}" for index in changes)
        raise ValueError(f"|loop gain| crosses 1 more than once (near {crossings} Hz), "
                         "so the phase margin is ambiguous")

    index = changes[0]
    lower, upper = frequencies[index], frequencies[index + 1]
    for _ in range(REFINEMENTS):
        grid = np.geomspace(lower, upper, REFINEMENT_POINTS)
        above = np.abs(_follower_gain(2 * np.pi * grid, values)) >= 1
        last = int(np.flatnonzero(above)[-1]) if above.any() else 0
        last = min(last, REFINEMENT_POINTS - 2)
        lower, upper = grid[last], grid[last + 1]
    frequency = math.sqrt(lower * upper)
    phases = np.unwrap(np.angle(np.append(gains[:index + 1], _follower_gain(2 * math.pi * frequency, values))))
    return frequency, 180.0 + math.degrees(phases[-1])


# the output pole of the open loop

LOAD_STEP = 1.2  # CL ratio over which each pole's load sensitivity is taken
LOAD_SENSITIVITY_LIMIT = -0.5  # d ln|p| / d ln CL that the output pole must reach


def _second_stage_poles(values):
    # det(Y) of N1 and OUT times (1 + s Rc (Cc + Cx)) and the bank's gate node, as a polynomial in s,
    # highest power first; with Cx = 0 the first factor is 1 + s Rc Cc
    poly = np.polynomial.polynomial
    v = values
    series_num, series_den = [0.0, v["cc"]], [1.0, v["rc"] * v["cc"]]
    bank_num, bank_den = [0.0, v["cgd5"] * v["gm5"], -v["cgd5"] * v["feed5"]], [v["bank_g"], v["bank_cap"]]
    output = poly.polyadd(poly.polymul([v["gl"], v["cl"]], bank_den), bank_num)
    first = poly.polymul(poly.polymul([v["g1"], v["c1"]], output), series_den)
    bridge = poly.polyadd(output, poly.polymul([v["g1"] + v["gm11"], v["c1"] - v["feed6"]], bank_den))
    determinant = poly.polyadd(first, poly.polymul(series_num, bridge))

    # X's capacitance adds s Cx (1 + Rc (g1 + s C1)) (output + s Cc bank_den)
    through = poly.polymul([0.0, v["cx"]], [1.0 + v["rc"] * v["g1"], v["rc"] * v["c1"]])
    plates = poly.polyadd(output, poly.polymul(series_num, bank_den))
    determinant = poly.polyadd(determinant, poly.polymul(through, plates))
    return np.trim_zeros(determinant[::-1], "f")


def _roots_at(values, factor):
    return np.roots(_second_stage_poles(dict(values, cl=values["cl"] * factor)))


def _matched(before, after):
    """after reordered so that after[i] is the root that before[i] moved to, each used once."""
    if len(before) != len(after) or not len(before):
        raise ValueError("output pole: the second stage has no poles or changes its order with the load")
    best = None
    for order in itertools.permutations(range(len(after))):
        cost = sum(abs(after[j] - root) / max(abs(after[j]), abs(root)) for root, j in zip(before, order))
        if best is None or cost < best[0]:
            best = (cost, order)
    return np.array([after[j] for j in best[1]])


def _members(roots):
    """Indices of the roots grouped into real poles and complex pairs."""
    groups, used = [], set()
    for index, root in enumerate(roots):
        if index in used:
            continue
        used.add(index)
        if abs(root.imag) > 1e-9 * abs(root):
            partner = min((other for other in range(len(roots)) if other not in used),
                          key=lambda other: abs(roots[other] - root.conjugate()), default=None)
            if partner is None:
                raise ValueError("output pole: a complex pole of the second stage has no conjugate")
            used.add(partner)
            groups.append((index, partner))
        else:
            groups.append((index,))
    return groups


def output_pole(terms):
    """The open loop's output pole p2 in rad/s, with the bank's gate node and m6's feedforward beside Cc and Rc.

    The second stage of follower_loop_gain with INN held, so m1's gate does not load OUT. Its
    poles are p1, p2, p3 and the bank's gate node, whose pole lies near p2 through m5's
    gate-drain capacitance. p2 is told from the others by how it moves with the load: it falls
    almost as 1/CL, while the others hardly move. Each root at CL is matched to exactly one
    root at 1.2 CL, and the pole with the steepest fall is returned. At a small CL p2 and the
    bank's gate pole can form a complex pair. The pair then counts as one pole, whose fall is
    that of the product of its two roots and whose magnitude is returned. A ValueError is raised
    when nothing falls at least as CL^-0.5.
    """
    values = _follower_values(dict(terms, gate_load=0.0))
    roots = _roots_at(values, 1.0)
    heavier = _matched(roots, _roots_at(values, LOAD_STEP))
    best = None
    for members in _members(roots):
        light = math.prod(abs(roots[index]) for index in members)
        heavy = math.prod(abs(heavier[index]) for index in members)
        sensitivity = math.log(heavy / light) / math.log(LOAD_STEP)
        if best is None or sensitivity < best[0]:
            best = (sensitivity, light ** (1 / len(members)))
    if best[0] > LOAD_SENSITIVITY_LIMIT:
        raise ValueError(f"output pole: no pole falls with CL faster than CL^{LOAD_SENSITIVITY_LIMIT:g} "
                         f"(steepest {best[0]:.2f})")
    return float(best[1])
