import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import sympy

from agatesizer import equations

CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

# first cut of the architecture, tt at 27 C
FIRST_CUT = {
    "gm1": 285e-6, "g1": 4e-6, "gm11": 1.04e-3, "gl": 8e-6, "c1": 0.8e-12, "cl": 5e-12,
    "cc": 4.4e-12, "rc": 1 / 1.04e-3, "mirror_pole": 2 * math.pi * 60e6,
}


def _ngspice(case, run_dir, kit=False):
    """Run a deck from tests/cases in its own folder and return the figures it echoed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (CASES / case).read_text().split("\n", 1)
    header = [title]
    if kit:
        if "PDK_ROOT" not in os.environ:
            pytest.fail("PDK_ROOT is not set")
        library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            pytest.fail(f"{library} is missing")
        header.append(f".lib {library} tt")

    deck = run_dir / case
    deck.write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=run_dir,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {case}: {result.stderr.strip()[-500:]}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def _figure(figures, name):
    if name not in figures:
        pytest.fail(f"the deck printed no {name}")
    return figures[name]


# compensation ratio against sympy

RATIO, LOAD, TANGENT, X = sympy.symbols("r c t x")
QUADRATIC = sympy.Eq(RATIO * X**2, X * (1 + LOAD) * TANGENT + LOAD * TANGENT)
ROOTS = sympy.solve(QUADRATIC, X)


def _positive_roots(ratio, load, margin):
    values = {RATIO: ratio, LOAD: load, TANGENT: math.tan(math.radians(margin))}
    roots = [complex(root.subs(values).evalf()) for root in ROOTS]
    return sorted(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)


@pytest.mark.parametrize("ratio, load, margin", [
    (3.6, 0.16, 60),
    (5.0, 0.0, 45),
    (2.0, 1.5, 70),
    (10.0, 0.05, 55),
])
def test_compensation_ratio_is_the_sympy_root(ratio, load, margin):
    roots = _positive_roots(ratio, load, margin)
    assert len(roots) == 1

    assert equations.compensation_ratio(ratio, load, margin) == pytest.approx(roots[0], rel=1e-9)


def test_compensation_ratio_meets_its_margin():
    # back through the two-pole p2 and wu of the same section, with CL = 5 pF
    ratio = equations.compensation_ratio(3.6, 0.16, 60)
    gm1, gm11, cl = 285e-6, 3.6 * 285e-6, 5e-12
    c1, cc = 0.16 * cl, ratio * cl
    p2 = gm11 * cc / (c1 + cc) / (c1 * cc / (c1 + cc) + cl)

    assert math.degrees(math.atan(p2 / (gm1 / cc))) == pytest.approx(60, abs=1e-9)


def test_compensation_ratio_refuses_negative_c1():
    # both roots are positive here, and the input has no physical meaning
    assert len(_positive_roots(1.0, -0.2, 60)) == 2

    with pytest.raises(ValueError, match="c1_over_cl"):
        equations.compensation_ratio(1.0, -0.2, 60)


@pytest.mark.parametrize("load, margin, refused", [
    (-1e-9, 60, True),
    (0.0, 60, False),
    (0.16, 0.0, True),
    (0.16, 0.1, False),
    (0.16, 89.9, False),
    (0.16, 90.0, True),
])
def test_compensation_ratio_limits(load, margin, refused):
    if refused:
        with pytest.raises(ValueError):
            equations.compensation_ratio(3.6, load, margin)
    else:
        assert equations.compensation_ratio(3.6, load, margin) > 0


# hand calculations

def test_dc_gain():
    # 285u * 1.04m / ((3u + 1u) * (2u + 6u)) = 2.964e-7 / 3.2e-11
    assert equations.dc_gain(285e-6, 3e-6, 1e-6, 1.04e-3, 2e-6, 6e-6) == pytest.approx(9262.5, rel=1e-3)


def test_unity_gain_frequency():
    # 285u / 4.4p
    assert equations.unity_gain_frequency(285e-6, 4.4e-12) == pytest.approx(6.4773e7, rel=1e-3)


def test_nulling_resistor():
    assert equations.nulling_resistor(1.04e-3) == pytest.approx(961.54, rel=1e-3)


def test_poles_and_zero():
    # gm11 = 1m, G1 = 4u, GL = 8u, C1 = 1p, CL = 5p, Cc = 4p, Rc = 500
    # G1 GL a1 = 4p (1m + 4u + 8u + 16n) + 1p 8u + 4u 5p = 4.076064e-15
    # G1 GL a2 = 4 + 20 + 5 (e-24) + 500 * 4p * (20 + 8)(e-18) = 2.9056e-23
    # G1 GL a3 = 500 * 1p * 5p * 4p = 1e-32
    # p1 = 3.2e-11 / 4.076064e-15, p2 = 4.076064e-15 / 2.9056e-23, p3 = 2.9056e-23 / 1e-32
    # z1 = 1 / ((1000 - 500) * 4p), right half-plane
    result = equations.poles_and_zero(1e-3, 4e-6, 8e-6, 1e-12, 5e-12, 4e-12, 500)

    assert result["p1"] == pytest.approx(7850.7, rel=1e-3)
    assert result["p2"] == pytest.approx(1.40283e8, rel=1e-3)
    assert result["p3"] == pytest.approx(2.9056e9, rel=1e-3)
    assert result["z1"] == pytest.approx(5e8, rel=1e-3)


def test_zero_moves_with_rc():
    result = equations.poles_and_zero(1e-3, 4e-6, 8e-6, 1e-12, 5e-12, 4e-12, 2000)
    assert result["z1"] == pytest.approx(-2.5e8, rel=1e-3)

    result = equations.poles_and_zero(1e-3, 4e-6, 8e-6, 1e-12, 5e-12, 4e-12, 1 / 1e-3)
    assert result["z1"] == math.inf

    result = equations.poles_and_zero(1e-3, 4e-6, 8e-6, 1e-12, 5e-12, 4e-12, 0)
    assert result["p3"] == math.inf
    assert result["z1"] == pytest.approx(2.5e8, rel=1e-3)


def test_poles_follow_the_cubic():
    # the spaced-pole forms against the roots of the full denominator at the first cut
    values = {name: FIRST_CUT[name] for name in ("gm11", "g1", "gl", "c1", "cl", "cc", "rc")}
    result = equations.poles_and_zero(**values)
    denominator = [
        values["rc"] * values["c1"] * values["cl"] * values["cc"],
        values["c1"] * values["cc"] + values["cc"] * values["cl"] + values["cl"] * values["c1"]
        + values["rc"] * values["cc"] * (values["g1"] * values["cl"] + values["c1"] * values["gl"]),
        values["cc"] * (values["gm11"] + values["g1"] + values["gl"] + values["g1"] * values["gl"] * values["rc"])
        + values["c1"] * values["gl"] + values["g1"] * values["cl"],
        values["g1"] * values["gl"],
    ]
    exact = sorted(-np.roots(denominator).real)

    # p3 is only about ten times p2 here, and the spaced forms put p2 10% low and p3 11% high
    assert result["p1"] == pytest.approx(exact[0], rel=0.01)
    assert result["p2"] == pytest.approx(exact[1], rel=0.15)
    assert result["p3"] == pytest.approx(exact[2], rel=0.15)
    assert result["p2"] < exact[1]


BANK_OFF = {"gm1": 285e-6, "gm2": 285e-6, "gm3": 300e-6, "mirror_cap": 1e-12, "feed1": 0.0, "feed4": 0.0,
            "feed6": 0.0, "tail_gate": 0.0, "tail_cap": 1e-12, "tail_g": 1e-3, "tail_feed": 0.0, "cgd5": 0.0,
            "gm5": 1e-3, "feed5": 0.0, "bank_g": 150e-6, "bank_cap": 1e-12, "gate_load": 0.0, "cx": 0.0}


def _output_terms(**values):
    return dict(BANK_OFF, **values)


def test_output_pole_without_the_bank_is_the_second_root_of_the_cubic():
    values = {name: FIRST_CUT[name] for name in ("gm11", "g1", "gl", "c1", "cl", "cc", "rc")}
    pole = equations.output_pole(_output_terms(**values))
    denominator = equations._denominator(values["g1"], values["gl"], values["c1"], values["cl"], values["cc"],
                                         values["rc"], values["gm11"])
    roots = sorted(abs(root) for root in np.roots(denominator))

    assert pole == pytest.approx(roots[1], rel=1e-6)
    assert pole > equations.poles_and_zero(**values)["p2"]


def test_output_pole_at_an_operating_point():
    # tt, 3.3 V, 27 C of the default design, small-signal values from an ngspice operating point of
    # the netlist before the junctions: a1/a2 gives 46.58 MHz and the second root of the same cubic 52.91 MHz
    values = {"gm11": 1.684e-3, "g1": 1.59e-6, "gl": 81.7e-6, "c1": 0.428e-12, "cl": 5.18e-12, "cc": 5.31e-12,
              "rc": 984}
    spaced = equations.poles_and_zero(**values)

    assert spaced["p2"] / (2 * math.pi) == pytest.approx(46.58e6, rel=0.01)
    assert equations.output_pole(_output_terms(**values)) / (2 * math.pi) == pytest.approx(52.91e6, rel=0.01)


def test_output_pole_rises_with_m5_coupling_to_the_bank():
    # above the bank's gate pole, m5 returns gm5 Cgd5/Cbank of current against OUT
    values = {"gm11": 1.684e-3, "g1": 1.59e-6, "gl": 81.7e-6, "c1": 0.428e-12, "cl": 5.18e-12, "cc": 5.31e-12,
              "rc": 984}
    alone = equations.output_pole(_output_terms(**values))
    coupled = equations.output_pole(_output_terms(**values, cgd5=0.118e-12))

    assert 1.05 < coupled / alone < 1.6


def test_output_pole_must_follow_the_load(monkeypatch):
    values = {"gm11": 1.684e-3, "g1": 1.59e-6, "gl": 81.7e-6, "c1": 0.428e-12, "cl": 5.18e-12, "cc": 5.31e-12,
              "rc": 984}
    heavy = _output_terms(**values)
    pole = equations.output_pole(heavy)
    roots = [np.roots(equations._second_stage_poles(dict(heavy, cl=values["cl"] * step))) for step in (1.0, 1.2)]
    moved = min(roots[1], key=lambda root: abs(abs(root) - pole))
    sensitivity = math.log(abs(moved) / pole) / math.log(1.2)

    monkeypatch.setattr(equations, "LOAD_SENSITIVITY_LIMIT", sensitivity + 0.01)
    assert equations.output_pole(heavy) == pytest.approx(pole)
    monkeypatch.setattr(equations, "LOAD_SENSITIVITY_LIMIT", sensitivity - 0.01)
    with pytest.raises(ValueError, match="falls with CL"):
        equations.output_pole(heavy)


def test_mirror_pole():
    # 200u / (0.3p + 0.3p + 0.1p + 0.05p)
    assert equations.mirror_pole(200e-6, 0.3e-12, 0.3e-12, 0.1e-12, 0.05e-12) == pytest.approx(2.6667e8, rel=1e-3)


def test_loop_gain_by_hand():
    # DC: 285u * 1.04m / (4u * 8u)
    assert equations.loop_gain(0.0, **FIRST_CUT) == pytest.approx(9262.5, rel=1e-3)

    # 1 MHz sits between p1 and p2, so |L| = gm1 gm11 / (w G1 GL a1)
    # G1 GL a1 = 4.4p (1.04m + 4u + 8u + 30.8p) + 0.8p 8u + 4u 5p = 4.65533e-15
    # |L| = 2.964e-7 / (6.28319e6 * 4.65533e-15) = 10.133
    # phase = -90 - atan(w/p2) - 0.48 for the doublet = -92.7 degrees
    gain = equations.loop_gain(1e6, **FIRST_CUT)
    assert abs(gain) == pytest.approx(10.133, rel=0.01)
    assert math.degrees(np.angle(gain)) == pytest.approx(-92.7, abs=0.5)


def test_loop_gain_matches_nodal_analysis():
    # nodes of the small-signal circuit: mirror diode, n1, Rc-Cc junction and out
    s, vd = sympy.symbols("s"), 1
    mirror, n1, junction, out = sympy.symbols("v_mirror v_n1 v_junction v_out")
    gm1, g1, gm11, gl, c1, cl, cc, rc = (FIRST_CUT[name] for name in ("gm1", "g1", "gm11", "gl", "c1", "cl", "cc", "rc"))
    gm3 = 200e-6
    cmirror = gm3 / FIRST_CUT["mirror_pole"]
    nodes = [
        -gm1 / 2 * vd + (gm3 + s * cmirror) * mirror,
        gm1 / 2 * vd + gm3 * mirror + (g1 + s * c1) * n1 + (n1 - junction) / rc,
        (junction - n1) / rc + s * cc * (junction - out),
        gm11 * n1 + (gl + s * cl) * out + s * cc * (out - junction),
    ]
    solution = sympy.solve(nodes, [mirror, n1, junction, out], dict=True)[0]
    transfer = sympy.lambdify(s, solution[out])

    frequencies = np.array([1e3, 1e6, 9.5e6, 60e6])
    gain = equations.loop_gain(frequencies, **FIRST_CUT)
    expected = np.array([complex(transfer(2j * math.pi * frequency)) for frequency in frequencies])
    assert np.allclose(gain, expected, rtol=1e-9, atol=0)


def test_loop_gain_takes_arrays():
    frequencies = np.array([10.0, 1e5, 1e7])
    gains = equations.loop_gain(frequencies, **FIRST_CUT)

    assert gains.shape == (3,)
    assert all(gain == equations.loop_gain(frequency, **FIRST_CUT) for gain, frequency in zip(gains, frequencies))


def test_input_noise_density():
    # 16 * 1.380649e-23 * 300 / (3 * 285u) = 7.7510e-17, times (1 + 0.75) = 1.3564e-16
    # flicker 2 * (1e-24 + 2e-24) / 285u^2 = 7.3869e-17
    assert equations.input_noise_density(285e-6, 213.75e-6, 300) == pytest.approx(1.3564e-16, rel=1e-3, abs=0)
    assert equations.input_noise_density(285e-6, 213.75e-6, 300, 1e-24, 2e-24) == pytest.approx(2.0951e-16, rel=1e-3, abs=0)


def test_pair_vt_sigma():
    # sqrt(2) * 12 mV um / sqrt(100 um * 2 um)
    assert equations.pair_vt_sigma(12e-3, 100, 2) == pytest.approx(1.2e-3, rel=1e-3)


def test_offset_sigma():
    # sqrt(1.2m^2 + (225u / 300u * 1.6m)^2) = sqrt(2.88e-6)
    assert equations.offset_sigma(1.2e-3, 1.6e-3, 300e-6, 225e-6) == pytest.approx(1.6971e-3, rel=1e-3)


def test_systematic_offset():
    # m2 has to carry 2 uA more than m1, so INP sits 2u / 285u below INN
    assert equations.systematic_offset(2e-6, 285e-6) == pytest.approx(-7.0175e-3, rel=1e-3)
    assert equations.systematic_offset(-2e-6, 285e-6) == pytest.approx(7.0175e-3, rel=1e-3)


# slew

def test_slew_nmos_input_at_20pf():
    # I0/Cc = 30u / 4.4p, I1/(CL + Cc) = 80u / 24.4p is the lesser
    positive, negative = equations.slew_nmos_input(30e-6, 80e-6, 4.4e-12, 20e-12)
    assert positive == pytest.approx(6.8182e6, rel=1e-3)
    assert negative == pytest.approx(3.2787e6, rel=1e-3)


def test_slew_nmos_input_at_5pf():
    # 80u / 9.4p = 8.5106e6 is above 30u / 4.4p, so the minimum is I0/Cc
    positive, negative = equations.slew_nmos_input(30e-6, 80e-6, 4.4e-12, 5e-12)
    assert positive == pytest.approx(6.8182e6, rel=1e-3)
    assert negative == pytest.approx(6.8182e6, rel=1e-3)


def test_slew_rates_map_the_edges():
    rates = equations.slew_rates(30e-6, 80e-6, 4.4e-12, 20e-12)
    assert rates["rise"] == pytest.approx(3.2787e6, rel=1e-3)
    assert rates["fall"] == pytest.approx(6.8182e6, rel=1e-3)

    rates = equations.slew_rates(30e-6, 80e-6, 4.4e-12, 5e-12)
    assert rates["rise"] == pytest.approx(6.8182e6, rel=1e-3)
    assert rates["fall"] == pytest.approx(6.8182e6, rel=1e-3)


def test_slew_against_transistor_follower(tmp_path):
    figures = _ngspice("equations_slew.spice", tmp_path, kit=True)
    rise, fall = _figure(figures, "sr_rise_vus") * 1e6, _figure(figures, "sr_fall_vus") * 1e6
    rates = equations.slew_rates(30e-6, 80e-6, 4.4e-12, 20e-12)

    assert rise < fall
    assert 0.8 < rise / rates["rise"] < 1.25
    assert 0.8 < fall / rates["fall"] < 1.25

    # the rising edge is nearer I1/(CL + Cc) than (I1 - I0)/(CL + Cc)
    serra_graells = (80e-6 - 30e-6) / (20e-12 + 4.4e-12)
    assert abs(math.log(rise / rates["rise"])) < abs(math.log(rise / serra_graells))


# crossover

def test_crossover_with_distant_p2():
    # wu = 100u / 10p = 1e7 rad/s, p2 = 1m * 10p / (0.1p * 10p + 10p * 10.1p) = 9.804e7 rad/s
    # margin = 90 - atan(1e7 / 9.804e7) = 84.18 degrees
    frequency, margin = equations.crossover(gm1=100e-6, g1=1e-6, gm11=1e-3, gl=1e-6, c1=0.1e-12, cl=10e-12,
                                            cc=10e-12, rc=1e3, mirror_pole=math.inf)

    assert frequency == pytest.approx(1e7 / (2 * math.pi), rel=0.02)
    assert margin == pytest.approx(84.18, abs=0.5)


def test_shorted_rc_costs_margin():
    _, nulled = equations.crossover(**FIRST_CUT)
    _, shorted = equations.crossover(**dict(FIRST_CUT, rc=0))

    assert shorted < nulled - 5


def test_crossover_against_small_signal_netlist(tmp_path):
    figures = _ngspice("equations_loop.spice", tmp_path)
    frequency, margin = equations.crossover(**FIRST_CUT)

    assert frequency == pytest.approx(_figure(figures, "crossover_hz"), rel=0.02)
    assert margin == pytest.approx(_figure(figures, "margin_deg"), abs=1.0)


def test_margin_runs_past_minus_180():
    values = dict(FIRST_CUT, rc=100 / 1.04e-3)
    frequency, margin = equations.crossover(**values)

    assert margin < 0
    wrapped = math.degrees(np.angle(equations.loop_gain(frequency, **values)))
    difference = (180 + wrapped - margin) % 360
    assert min(difference, 360 - difference) < 1e-6


def test_crossover_refuses_several_crossings():
    # a large Rc lifts |L| back over 1 near p2
    with pytest.raises(ValueError, match="more than once"):
        equations.crossover(gm1=35e-6, g1=2.3e-6, gm11=7.5e-3, gl=1.3e-6, c1=0.47e-12, cl=0.1e-12,
                            cc=0.13e-12, rc=27e3, mirror_pole=1.1e8)


# just inside and just past each end of the searched range, with wu = gm1/Cc
@pytest.mark.parametrize("target_hz, found", [
    (0.8, False),
    (1.25, True),
    (0.8e12, True),
    (1.25e12, False),
])
def test_crossover_range(target_hz, found):
    if target_hz < 1e6:
        values = {"gm1": 1e-6, "g1": 1e-9, "gm11": 1e-3, "gl": 1e-9, "c1": 1e-12, "cl": 1e-12, "rc": 1e3}
    else:
        values = {"gm1": 1e-3, "g1": 1e-6, "gm11": 1.0, "gl": 1e-6, "c1": 1e-18, "cl": 1e-18, "rc": 1.0}
    values.update(cc=values["gm1"] / (2 * math.pi * target_hz), mirror_pole=math.inf)

    if found:
        assert equations.crossover(**values)[0] == pytest.approx(target_hz, rel=0.01)
    else:
        with pytest.raises(ValueError, match="no crossover"):
            equations.crossover(**values)


# DC loop gain just under and just over 1
@pytest.mark.parametrize("gain", [0.99, 1.01])
def test_crossover_needs_gain_above_one(gain):
    values = dict(FIRST_CUT, gm1=gain * 4e-6 * 8e-6 / 1.04e-3)
    if gain < 1:
        with pytest.raises(ValueError, match="below 1"):
            equations.crossover(**values)
    else:
        assert equations.crossover(**values)[0] > 1.0


# bad input

POSITIVE = [
    (equations.dc_gain, {"gm1": 1e-4, "gds1": 1e-6, "gds3": 1e-6, "gm11": 1e-3, "gds11": 1e-6, "gds12": 1e-6}),
    (equations.unity_gain_frequency, {"gm1": 1e-4, "cc": 1e-12}),
    (equations.nulling_resistor, {"gm11": 1e-3}),
    (equations.poles_and_zero, {"gm11": 1e-3, "g1": 4e-6, "gl": 8e-6, "c1": 1e-12, "cl": 5e-12, "cc": 4e-12}),
    (equations.compensation_ratio, {"gm11_over_gm1": 3.6}),
    (equations.mirror_pole, {"gm3": 2e-4}),
    (equations.loop_gain, {name: value for name, value in FIRST_CUT.items() if name != "rc"}),
    (equations.crossover, {name: value for name, value in FIRST_CUT.items() if name != "rc"}),
    (equations.input_noise_density, {"gm1": 2.85e-4, "gm3": 2e-4, "temperature_k": 300}),
    (equations.pair_vt_sigma, {"avt": 12e-3, "width_um": 100, "length_um": 2}),
    (equations.offset_sigma, {"gm1": 2.85e-4, "gm3": 2e-4}),
    (equations.systematic_offset, {"gm1": 2.85e-4}),
    (equations.slew_nmos_input, {"i0": 30e-6, "i1": 80e-6, "cc": 4.4e-12, "cl": 20e-12}),
    (equations.slew_rates, {"i0": 30e-6, "i1": 80e-6, "cc": 4.4e-12, "cl": 20e-12}),
]
NOT_NEGATIVE = [
    (equations.poles_and_zero, {"rc": 500}),
    (equations.compensation_ratio, {"c1_over_cl": 0.16}),
    (equations.mirror_pole, {"cgs3": 0.3e-12, "cgs4": 0.3e-12, "cd1": 0.1e-12, "cd3": 0.05e-12}),
    (equations.loop_gain, {"rc": FIRST_CUT["rc"]}),
    (equations.crossover, {"rc": FIRST_CUT["rc"]}),
    (equations.input_noise_density, {"flicker1": 1e-24, "flicker3": 2e-24}),
    (equations.offset_sigma, {"sigma_vt1": 1.2e-3, "sigma_vt3": 1.6e-3}),
]
FINITE = [
    (equations.compensation_ratio, {"phase_margin_deg": 60}),
    (equations.systematic_offset, {"delta_current": 2e-6}),
]
ARGUMENTS = {}
for function, arguments in POSITIVE + NOT_NEGATIVE + FINITE:
    ARGUMENTS.setdefault(function, {}).update(arguments)
ARGUMENTS[equations.loop_gain]["frequency_hz"] = 1e6


def _cases(table, bad_values):
    # an infinite mirror pole is allowed and leaves the doublet out
    return [pytest.param(function, name, value, id=f"{function.__name__}-{name}-{value}")
            for function, arguments in table for name in arguments for value in bad_values
            if not (name == "mirror_pole" and value == math.inf)]


@pytest.mark.parametrize("function, name, value",
                         _cases(POSITIVE, [0.0, -1e-6, math.nan, math.inf, "garbled", None])
                         + _cases(NOT_NEGATIVE, [-1e-15, math.nan, math.inf, "garbled", None])
                         + _cases(FINITE, [math.nan, math.inf, "garbled", None]))
def test_bad_input_names_the_argument(function, name, value):
    arguments = dict(ARGUMENTS[function], **{name: value})
    with pytest.raises(ValueError, match=rf"\b{name}\b"):
        function(**arguments)


def test_bad_input_tables_cover_every_argument():
    for function, arguments in ARGUMENTS.items():
        assert function(**arguments) is not None
        assert set(arguments) == set(function.__code__.co_varnames[:function.__code__.co_argcount])


def test_infinite_mirror_pole_leaves_the_doublet_out():
    values = dict(FIRST_CUT, mirror_pole=math.inf)
    _, without = equations.crossover(**values)
    _, with_doublet = equations.crossover(**FIRST_CUT)

    assert with_doublet < without


@pytest.mark.parametrize("frequency", [-1.0, math.nan, np.array([1.0, math.inf]), "garbled", None])
def test_loop_gain_refuses_bad_frequency(frequency):
    with pytest.raises(ValueError, match="frequency_hz"):
        equations.loop_gain(frequency, **FIRST_CUT)


def test_mirror_pole_needs_some_capacitance():
    with pytest.raises(ValueError, match="cgs3"):
        equations.mirror_pole(2e-4, 0, 0, 0, 0)


# follower loop

def _follower_reduced(**changes):
    """Follower terms that leave only the two-node stage, the pair split evenly and the mirror doublet."""
    gm1 = FIRST_CUT["gm1"]
    gm3 = 200e-6
    terms = {name: FIRST_CUT[name] for name in ("gm1", "g1", "c1", "gm11", "gl", "cl", "cc", "rc")}
    terms.update(gm2=gm1, gm3=gm3, mirror_cap=gm3 / FIRST_CUT["mirror_pole"], feed1=0.0, feed4=0.0, feed6=0.0,
                 tail_gate=0.0, tail_cap=1e-30, tail_g=2 * gm1, tail_feed=0.0, cgd5=0.0, gm5=1e-3, feed5=0.0,
                 bank_g=1e-3, bank_cap=1e-30, gate_load=0.0, cx=0.0)
    terms.update(changes)
    return terms


def test_follower_reduces_to_the_two_node_loop():
    frequencies = np.array([1.0, 1e5, 9.5e6, 60e6])
    expected = equations.loop_gain(frequencies, **FIRST_CUT)

    assert np.allclose(equations.follower_loop_gain(frequencies, _follower_reduced()), expected, rtol=1e-6, atol=0)
    assert equations.follower_crossover(_follower_reduced()) == pytest.approx(equations.crossover(**FIRST_CUT),
                                                                              rel=1e-4)


def test_follower_feedforward_costs_margin():
    # m1's gate-drain feedforward puts a right-half-plane zero at gm1/feed1 into the whole first-stage current
    _, plain = equations.follower_crossover(_follower_reduced())
    _, fed = equations.follower_crossover(_follower_reduced(feed1=0.5e-12))
    zero_hz = FIRST_CUT["gm1"] / 0.5e-12 / (2 * math.pi)
    ugf_hz, _ = equations.follower_crossover(_follower_reduced())

    assert plain - fed == pytest.approx(math.degrees(math.atan(ugf_hz / zero_hz)), rel=0.1)
    assert fed < plain


# capacitance on X, between Rc and Cc

CX = 2e-12  # F, enough to move the first cut's margin by several degrees


def test_follower_with_cx_against_small_signal_netlist(tmp_path):
    figures = _ngspice("equations_loop_cx.spice", tmp_path)
    frequency, margin = equations.follower_crossover(_follower_reduced(cx=CX))
    _, without = equations.follower_crossover(_follower_reduced())

    assert without - margin > 3.0
    assert frequency == pytest.approx(_figure(figures, "crossover_hz"), rel=0.02)
    assert margin == pytest.approx(_figure(figures, "margin_deg"), abs=0.5)


def _nodal_determinant(values, s):
    """det of the N1, X, OUT admittance matrix, the bank's gate node folded into OUT."""
    v = values
    bank = s * v["cgd5"] * (v["gm5"] - s * v["feed5"]) / (v["bank_g"] + s * v["bank_cap"])
    conductance = 1 / v["rc"]
    matrix = np.array([
        [v["g1"] + s * v["c1"] + conductance, -conductance, 0],
        [-conductance, conductance + s * (v["cc"] + v["cx"]), -s * v["cc"]],
        [v["gm11"] - s * v["feed6"], -s * v["cc"], v["gl"] + s * v["cl"] + s * v["cc"] + bank],
    ])
    return np.linalg.det(matrix)


