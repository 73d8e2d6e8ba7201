import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

import opamp_deck
from agatesizer import sizing, tables
from tolerance import past, within

# AGATESIZER_SIZED points the checks at another sized.json, such as a saved first cut
SIZED = Path(os.environ.get("AGATESIZER_SIZED", "build/miller/sized.json"))

# agreement with the engine
CURRENT_TOLERANCE = 0.01  # the sized design agreed to 0.02 % at sf, 2.97 V, -40 C on 2026-12-25
OFFSET_FLOOR = 0.3  # mV
OFFSET_TOLERANCE = 0.05  # the first cut agreed to 0.04 % at all 28 points
# doc/engine_vs_ngspice.md gave at most 0.02 dB, 0.42 %, 0.41 deg and 8.3 mV over the 28 points of the default design
GAIN_TOLERANCE = 0.2  # dB
UGF_TOLERANCE = 0.03
MARGIN_TOLERANCE = 1.5  # deg
SWING_TOLERANCE = 0.02  # V
HEADROOM_TOLERANCE = 0.005  # V; 0.2 mV apart on the same run


# comparisons

def relative_miss(engine, simulated):
    if engine == 0:
        raise ValueError("engine value is zero, so no relative miss can be taken")
    return abs(simulated / engine - 1)


def agrees(engine, simulated, tolerance):
    return relative_miss(engine, simulated) <= tolerance


def offset_agrees(engine, simulated, tolerance):
    return engine * simulated > 0 and agrees(engine, simulated, tolerance)


def find_point(points, corner, vdd, temp):
    found = [point for point in points if point.get("corner") == corner
             and math.isclose(point.get("vdd", math.nan), vdd) and math.isclose(point.get("temp", math.nan), temp)]
    if len(found) != 1:
        raise ValueError(f"points: {len(found)} entries for {corner} {vdd:g} V {temp:g} C, expected one")
    return found[0]


def single_point(points, corner):
    found = [point for point in points if point.get("corner") == corner]
    if len(found) != 1:
        raise ValueError(f"single_points: {len(found)} entries for {corner}, expected one")
    return found[0]


def headroom_point(sized):
    """sf at the lowest supply and temperature, where m7 has the least VSD."""
    conditions = sized["conditions"]
    return find_point(sized["points"], "sf", min(conditions["supply_v"]), min(conditions["temperature_c"]))


def point_figure(point, name):
    value = point.get("figures", {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"points: figures.{name} missing or not a number at {point.get('corner')}")
    return value


def offset_point(points, floor=OFFSET_FLOOR):
    """The point of largest predicted systematic offset, which must lie above the floor in magnitude."""
    def magnitude(point):
        return abs(point_figure(point, "offset_systematic"))

    if not points:
        raise ValueError("points: empty")
    best = max(points, key=magnitude)
    if not magnitude(best) > floor:
        raise ValueError(f"points: no predicted systematic offset above {floor:g} mV")
    return best


def narrowest_swing_point(points):
    """The point of least predicted output swing."""
    if not points:
        raise ValueError("points: empty")
    return min(points, key=lambda point: point_figure(point, "output_swing"))


def _label(point):
    return f"{point['corner']} {point['vdd']:g} V {point['temp']:g} C"


# sized design, kit and passives

@pytest.fixture(scope="module")
def kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the engine cannot be checked against simulation")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the SKY130 models cannot be found")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"{library}: model library not found")


def read_sized(path):
    try:
        sized = json.loads(Path(path).read_text())
    except OSError:
        raise ValueError(f"{path}: missing, run make size first") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a JSON file ({error.msg} at line {error.lineno})") from None
    if not isinstance(sized, dict):
        raise ValueError(f"{path}: not a table of the sized design")
    return sized


@pytest.fixture(scope="module")
def sized():
    try:
        return read_sized(SIZED)
    except ValueError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def passives(kit, passives_at):
    return passives_at


def _simulate(sized, point, passives, folder, benches):
    try:
        return opamp_deck.simulate(sized, point, passives(point["temp"]), folder, benches)
    except opamp_deck.DeckError as error:
        pytest.fail(f"{_label(point)}: {error}")


def _pick(choose):
    try:
        return choose()
    except KeyError as error:
        pytest.fail(f"{SIZED}: key {error} missing")
    except (TypeError, ValueError) as error:
        pytest.fail(f"{SIZED}: {error}")


