import shutil
from pathlib import Path

import pytest

import bench_deck
import opamp_deck
from agatesizer import sizing, tables

BENCH = Path("benches/slew.sp")
SIZED = Path("build/miller/sized.json")
TABLES = Path("build/tables")

# The measured rates sat 4 to 16 % under I/C at tt. m5's current falls as OUT rises, the feedback
# resistor takes up to 10 uA, and the falling edge sees about 5.7 pF at the Miller node against
# 5.31 pF of MIM. 20 % still catches a factor of 2, and at 20 pF, where the edges differ by 1.7
# times, a swapped edge.
TOLERANCE = 0.2
HEAVY_LOAD = 20e-12  # F, makes m5 the limit on the rising edge

LOAD_LINE = "cload out vss {c_load}"
PULSE_LINE = "vin in 0 pulse({vdd/2 + 1} {vdd/2 - 1} 0.2u 1n 1n 2u 10u)"


def _variant(old, new):
    text = BENCH.read_text()
    if text.count(old) != 1:
        pytest.fail(f"{BENCH}: expected the line {old!r} exactly once")
    return text.replace(old, new)


def _pulse(high, low):
    """Input levels as offsets from VDD/2 in V, and OUT settles at the same offsets mirrored."""
    return PULSE_LINE.replace("{vdd/2 + 1} {vdd/2 - 1}", f"{{vdd/2 + {high}}} {{vdd/2 - {low}}}")


# sized design, netlists and the operating point

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slew")
    try:
        sized = bench_deck.build(SIZED, folder)
    except sizing.SizedError as error:
        pytest.fail(f"{error}, run make size first")
    return folder, sized


@pytest.fixture(scope="module")
def operating(built, tmp_path_factory):
    """I0 and I_inv in A from an ngspice operating point at tt, Cc in F from the MIM units."""
    folder, sized = built
    bench_deck.kit_library()
    points = [point for point in sized.get("single_points") or []
              if isinstance(point, dict) and point.get("corner") == "tt"]
    if len(points) != 1:
        pytest.fail(f"{SIZED}: single_points holds {len(points)} tt entries, expected one")
    point = points[0]

    # the passive tables of make size are reused when present and current, else swept here
    tables_folder = tmp_path_factory.mktemp("tables")
    for path in TABLES.glob("passives_*.npz"):
        shutil.copy(path, tables_folder)
    try:
        passives = tables.sweep_passives(opamp_deck.check_point(point)["temp"], tables_folder)
        result = opamp_deck.simulate(sized, point, passives, folder / "operating", ("follower",))
    except (tables.TableError, opamp_deck.DeckError) as error:
        pytest.fail(f"tt operating point: {error}")
    return result["i_diff_ua"] * 1e-6, result["i_inv_ua"] * 1e-6, result["cc_f"]


def _run(built, text=None):
    folder, _ = built
    code, output, figures = bench_deck.run(BENCH, folder, text=text)
    assert code == 0, output[-2000:]
    for name in ("sr_rise_vus", "sr_fall_vus"):
        assert name in figures, f"{name} not printed"
    return figures


# rates against I/C at tt

def test_both_edges_near_tail_current_over_cc(built, operating):
    tail, inverter, cc = operating
    load = built[1]["conditions"]["load_f"]
    rise = min(tail / cc, inverter / (load + cc)) * 1e-6
    fall = tail / cc * 1e-6
    figures = _run(built)
    print(f"\nslew 5 pF: rise {figures['sr_rise_vus']:.3f} against {rise:.3f}, fall {figures['sr_fall_vus']:.3f} "
          f"against {fall:.3f} V/us")

    assert figures["sr_rise_vus"] == pytest.approx(rise, rel=TOLERANCE), \
        f"rise {figures['sr_rise_vus']:.3f} V/us against I/C {rise:.3f} V/us"
    assert figures["sr_fall_vus"] == pytest.approx(fall, rel=TOLERANCE), \
        f"fall {figures['sr_fall_vus']:.3f} V/us against I0/Cc {fall:.3f} V/us"


