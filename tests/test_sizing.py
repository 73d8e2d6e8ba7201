import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from agatesizer import design, sizing, tables

SIZED = Path("build/miller/sized.json")


def _point(name, vdd=2.97, temp=125.0):
    return sizing.Point(name, "tt", "nom", "nom", vdd, temp)


# worst pick, given unequal values in both orders

@pytest.mark.parametrize("sense, values, expected", [
    ("min", [1.0, 2.0], 1.0),
    ("min", [2.0, 1.0], 1.0),
    ("max", [1.0, 2.0], 2.0),
    ("max", [2.0, 1.0], 2.0),
    ("both", [-0.6, 0.4], -0.6),
    ("both", [0.4, -0.6], -0.6),
    ("both", [0.6, -0.4], 0.6),
])
def test_worst_by_value(sense, values, expected):
    pairs = [(_point(f"p{index}"), value) for index, value in enumerate(values)]
    assert sizing._worst(pairs, sense)[1] == expected


def _table(**overrides):
    values = {"dc_gain": 70.0, "unity_gain_freq": 7.0, "phase_margin": 65.0, "output_swing": 2.7,
              "quiescent_current": 150.0, "offset_systematic": 0.2, "offset_sigma": 1.2, "tail_headroom": 0.3}
    values.update(overrides)
    return {row: [(_point("a"), value)] for row, value in values.items()}


@pytest.fixture(scope="module")
def spec():
    return design.load("designs/miller.toml")


@pytest.mark.parametrize("row, inside, past", [
    ("dc_gain", 66.01, 65.99),
    ("unity_gain_freq", 5.01, 4.99),
    ("phase_margin", 55.01, 54.99),
    ("output_swing", 2.601, 2.599),
    ("quiescent_current", 199.9, 200.1),
    ("offset_systematic", -0.999, -1.001),
    ("offset_systematic", 0.999, 1.001),
    ("offset_sigma", 1.999, 2.001),
])
def test_margin_changes_sign_at_the_limit(spec, row, inside, past):
    # a row held at the parasitic budget has its floor, margin 1, at the limit
    floor = 1.0 if row in sizing.AT_BUDGET else 0.0
    assert sizing.margins(spec, _table(**{row: inside}))[row] > floor
    assert sizing.margins(spec, _table(**{row: past}))[row] < floor


# the objective: floors, then the least current

FLOOR = {"dc_gain": 66.3, "unity_gain_freq": 5.5, "phase_margin": 55.0, "output_swing": 2.615,
         "quiescent_current": 190.0, "offset_sigma": 1.8}
CHOICE = sizing.FIRST_CUT


def _best(spec, *tables):
    return max(tables, key=lambda table: sizing.score(spec, table, CHOICE))