def _engine(point, name):
    value = point.get("figures", {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        pytest.fail(f"{SIZED}: figures.{name} missing or not a number at {_label(point)}")
    return value


@pytest.fixture(scope="module")
def headroom(sized, passives, tmp_path_factory):
    point = _pick(lambda: headroom_point(sized))
    return point, _simulate(sized, point, passives, tmp_path_factory.mktemp("headroom"), ("follower",))


@pytest.fixture(scope="module")
def servo(sized, passives, tmp_path_factory):
    point = _pick(lambda: offset_point(sized["points"]))
    return point, _simulate(sized, point, passives, tmp_path_factory.mktemp("servo"), ("servo",))


@pytest.fixture(scope="module")
def window(sized, passives, tmp_path_factory):
    point = _pick(lambda: narrowest_swing_point(sized["points"]))
    return point, _simulate(sized, point, passives, tmp_path_factory.mktemp("window"), ("window",))


@pytest.fixture(scope="module")
def loop(sized, passives, tmp_path_factory):
    point = _pick(lambda: single_point(sized["single_points"], "tt"))
    return point, _simulate(sized, point, passives, tmp_path_factory.mktemp("loop"), ("loop",))


# engine against ngspice

@pytest.mark.parametrize("name", ["i_diff_ua", "i_inv_ua"])
def test_bank_currents_at_headroom_point(headroom, name):
    point, simulated = headroom
    engine = _engine(point, name)

    assert agrees(engine, simulated[name], CURRENT_TOLERANCE), \
        f"{_label(point)}: {name} engine {engine:.3f}, ngspice {simulated[name]:.3f}"


def test_tail_headroom_at_headroom_point(headroom):
    point, simulated = headroom
    engine = _engine(point, "tail_headroom")
    measured = point["vdd"] - simulated["tail_v"]

    assert abs(measured - engine) <= HEADROOM_TOLERANCE, \
        f"{_label(point)}: tail headroom engine {engine:.4f} V, ngspice {measured:.4f} V"


def test_swing_by_gain_window(window):
    point, simulated = window
    engine = _engine(point, "output_swing")

    assert abs(simulated["swing_vpp"] - engine) <= SWING_TOLERANCE, \
        f"{_label(point)}: swing engine {engine:.4f} Vpp, ngspice {simulated['swing_vpp']:.4f} Vpp"


def test_systematic_offset_by_servo(servo):
    point, simulated = servo
    engine = _engine(point, "offset_systematic")

    assert offset_agrees(engine, simulated["vos_mv"], OFFSET_TOLERANCE), \
        f"{_label(point)}: offset engine {engine:.4f} mV, ngspice {simulated['vos_mv']:.4f} mV"


def test_dc_gain_at_offset_point(servo):
    point, simulated = servo
    engine = _engine(point, "dc_gain")

    assert abs(simulated["gain_db"] - engine) <= GAIN_TOLERANCE, \
        f"{_label(point)}: gain engine {engine:.2f} dB, ngspice {simulated['gain_db']:.2f} dB"


def test_loop_crossover(loop):
    point, simulated = loop
    engine = _engine(point, "ugf_mhz")

    assert agrees(engine, simulated["ugf_mhz"], UGF_TOLERANCE), \
        f"{_label(point)}: ugf engine {engine:.2f} MHz, ngspice {simulated['ugf_mhz']:.2f} MHz"


def test_loop_phase_margin(loop):
    point, simulated = loop
    engine = _engine(point, "pm_deg")

    assert abs(simulated["pm_deg"] - engine) <= MARGIN_TOLERANCE, \
        f"{_label(point)}: margin engine {engine:.1f} deg, ngspice {simulated['pm_deg']:.1f} deg"


# comparisons and point choice

@pytest.mark.parametrize("engine, simulated, expected", [
    (100.0, 104.9, True),
    (100.0, 105.1, False),
    (100.0, 95.1, True),
    (100.0, 94.9, False),
])
def test_agreement_just_past_tolerance(engine, simulated, expected):
    assert agrees(engine, simulated, 0.05) is expected


@pytest.mark.parametrize("engine, simulated, expected", [
    (0.5, 0.52, True),
    (0.5, 0.53, False),
    (-0.5, -0.52, True),
    (0.5, -0.5, False),
    (-0.5, 0.5, False),
    (0.5, 0.0, False),
])
def test_offset_agreement_needs_the_same_sign(engine, simulated, expected):
    assert offset_agrees(engine, simulated, 0.05) is expected


def test_zero_engine_value_is_refused():
    with pytest.raises(ValueError, match="zero"):
        agrees(0.0, 1.0, 0.05)


def _offset_points(*values):
    return [{"corner": f"c{index}", "figures": {"offset_systematic": value}} for index, value in enumerate(values)]


@pytest.mark.parametrize("values, corner", [
    ((0.4, -0.9, 0.6), "c1"),
    ((0.6, -0.9, 0.4), "c1"),
    ((0.9, -0.4), "c0"),
    ((-0.4, 0.9), "c1"),
])
def test_offset_point_is_the_largest_magnitude(values, corner):
    assert offset_point(_offset_points(*values))["corner"] == corner


@pytest.mark.parametrize("value, accepted", [(0.3001, True), (-0.3001, True), (0.3, False), (0.2999, False)])
def test_offset_point_floor(value, accepted):
    points = _offset_points(0.1, value)
    if accepted:
        assert offset_point(points)["corner"] == "c1"
    else:
        with pytest.raises(ValueError, match="above 0.3 mV"):
            offset_point(points)


@pytest.mark.parametrize("points", [[], [{"corner": "tt", "figures": {}}],
                                    [{"corner": "tt", "figures": {"offset_systematic": "big"}}]])
def test_offset_point_refuses_missing_figures(points):
    with pytest.raises(ValueError, match="points"):
        offset_point(points)


@pytest.mark.parametrize("supply, temperature", [([2.97, 3.63], [-40.0, 125.0]), ([3.63, 2.97], [125.0, -40.0])])
def test_headroom_point_is_the_lowest_supply_and_temperature(supply, temperature):
    points = [{"corner": "sf", "vdd": vdd, "temp": temp} for vdd in (2.97, 3.63) for temp in (-40.0, 125.0)]
    sized = {"conditions": {"supply_v": supply, "temperature_c": temperature}, "points": points}

    assert (headroom_point(sized)["vdd"], headroom_point(sized)["temp"]) == (2.97, -40.0)


def test_single_point_needs_exactly_one():
    points = [{"corner": "tt"}, {"corner": "ss"}, {"corner": "ss"}]

    assert single_point(points, "tt") is points[0]
    with pytest.raises(ValueError, match="2 entries for ss"):
        single_point(points, "ss")
    with pytest.raises(ValueError, match="0 entries for ff"):
        single_point(points, "ff")


@pytest.mark.parametrize("text, message", [(None, "missing"), ("{\"groups\": ", "not a JSON file"),
                                           ("[1, 2]", "not a table")])
def test_sized_file_must_be_readable(tmp_path, text, message):
    path = tmp_path / "sized.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_sized(path)


def test_headroom_point_missing():
    sized = {"conditions": {"supply_v": [2.97], "temperature_c": [-40.0]},
             "points": [{"corner": "tt", "vdd": 2.97, "temp": -40.0}]}
    with pytest.raises(ValueError, match="0 entries for sf"):
        headroom_point(sized)


# deck writer

SAMPLE_SIZES = {
    "m1": ("pfet_g5v0d10v5", 1.0, 8), "m2": ("pfet_g5v0d10v5", 1.0, 8),
    "m3": ("nfet_g5v0d10v5", 2.0, 2), "m4": ("nfet_g5v0d10v5", 2.0, 2),
    "m6": ("nfet_g5v0d10v5", 0.5, 6), "m8": ("pfet_g5v0d10v5", 0.5, 2),
    "m7": ("pfet_g5v0d10v5", 0.5, 6), "m5": ("pfet_g5v0d10v5", 0.5, 16),
}
SAMPLE_POINT = {"corner": "sf", "process": "sf", "res": "nom", "cap": "nom", "vdd": 2.97, "temp": -40.0}


def _sample():
    groups = {}
    for name, (device, length, units) in SAMPLE_SIZES.items():
        array, gate, drain, source, body = sizing.GROUP_NETS[name]
        groups[name] = {"device": device, "array": array, "length_um": length, "finger_width_um": 20.0,
                        "units": units, "gate": gate, "drain": drain, "source": source, "body": body}
    return {
        "conditions": {"load_f": 5e-12, "ibias_a": 10e-6},
        "groups": groups,
        "cc": {"device": "cap_mim_m3_1", "unit_side_um": 8.0, "units": 20, "top": "X", "bottom": "OUT"},
        "rc": {"device": "res_xhigh_po", "width_um": 5.73, "length_um": 2.37, "ends": ["N1", "X"]},
    }


class FakePassives:
    temperature = -40.0

    def mim(self, side, corner):
        if side != 8.0:
            raise tables.TableError(f"MIM side = {side!r} um is not on the swept grid")
        return {"low": 0.12e-12, "nom": 0.13e-12, "high": 0.14e-12}[corner]

    def xhigh_po(self, width, length, corner):
        return {"low": 600.0, "nom": 850.0, "high": 1100.0}[corner]


def test_deck_has_one_kit_line_a_finger():
    text = opamp_deck.deck(_sample(), SAMPLE_POINT, 2.6e-12, 866.0)
    devices = [line for line in text.splitlines() if line.startswith("X")]

    assert len(devices) == 2 * sum(units for _, _, units in SAMPLE_SIZES.values())
    junction = "ad=2.9 as=2.9 pd=20.29 ps=20.29"
    assert f"Xm7_6b ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 {junction}" in devices
    assert f"Xm3_2a D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 {junction}" in devices
    assert not any(" m=" in line.lower() for line in text.splitlines())


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_deck_carries_the_engine_wiring(scale):
    sample = _sample()
    lines = opamp_deck.deck(sample, SAMPLE_POINT, 2.6e-12, 866.0, wiring_scale=scale).splitlines()

    for net, wiring in sizing.wiring(sample["cc"]["units"], scale).items():
        found = [line for line in lines if line.startswith(f"cwiring_{net.lower()} {net} VSS ")]
        assert len(found) == 1, net
        assert float(found[0].split()[-1]) == pytest.approx(wiring, rel=1e-9), net


@pytest.mark.parametrize("scale", [-0.1, 10.1, "2", True])
def test_deck_refuses_a_wiring_scale_out_of_range(scale):
    with pytest.raises(opamp_deck.DeckError, match="wiring_scale"):
        opamp_deck.deck(_sample(), SAMPLE_POINT, 2.6e-12, 866.0, wiring_scale=scale)


def test_deck_passives_load_and_bias():
    lines = opamp_deck.deck(_sample(), SAMPLE_POINT, 2.6e-12, 866.0).splitlines()

    assert "ccomp X OUT 2.6e-12" in lines
    assert "rcomp N1 X 866" in lines
    for tag in "fsl":
        assert f"cload_{tag} out_{tag} 0 5e-12" in lines
        assert f"ibias_{tag} ibias_{tag} 0 dc 1e-05" in lines
    assert "vdd vdd 0 dc 2.97" in lines and "vcm cm 0 dc 1.485" in lines
    assert ".temp -40" in lines
    assert any(line.endswith("parameters_fet_sf.spice") for line in lines)


# 20 units at the high corner, 0.2 pF above the nominal corner
HIGH_CC = 20 * 0.14e-12
CC_TOLERANCE = 1e-6


def test_compensation_from_passive_tables():
    point = dict(SAMPLE_POINT, res="low", cap="high")
    capacitance, resistance = opamp_deck.compensation(_sample(), point, FakePassives())

    assert capacitance == within(HIGH_CC, CC_TOLERANCE)
    assert resistance == 600.0


@pytest.mark.parametrize("direction", [1, -1])
def test_compensation_just_past_tolerance(direction):
    assert past(HIGH_CC, CC_TOLERANCE, direction) != within(HIGH_CC, CC_TOLERANCE)


def test_compensation_refuses_other_temperature():
    with pytest.raises(opamp_deck.DeckError, match="point.temp"):
        opamp_deck.compensation(_sample(), dict(SAMPLE_POINT, temp=125.0), FakePassives())


def test_compensation_names_the_unit_side():
    sized = _sample()
    sized["cc"]["unit_side_um"] = 8.25
    with pytest.raises(opamp_deck.DeckError, match="cc.unit_side_um"):
        opamp_deck.compensation(sized, SAMPLE_POINT, FakePassives())


@pytest.mark.parametrize("path, message", [
    (("groups", "m7", "units"), "groups.m7.units: missing"),
    (("groups", "m4"), "groups.m4: missing"),
    (("conditions", "load_f"), "conditions.load_f: missing"),
    (("cc", "top"), "cc.top: missing"),
    (("rc", "ends"), "rc.ends: missing"),
])
def test_missing_key_is_named(path, message):
    sized = _sample()
    table = sized
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]

    with pytest.raises(opamp_deck.DeckError, match=message):
        opamp_deck.deck(sized, SAMPLE_POINT, 2.6e-12, 866.0)


@pytest.mark.parametrize("path, value, message", [
    (("groups", "m5", "units"), "sixteen", "groups.m5.units"),
    (("groups", "m5", "units"), 0, "groups.m5.units"),
    (("groups", "m1", "gate"), "NOWHERE", "groups.m1.gate"),
    (("groups", "m3", "device"), "nokit_fet", "groups.m3.device"),
    (("groups", "m6", "length_um"), -0.5, "groups.m6.length_um"),
    (("conditions", "ibias_a"), float("nan"), "conditions.ibias_a"),
    (("rc", "ends"), ["N1"], "rc.ends"),
    (("rc", "ends"), "N1 X", "rc.ends"),
])
def test_garbled_value_is_named(path, value, message):
    sized = _sample()
    table = sized
    for key in path[:-1]:
        table = table[key]
    table[path[-1]] = value

    with pytest.raises(opamp_deck.DeckError, match=message):
        opamp_deck.deck(sized, SAMPLE_POINT, 2.6e-12, 866.0)


@pytest.mark.parametrize("key, value", [("process", "nokit"), ("res", "typical"), ("cap", None), ("vdd", -2.97),
                                        ("temp", "cold")])
def test_garbled_point_is_named(key, value):
    with pytest.raises(opamp_deck.DeckError, match=f"point.{key}"):
        opamp_deck.deck(_sample(), dict(SAMPLE_POINT, **{key: value}), 2.6e-12, 866.0)


def test_bad_input_writes_nothing(tmp_path):
    sized = _sample()
    del sized["groups"]["m8"]
    folder = tmp_path / "run"

    with pytest.raises(opamp_deck.DeckError, match="groups.m8"):
        opamp_deck.simulate(sized, SAMPLE_POINT, FakePassives(), folder)
    assert not folder.exists()


def test_missing_ngspice_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(opamp_deck.DeckError, match="ngspice: not found on PATH"):
        opamp_deck.run("* empty\n.end\n", tmp_path / "run")


def test_missing_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(opamp_deck.DeckError, match="PDK_ROOT is not set"):
        opamp_deck.deck(_sample(), SAMPLE_POINT, 2.6e-12, 866.0)


def test_ngspice_error_fails(kit, tmp_path):
    with pytest.raises(opamp_deck.DeckError, match="ngspice failed"):
        opamp_deck.run("* broken\nr1 a 0 1k\nx1 a b c nokit_cell\n.control\nop\n.endc\n.end\n", tmp_path / "run")


# output parsing and measurement

def test_figures_parsed():
    stdout = "Circuit: x\nvos_mv = 4.6711464529e-01\nservo_out_v = 1.4849999533e+00\n"
    assert opamp_deck.parse_figures(stdout, ("vos_mv", "servo_out_v")) == {"vos_mv": 0.46711464529,
                                                                           "servo_out_v": 1.4849999533}


@pytest.mark.parametrize("stdout, message", [
    ("vos_mv = 0.5\n", "servo_out_v missing"),
    ("vos_mv = 0.5\nservo_out_v = 1.48.5\n", "not a number"),
    ("vos_mv = 0.5\nvos_mv = 0.6\nservo_out_v = 1.485\n", "printed twice"),
    ("vos_mv = nan\nservo_out_v = 1.485\n", "not finite"),
])
def test_bad_figures_fail(stdout, message):
    with pytest.raises(opamp_deck.DeckError, match=message):
        opamp_deck.parse_figures(stdout, ("vos_mv", "servo_out_v"))


def _write_ac(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_ac_file_parsed(tmp_path):
    path = tmp_path / "ac.txt"
    _write_ac(path, " frequency v(out_l) v(out_l) v(inn_l) v(inn_l)", [(1, -2, 0.5, 1, 0), (10, -1, 1, 1, 0)])
    frequency, vectors = opamp_deck.parse_ac(path, ["v(out_l)", "v(inn_l)"])

    assert list(frequency) == [1, 10]
    assert vectors["v(out_l)"][1] == -1 + 1j


@pytest.mark.parametrize("header, rows, message", [
    (" frequency v(out_l) v(out_l)", [(1, 1, 0), (10, 1, 0)], "header"),
    (" frequency v(out_l) v(out_l) v(inn_l) v(inn_l)", [(1, 1, 0, 1, 0)], "fewer than two"),
    (" frequency v(out_l) v(out_l) v(inn_l) v(inn_l)", [(1, 1, 0, 1, 0), (10, 1, 0, 1)], "line 3"),
    (" frequency v(out_l) v(out_l) v(inn_l) v(inn_l)", [(10, 1, 0, 1, 0), (1, 1, 0, 1, 0)], "rising"),
])
def test_bad_ac_file_fails(tmp_path, header, rows, message):
    path = tmp_path / "ac.txt"
    _write_ac(path, header, rows)
    with pytest.raises(opamp_deck.DeckError, match=message):
        opamp_deck.parse_ac(path, ["v(out_l)", "v(inn_l)"])


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(opamp_deck.DeckError, match="not written"):
        opamp_deck.parse_ac(tmp_path / "ac.txt", ["v(out_l)"])


FREQUENCY = 0.1 * 10 ** (np.arange(0, 551) / 50)


def _two_pole(gain=3000.0, first=4e3, second=40e6, turn=0.0):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second)) * np.exp(1j * math.radians(turn))