# Halfway up the rising edge OUT sits at VDD/2 while the input has stepped to VDD/2 - 1 V, so the 100 kohm
# feedback resistor takes 0.5 V / 100 kohm of m5's current (2 to 8 uA over the 20 to 80 % window).
FEEDBACK_MIDPOINT = 0.5 / 100e3  # A


def test_rising_edge_less_the_feedback_current(built, operating):
    tail, inverter, cc = operating
    load = built[1]["conditions"]["load_f"]
    rise = min(tail / cc, (inverter - FEEDBACK_MIDPOINT) / (load + cc)) * 1e-6
    figures = _run(built)
    print(f"\nslew 5 pF: rise {figures['sr_rise_vus']:.3f} against {rise:.3f} V/us with the feedback current")

    assert figures["sr_rise_vus"] == pytest.approx(rise, rel=TOLERANCE), \
        f"rise {figures['sr_rise_vus']:.3f} V/us against (I_inv - I_feedback)/(CL + Cc) {rise:.3f} V/us"


def test_heavy_load_moves_the_rising_edge_to_m5(built, operating):
    tail, inverter, cc = operating
    rise = inverter / (HEAVY_LOAD + cc) * 1e-6
    fall = tail / cc * 1e-6
    assert rise < fall / 1.5, "at 20 pF the two edges should differ, else a swap goes unseen"
    figures = _run(built, _variant(LOAD_LINE, f"cload out vss {HEAVY_LOAD:g}"))
    print(f"\nslew 20 pF: rise {figures['sr_rise_vus']:.3f} against {rise:.3f}, fall {figures['sr_fall_vus']:.3f} "
          f"against {fall:.3f} V/us")

    assert figures["sr_rise_vus"] == pytest.approx(rise, rel=TOLERANCE), \
        f"rise {figures['sr_rise_vus']:.3f} V/us against I_inv/(CL + Cc) {rise:.3f} V/us"
    assert figures["sr_fall_vus"] == pytest.approx(fall, rel=TOLERANCE), \
        f"fall {figures['sr_fall_vus']:.3f} V/us against I0/Cc {fall:.3f} V/us"


# edges the bench must refuse, each just past its limit and just inside it

@pytest.mark.xfail(strict=False, reason="listed miss: on the default design OUT overshoots past 80 % of the step from a 79 % level")
def test_step_short_of_80_percent_prints_zero(built):
    # OUT rises to VDD/2 + 0.58 V, 79 % of the step, and then falls from there, 0.42 V off its level
    figures = _run(built, _variant(PULSE_LINE, _pulse(1, 0.58)))

    assert figures["sr_rise_vus"] == 0
    assert figures["sr_fall_vus"] == 0


def test_start_beyond_0v1_from_level_prints_zero(built):
    # OUT starts the rising edge 0.11 V above VDD/2 - 1 V; the falling edge is whole
    figures = _run(built, _variant(PULSE_LINE, _pulse(0.89, 1)))

    assert figures["sr_rise_vus"] == 0
    assert figures["sr_fall_vus"] > 0


def test_start_within_0v1_and_end_past_80_percent_is_measured(built):
    # OUT rises from 0.09 V above its level to VDD/2 + 0.62 V, 81 % of the step
    figures = _run(built, _variant(PULSE_LINE, _pulse(0.91, 0.62)))

    assert figures["sr_rise_vus"] > 0
    assert figures["sr_fall_vus"] == 0


def test_missing_params_gives_no_figure(built):
    text = BENCH.read_text().replace("miller_opamp.params", "missing.params")
    folder, _ = built
    code, _, figures = bench_deck.run(BENCH, folder, text=text)

    assert code != 0 or "sr_rise_vus" not in figures