@pytest.mark.parametrize("row, inside, past", [
    ("dc_gain", 66.31, 66.29),
    ("unity_gain_freq", 5.51, 5.49),
    ("phase_margin", 55.01, 54.99),
    ("output_swing", 2.616, 2.614),
    ("quiescent_current", 189.9, 190.1),
    ("offset_systematic", 0.899, 0.901),
    ("offset_systematic", -0.899, -0.901),
    ("offset_sigma", 1.799, 1.801),
])
def test_floor_is_the_limit_and_its_guard(spec, row, inside, past):
    # the phase margin's floor is the limit, because its figures are taken at the parasitic budget
    assert sizing.score(spec, _table(**{row: inside}), CHOICE)[0] == 1
    assert sizing.score(spec, _table(**{row: past}), CHOICE)[0] == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lower_current_wins_where_both_hold_every_floor(spec, order):
    tables = [_table(quiescent_current=150.0), _table(quiescent_current=140.0, dc_gain=66.4)]
    picked = _best(spec, *(tables[index] for index in order))
    assert picked is tables[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_one_holding_the_floors_wins(spec, order):
    tables = [_table(quiescent_current=150.0), _table(quiescent_current=80.0, output_swing=2.61)]
    picked = _best(spec, *(tables[index] for index in order))
    assert picked is tables[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_short_of_a_floor_ranks_by_the_worst_shortfall(spec, order):
    # 0.5 guard short on the gain against 0.2 guard short on the swing, whatever the current
    tables = [_table(dc_gain=66.15, quiescent_current=80.0), _table(output_swing=2.612, quiescent_current=150.0)]
    picked = _best(spec, *(tables[index] for index in order))
    assert picked is tables[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margins_break_a_tie_in_current(spec, order):
    # 150.2 and 149.9 uA fall in the same 1 uA step
    tables = [_table(quiescent_current=150.2, phase_margin=56.5), _table(quiescent_current=149.9)]
    picked = _best(spec, *(tables[index] for index in order))
    assert picked is tables[1]


def test_current_steps():
    assert sizing._current_step(150.49e-6) == sizing._current_step(149.51e-6)
    assert sizing._current_step(150.51e-6) > sizing._current_step(150.49e-6)


@pytest.mark.parametrize("jobs", [0, sizing.WORKERS_LIMIT + 1, True, 2.0, "2"])
def test_worker_count_out_of_range_is_refused(jobs):
    with pytest.raises(sizing.SizingError, match="jobs"):
        sizing.workers(jobs)


def test_worker_count_follows_the_usable_cores():
    import os
    assert sizing.workers(None) == len(os.sched_getaffinity(0))
    assert sizing.workers(3) == 3


# targets no sizing can reach

def _design(**targets):
    spec = design.load("designs/miller.toml")
    return SimpleNamespace(temperature=spec.temperature, ibias=spec.ibias, load=spec.load,
                           targets=dict(spec.targets, **targets))


def _bound(spec):
    thermal = sizing.BOLTZMANN * (max(spec.temperature) + sizing.KELVIN) / 1.602176634e-19
    current = spec.targets["quiescent_current"] - 2 * spec.ibias - 2 * sizing.BANK_UNIT_CURRENT
    return current / (2 * math.pi * thermal * spec.load * math.tan(math.radians(spec.targets["phase_margin"])))


def test_gbw_just_past_the_current_bound_is_refused():
    bound = _bound(_design())
    sizing.precheck(_design(gbw=0.999 * bound))
    with pytest.raises(sizing.SizingError, match="targets.gbw"):
        sizing.precheck(_design(gbw=1.001 * bound))


def test_current_that_feeds_only_the_bank_is_refused():
    with pytest.raises(sizing.SizingError, match="targets.quiescent_current"):
        sizing.precheck(_design(quiescent_current=30e-6))


class _Passives:
    def __init__(self, lengths):
        self.lengths = lengths

    def xhigh_po_length(self, width, resistance, corner):
        if width not in self.lengths:
            raise tables.TableError(f"width {width} not swept")
        return self.lengths[width]


def test_rc_takes_the_narrowest_width_in_range():
    low, high = sizing.RC_LENGTH_RANGE
    passives = _Passives({0.35: low - 0.01, 0.69: high + 1, 1.41: low + 0.01, 2.85: low + 1})
    assert sizing.rc_geometry(600, passives) == (1.41, round(low + 0.01, 2))


def test_rc_without_a_width_in_range_is_refused():
    low, _ = sizing.RC_LENGTH_RANGE
    with pytest.raises(sizing.SizingError, match="rc"):
        sizing.rc_geometry(600, _Passives({width: low / 2 for width in sizing.RC_WIDTHS}))


# the default design as make sized it

@pytest.fixture(scope="module")
def sized():
    if not SIZED.exists():
        pytest.fail(f"{SIZED} is missing; run make size first")
    return json.loads(SIZED.read_text())


def test_every_binding_row_at_every_point(sized, spec):
    points = {(point["corner"], point["vdd"], point["temp"]) for point in sized["points"]}
    assert len(points) == len(spec.corners) * 2 * 2 == 28
    for row in ("dc_gain", "unity_gain_freq", "phase_margin", "output_swing", "quiescent_current",
                "offset_systematic"):
        values = [point["figures"][row] for point in sized["points"]]
        assert len(values) == 28
        sense = sized["rows"][row]["sense"]
        expected = {"min": min(values), "max": max(values), "both": max(values, key=abs)}[sense]
        assert sized["rows"][row]["worst"] == expected


def test_groups_sharing_an_array_have_even_counts(sized):
    arrays = {}
    for name, group in sized["groups"].items():
        arrays.setdefault(group["array"], []).append(group["units"])
    for array, counts in arrays.items():
        if len(counts) > 1:
            assert all(count % 2 == 0 for count in counts), array


def test_bank_ratios_are_whole_units(sized):
    groups = sized["groups"]
    assert groups["m7"]["units"] == sized["m_diff"] * groups["m8"]["units"]
    assert groups["m5"]["units"] == sized["m_inv"] * groups["m8"]["units"]
    assert groups["m8"]["units"] * sizing.BANK_UNIT_CURRENT == pytest.approx(sized["conditions"]["ibias_a"])


def test_unmet_rows_are_named(sized):
    assert sized["unmet"] == [row for row, entry in sized["rows"].items() if not entry["met"]]


# swing on the 6 dB criterion, on stubbed gain curves

class _GainCurve:
    """Stands in for Operating: a parabolic gain with its own half-width on each side of the middle."""

    def __init__(self, vdd, middle, below, above, edge_of_table=None):
        self.point = SimpleNamespace(vdd=vdd)
        self.vout = middle
        self.below, self.above, self.edge_of_table = below, above, edge_of_table

    def stage_gain(self, vout):
        if self.edge_of_table is not None and not self.edge_of_table[0] <= vout <= self.edge_of_table[1]:
            raise tables.TableError("outside the swept range")
        width = self.below if vout < self.vout else self.above
        return 1000.0 * max(1 - ((vout - self.vout) / width) ** 2, 0.0)

    _gain_or_zero = sizing.Operating._gain_or_zero


SWING_TOLERANCE = 0.005  # V; the edge is interpolated linearly inside a 50 mV step


@pytest.mark.parametrize("below, above", [(1.0, 1.4), (1.4, 1.0)])
def test_swing_finds_each_edge_on_its_own_side(below, above):
    # gain falls to half where ((v - middle)/width)^2 = 1/2
    curve = _GainCurve(3.3, 1.65, below, above)
    low, high = sizing.Operating.swing(curve)
    assert low == pytest.approx(1.65 - below / math.sqrt(2), abs=SWING_TOLERANCE)
    assert high == pytest.approx(1.65 + above / math.sqrt(2), abs=SWING_TOLERANCE)


def test_swing_stops_at_the_supply_when_the_gain_holds():
    curve = _GainCurve(2.97, 1.485, 50.0, 50.0)
    low, high = sizing.Operating.swing(curve)
    assert low >= tables.VDS_BOTTOM and high <= 2.97 - tables.VDS_BOTTOM
    assert low < 0.2 and high > 2.97 - 0.2


def test_swing_counts_the_gain_outside_the_table_as_collapsed():
    curve = _GainCurve(3.3, 1.65, 50.0, 50.0, edge_of_table=(0.5, 2.8))
    low, high = sizing.Operating.swing(curve)
    # a collapse is found to within half of the two-cell step
    half = tables.VDS_STEP
    assert 0.5 - half <= low <= 0.5 + half and 2.8 - half <= high <= 2.8 + half


# the search stays inside the counts it may reach

@pytest.mark.parametrize("edge", ["low", "high"])
def test_neighbours_stay_within_the_limits(edge):
    pick = 0 if edge == "low" else 1
    lengths = tables.LENGTHS
    choice = sizing.Choice(
        m_diff=sizing.LIMITS["m_diff"][pick], m_inv=sizing.LIMITS["m_inv"][pick],
        pair_length=lengths[-pick], pair_units=sizing.LIMITS["pair_units"][pick],
        load_length=lengths[-pick], load_units=sizing.LIMITS["load_units"][pick],
        driver_units=sizing.LIMITS["driver_units"][pick])
    moves = sizing._neighbours(choice)
    assert moves
    for move in moves:
        for name, (low, high) in sizing.LIMITS.items():
            if hasattr(move, name):
                assert low <= getattr(move, name) <= high, (name, move)
        assert move.pair_length in lengths and move.load_length in lengths


# the second design: CL = 20 pF, where the output stage's current into CL + Cc limits the rising edge

SLEW_TOLERANCE = 0.03  # of the hand value; the engine adds the driver's Cgd to Cc and the output junctions to CL


@pytest.fixture(scope="module")
def sized_20pf(size_design):
    result = size_design("designs/miller_20pf.toml")
    if isinstance(result, Exception):
        pytest.fail(f"designs/miller_20pf.toml: {result}")
    return result


def _typical(sized):
    found = [point for point in sized["single_points"] if point["corner"] == "tt"]
    assert len(found) == 1
    return found[0]["figures"]


def _hand_slew(sized):
    """Falling edge I_diff/Cc and rising edge I_inv/(CL + Cc), in V/us, from the sized currents and nominal Cc."""
    figures = _typical(sized)
    cc, load = sized["cc"]["nominal_f"], sized["conditions"]["load_f"]
    return figures["i_diff_ua"] / (cc * 1e12), figures["i_inv_ua"] / ((load + cc) * 1e12)


def test_miller_20pf_slew_edges_by_polarity(sized_20pf):
    fall, rise = _hand_slew(sized_20pf)
    # the two hand values lie far enough apart that swapped edges cannot pass
    assert abs(fall / rise - 1) > 2 * SLEW_TOLERANCE
    figures = _typical(sized_20pf)
    assert figures["sr_fall_vus"] == pytest.approx(fall, rel=SLEW_TOLERANCE)
    assert figures["sr_rise_vus"] == pytest.approx(rise, rel=SLEW_TOLERANCE)


@pytest.mark.xfail(strict=False, reason="listed miss: the sized 20 pF design's slew edges differ by 1.53, not 2")
def test_miller_20pf_slew_edges_differ_by_two(sized_20pf):
    figures = _typical(sized_20pf)
    assert figures["sr_fall_vus"] / figures["sr_rise_vus"] > 2


def test_miller_20pf_names_its_unmet_rows(sized_20pf):
    rows = sized_20pf["rows"]
    assert sized_20pf["unmet"] == [row for row, entry in rows.items() if not entry["met"]]
    for row in sized_20pf["unmet"]:
        entry = rows[row]
        line = [text for text in sizing.report(sized_20pf) if text.strip().startswith(row + " ")]
        assert line and f"UNMET (targets.{sizing.ROWS[row][0]}), best predicted {entry['worst']:.3g}" in line[0]


def test_nulling_resistor_adds_margin_at_every_point(sized):
    for point in sized["points"]:
        figures = point["figures"]
        shorted = figures["pm_rc_shorted_deg"]
        assert shorted is None or shorted < figures["phase_margin"], point["corner"]


# the search's outcome does not depend on its worker count

def test_one_and_three_workers_size_the_same_design():
    spec = design.load("tests/cases/design_typical_corner.toml")
    library = tables.open_library("build/tables", spec.temperatures)
    start = sizing.Choice(m_diff=2, m_inv=2, pair_length=1.0, pair_units=4, load_length=2.0, load_units=4,
                          driver_units=4)
    found = []
    for jobs in (1, 3):
        best, tried = sizing.search(spec, library, start=start, jobs=jobs)
        candidate = sizing.Candidate(spec, library, best.choice, best.compensation)
        found.append(json.dumps(sizing.record(spec, candidate, best.table, tried), sort_keys=True))
    assert found[0] == found[1]
    assert json.loads(found[0])["candidates"] > 50


# compensation: the fewest MIM units whose best Rc holds the margin's floor

@pytest.fixture(scope="module")
def compensated():
    spec = design.load("designs/miller.toml")
    library = tables.open_library("build/tables", spec.temperatures)
    choice = sizing.Choice(m_diff=2, m_inv=3, pair_length=1.0, pair_units=4, load_length=2.0, load_units=4,
                           driver_units=4)
    candidate = sizing.Candidate(spec, library, choice)
    return spec, candidate, candidate.compensate()


def test_compensation_holds_the_floor_at_every_point(compensated):
    spec, candidate, chosen = compensated
    floor = spec.targets["phase_margin"]
    assert candidate.budget == sizing.PARASITIC_BUDGET
    assert min(candidate._margin(point, chosen) for point in candidate.points) >= floor
    assert chosen.rc_times_gm11 >= 1.0


def test_one_mim_unit_fewer_misses_the_floor_with_every_rc(compensated):
    spec, candidate, chosen = compensated
    floor = spec.targets["phase_margin"]
    hot = max(spec.temperature)
    passives = candidate.library.passives(hot)
    gm11 = min(candidate.operating[point].gm11 for point in candidate.points if point.temp == hot)
    for times in np.linspace(1.0, 6.0, 26):
        try:
            width, length = sizing.rc_geometry(times / gm11, passives)
        except sizing.SizingError:
            continue
        fewer = sizing.Compensation(chosen.cc_units - 1, width, length, times)
        worst = min(candidate._margin(point, fewer) for point in candidate.points)
        assert worst < floor, times


class _CopyingPool:
    """Hands back what evaluate gives, as a worker process would: PRUNED as an equal copy."""

    def __init__(self, spec, library):
        self.spec, self.library = spec, library

    def map(self, choices, ceiling, shortfall):
        found = [sizing.evaluate(self.spec, self.library, choice, ceiling, shortfall) for choice in choices]
        return ["".join(result) if result == sizing.PRUNED else result for result in found]


def test_a_pruned_candidate_is_evaluated_again_under_another_bound():
    spec = design.load("tests/cases/design_typical_corner.toml")
    library = tables.open_library("build/tables", spec.temperatures)
    choice = sizing.Choice(m_diff=2, m_inv=2, pair_length=1.0, pair_units=4, load_length=2.0, load_units=4,
                           driver_units=4)
    engine = sizing._Search(spec, library, _CopyingPool(spec, library), None)
    assert engine.results([choice], 1, None) == [sizing.PRUNED]
    assert isinstance(engine.results([choice], None, None)[0], sizing.Result)


def test_compensation_without_any_rc_in_range_is_refused(monkeypatch):
    spec = design.load("tests/cases/design_typical_corner.toml")
    library = tables.open_library("build/tables", spec.temperatures)
    candidate = sizing.Candidate(spec, library, sizing.FIRST_CUT)

    def out_of_range(resistance, passives):
        raise sizing.SizingError("rc: out of range")

    monkeypatch.setattr(sizing, "rc_geometry", out_of_range)
    with pytest.raises(sizing.SizingError, match="^rc: no res_xhigh_po width"):
        candidate.compensate()
    assert sizing.evaluate(spec, library, sizing.FIRST_CUT) is None