def test_crossover_of_two_poles():
    # |T| = 1 is a quadratic in x = f^2: x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - A^2 = 0
    gain, first, second = 3000.0, 4e3, 40e6
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))
    found = opamp_deck.crossover(FREQUENCY, _two_pole(gain, first, second))

    assert found[0] == pytest.approx(ugf, rel=2e-3)
    assert found[1] == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("turn, accepted", [(4.9, True), (-4.9, True), (5.1, False), (180.0, False)])
def test_crossover_low_phase_limit(turn, accepted):
    gain = _two_pole(turn=turn)
    if accepted:
        assert opamp_deck.crossover(FREQUENCY, gain)[0] > 0
    else:
        with pytest.raises(opamp_deck.DeckError, match="not negative feedback"):
            opamp_deck.crossover(FREQUENCY, gain)


def _dipped():
    gain = _two_pole()
    gain[(FREQUENCY > 1e5) & (FREQUENCY < 1e6)] *= 1e-3
    return gain


@pytest.mark.parametrize("gain, message", [
    (_two_pole(gain=0.9), "below 1 already"),
    (_two_pole(gain=1e12, second=1e12), "still above 1"),
    (_dipped(), "crosses 1 3 times"),
])
def test_crossover_without_one_crossing(gain, message):
    with pytest.raises(opamp_deck.DeckError, match=message):
        opamp_deck.crossover(FREQUENCY, gain)