@pytest.mark.parametrize("cx", [0.0, CX])
def test_second_stage_polynomial_is_the_nodal_determinant(cx):
    # the polynomial is det(N1, OUT) (1 + s Rc (Cc + Cx)) times the bank's denominator, so det(N1, X, OUT) Rc
    values = equations._follower_values(_output_terms(**{name: FIRST_CUT[name] for name in
                                                         ("gm11", "g1", "gl", "c1", "cl", "cc", "rc")},
                                                      cgd5=0.118e-12, feed5=0.01e-12, feed6=0.02e-12, cx=cx))
    polynomial = equations._second_stage_poles(values)
    for frequency in (1e3, 1e6, 3e7, 3e8):
        s = 2j * math.pi * frequency
        expected = _nodal_determinant(values, s) * values["rc"] * (values["bank_g"] + s * values["bank_cap"])
        assert np.polyval(polynomial, s) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name, value", [("gm1", 0.0), ("tail_cap", -1e-15), ("feed1", math.nan), ("rc", -1.0),
                                         ("cx", -1e-15)])
def test_follower_refuses_bad_terms(name, value):
    with pytest.raises(ValueError, match=name):
        equations.follower_loop_gain(1e6, _follower_reduced(**{name: value}))


def test_follower_refuses_missing_term():
    terms = _follower_reduced()
    del terms["bank_cap"]
    with pytest.raises(ValueError, match="bank_cap"):
        equations.follower_crossover(terms)