@pytest.mark.parametrize("name", ["servo_out_v", "held_out_v"])
@pytest.mark.parametrize("miss, accepted", [(0.99e-3, True), (-0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_servo_must_settle(name, miss, accepted):
    figures = {"vos_mv": 0.467, "servo_out_v": 1.485, "held_out_v": 1.485}
    figures[name] += miss
    if accepted:
        assert opamp_deck.servo_offset(figures, 2.97) == 0.467
    else:
        with pytest.raises(opamp_deck.DeckError, match="from VDD/2"):
            opamp_deck.servo_offset(figures, 2.97)


def test_gain_needs_its_frequency():
    with pytest.raises(opamp_deck.DeckError, match="2 Hz"):
        opamp_deck.gain_at(FREQUENCY, _two_pole(), at=2.0)
    assert opamp_deck.gain_at(FREQUENCY, _two_pole()) == pytest.approx(20 * math.log10(3000), abs=1e-3)


@pytest.mark.parametrize("values, corner", [((2.7, 2.62, 2.9), "c1"), ((2.9, 2.62, 2.7), "c1"), ((2.62, 2.7), "c0")])
def test_narrowest_swing_point(values, corner):
    points = [{"corner": f"c{index}", "figures": {"output_swing": value}} for index, value in enumerate(values)]
    assert narrowest_swing_point(points)["corner"] == corner


@pytest.mark.parametrize("points", [[], [{"corner": "tt", "figures": {}}],
                                    [{"corner": "tt", "figures": {"output_swing": "wide"}}]])
def test_narrowest_swing_point_refuses_missing_figures(points):
    with pytest.raises(ValueError, match="points"):
        narrowest_swing_point(points)


# gain window of the swing bench

def _window(vdd, low, high, peak=1000.0):
    """Targets and a gain that falls linearly to zero at low and high, with its own slope on each side."""
    outputs = opamp_deck.window_targets(vdd)
    middle = vdd / 2
    gains = [peak * max(0.0, 1 - (middle - out) / (middle - low)) if out < middle
             else peak * max(0.0, 1 - (out - middle) / (high - middle)) for out in outputs]
    return outputs, gains


@pytest.mark.parametrize("low, high", [(-0.2, 2.9), (0.1, 3.4)])
def test_gain_window_edges_on_their_own_side(low, high):
    vdd = 3.3
    outputs, gains = _window(vdd, low, high)
    found = opamp_deck.gain_window(outputs, gains, vdd)
    # half the gain lies halfway from the middle to where it reaches zero
    assert found[0] == pytest.approx((vdd / 2 + low) / 2, abs=1e-6)
    assert found[1] == pytest.approx((vdd / 2 + high) / 2, abs=1e-6)


def test_gain_window_just_inside_and_past_half():
    vdd = 3.3
    outputs = opamp_deck.window_targets(vdd)
    middle = len(outputs) // 2
    gains = [1000.0] * len(outputs)
    gains[0], gains[-1] = 499.0, 501.0
    with pytest.raises(opamp_deck.DeckError, match="stays within 6 dB"):
        opamp_deck.gain_window(outputs, gains, vdd)
    gains[-1] = 499.0
    low, high = opamp_deck.gain_window(outputs, gains, vdd)
    assert low < outputs[1] and high > outputs[-2]
    assert gains[middle] == 1000.0


def test_gain_window_needs_the_middle_at_mid_supply():
    vdd = 3.3
    outputs, gains = _window(vdd, 0.0, 3.3)
    outputs = [value + 0.01 for value in outputs]
    with pytest.raises(opamp_deck.DeckError, match="did not settle"):
        opamp_deck.gain_window(outputs, gains, vdd)


def _window_file(path, rows, header="v-sweep v(out_w) v(dif_w)"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_parse_window_counts_every_target(tmp_path):
    vdd = 2.97
    targets = opamp_deck.window_targets(vdd)
    rows = [(target, target, (target - vdd / 2) / 1000) for target in targets]
    outputs, inputs = opamp_deck.parse_window(_window_file(tmp_path / "window.txt", rows), vdd)
    assert len(outputs) == len(inputs) == len(targets)
    with pytest.raises(opamp_deck.DeckError, match="expected"):
        opamp_deck.parse_window(_window_file(tmp_path / "short.txt", rows[:-1]), vdd)
    with pytest.raises(opamp_deck.DeckError, match="not a row of numbers"):
        opamp_deck.parse_window(_window_file(tmp_path / "garbled.txt", rows[:-1] + [(1.0, "wide", 0.0)]), vdd)
    with pytest.raises(opamp_deck.DeckError, match="header"):
        opamp_deck.parse_window(_window_file(tmp_path / "header.txt", rows, "v-sweep v(out_l)"), vdd)
    with pytest.raises(opamp_deck.DeckError, match="not written"):
        opamp_deck.parse_window(tmp_path / "absent.txt", vdd)


def test_window_gains_by_central_differences():
    inputs = [0.0, 1e-6, 2e-6, 4e-6]
    outputs = [1.0, 1.004, 1.008, 1.012]
    middles, gains = opamp_deck.window_gains(outputs, inputs)
    assert list(middles) == [1.004, 1.008]
    assert gains[0] == pytest.approx(4000) and gains[1] == pytest.approx(0.008 / 3e-6)
    with pytest.raises(opamp_deck.DeckError, match="does not rise"):
        opamp_deck.window_gains(outputs, [0.0, 1e-6, 0.0, 4e-6])


def test_window_targets_are_limited():
    targets = opamp_deck.window_targets(3.3)
    assert targets[len(targets) // 2] == pytest.approx(1.65)
    assert targets[0] == pytest.approx(opamp_deck.WINDOW_MARGIN, abs=opamp_deck.WINDOW_STEP)
    with pytest.raises(opamp_deck.DeckError, match="more than"):
        opamp_deck.window_targets(12.0)
    with pytest.raises(opamp_deck.DeckError, match="no window"):
        opamp_deck.window_targets(0.105)