def test_output_pole_of_a_complex_pair_is_its_magnitude():
    # at 1 pF p2 and p3 of the operating point above meet, and at 1.2 pF they are still a pair
    values = {"gm11": 1.684e-3, "g1": 1.59e-6, "gl": 81.7e-6, "c1": 0.428e-12, "cl": 1e-12, "cc": 5.31e-12,
              "rc": 984}
    terms = _output_terms(**values, cgd5=0.118e-12)
    roots = np.roots(equations._second_stage_poles(equations._follower_values(dict(terms, gate_load=0.0))))
    pair = [root for root in roots if abs(root.imag) > 1e-3 * abs(root)]

    assert len(pair) == 2
    assert equations.output_pole(terms) == pytest.approx(abs(pair[0]), rel=1e-9)


def test_output_pole_of_a_pair_that_turns_real():
    # between 2 and 2.4 pF the pair splits, and the root that falls is p2
    values = {"gm11": 1.684e-3, "g1": 1.59e-6, "gl": 81.7e-6, "c1": 0.428e-12, "cc": 5.31e-12, "rc": 984}
    for load in np.linspace(1.5e-12, 2.0e-12, 11):
        terms = _output_terms(**values, cl=load, cgd5=0.118e-12)
        light = np.roots(equations._second_stage_poles(equations._follower_values(dict(terms, gate_load=0.0))))
        heavy = np.roots(equations._second_stage_poles(equations._follower_values(dict(terms, gate_load=0.0,
                                                                                       cl=1.2 * load))))
        pole = equations.output_pole(terms)
        assert pole == pytest.approx(sorted(abs(root) for root in light)[-2], rel=1e-9)
        assert pole / (2 * math.pi) > 150e6
        if any(abs(root.imag) > 0 for root in light) and not any(abs(root.imag) > 0 for root in heavy):
            return
    pytest.fail("no load between 1.5 and 2 pF turns the pair real within 20 %")


def test_matched_roots_are_used_once():
    before = np.array([-1.0 + 1.0j, -1.0 - 1.0j, -10.0])
    after = np.array([-11.0, -0.9, -1.2])
    matched = equations._matched(before, after)

    assert sorted(matched.real) == sorted(after.real)
    assert matched[2] == -11.0
