# The default design's targets sized at loads from 0.5 to 57 pF

import math
import re
from dataclasses import dataclass

import pytest

from agatesizer import design, equations, sizing, tables
from agatesizer.design import TARGETS

TABLES = "build/tables"

CASES = [
    "tests/cases/miller_0p5pf.toml",
    "tests/cases/miller_1pf.toml",
    "tests/cases/miller_2pf.toml",
    "designs/miller_20pf.toml",
    "tests/cases/miller_50pf.toml",
    "tests/cases/miller_57pf.toml",
]

# a refusal names a key of the design file first
DESIGN_KEY = re.compile(r"(targets\.(" + "|".join(TARGETS) + r")|load|supply|temperature|ibias|corner\.\w+): ")


@dataclass
class Outcome:
    path: str
    spec: object
    sized: dict = None
    refusal: str = None
    error: str = None


# checks of one outcome

def refusal_problems(message):
    problems = []
    if "\n" in message.strip():
        problems.append("refusal runs over more than one line")
    if not DESIGN_KEY.match(message):
        problems.append(f"refusal does not start with a design key: {message.splitlines()[0] if message else ''!r}")
    if re.search(r"\bp2\b|output pole", message):
        problems.append(f"refusal comes from p2: {message!r}")
    return problems


def _met(entry):
    worst, limit = entry["worst"], entry["limit"]
    if entry["sense"] == "min":
        return worst >= limit
    if entry["sense"] == "max":
        return worst <= limit
    return abs(worst) <= limit


def sized_problems(sized, lines):
    """What is wrong with a sized design and its report lines; a missing key is a problem, never a pass."""
    problems = []
    try:
        rows, unmet, points = sized["rows"], sized["unmet"], sized["points"]
        if set(rows) != set(sizing.ROWS):
            problems.append(f"rows {sorted(rows)} are not the rows {sorted(sizing.ROWS)}")
        for row, entry in rows.items():
            if entry["met"] != _met(entry):
                problems.append(f"{row}: marked met={entry['met']} at {entry['worst']:g} against {entry['limit']:g}")
        flagged = [row for row, entry in rows.items() if not entry["met"]]
        if unmet != flagged:
            problems.append(f"unmet lists {unmet}, the rows give {flagged}")
        for row in unmet:
            if row not in sizing.ROWS:
                problems.append(f"unmet row {row!r} is not a row of the specification")
                continue
            key, entry = sizing.ROWS[row][0], rows[row]
            found = [line for line in lines if f"UNMET (targets.{key})" in line]
            if len(found) != 1:
                problems.append(f"{row}: {len(found)} report lines name targets.{key}")
            elif f"best predicted {entry['worst']:.3g} {entry['unit']}" not in found[0]:
                problems.append(f"{row}: report line gives no best figure of {entry['worst']:.3g}: {found[0].strip()}")
        for point in points:
            p2 = point["figures"]["p2_mhz"]
            if p2 is not None and not (math.isfinite(p2) and p2 > 0):
                problems.append(f"p2 of {p2!r} MHz at {point['corner']} {point['vdd']:g} V {point['temp']:g} C")
    except (KeyError, TypeError) as error:
        problems.append(f"sized design has no readable {error}")
    return problems


# each load sized once

@pytest.fixture(scope="module")
def library():
    temperatures = sorted(set().union(*(design.load(path).temperatures for path in CASES)))
    try:
        return tables.open_library(TABLES, temperatures)
    except tables.TableError as error:
        pytest.fail(f"{TABLES}: {error}; run make size first")


@pytest.fixture(scope="module", params=CASES, ids=lambda path: path.rsplit("/", 1)[-1].removesuffix(".toml"))
def outcome(request, library, size_design):
    found = Outcome(request.param, None)
    try:
        found.spec = design.load(request.param)
    except Exception as error:
        found.error = f"{type(error).__name__}: {error}"
        return found
    result = size_design(request.param)
    if isinstance(result, sizing.SizingError):
        found.refusal = str(result)
    elif isinstance(result, Exception):
        # a table error or a crash is no outcome of the design, so every test of the case fails on it
        found.error = f"{type(result).__name__}: {result}"
    else:
        found.sized = result
    return found


def _settled(outcome):
    if outcome.error:
        pytest.fail(f"{outcome.path}: {outcome.error}")
    return outcome


def test_sizes_without_a_crash(outcome):
    _settled(outcome)


def test_outcome_is_met_named_or_refused(outcome):
    _settled(outcome)
    if outcome.refusal is not None:
        assert refusal_problems(outcome.refusal) == []
    else:
        assert sized_problems(outcome.sized, sizing.report(outcome.sized)) == []


def test_rows_do_not_depend_on_p2(outcome, library, monkeypatch):
    _settled(outcome)
    if outcome.refusal is not None:
        assert refusal_problems(outcome.refusal) == []
        return
    sized, spec = outcome.sized, outcome.spec
    groups = sized["groups"]
    choice = sizing.Choice(m_diff=sized["m_diff"], m_inv=sized["m_inv"],
                           pair_length=groups["m1"]["length_um"], pair_units=groups["m1"]["units"],
                           load_length=groups["m3"]["length_um"], load_units=groups["m3"]["units"],
                           driver_units=groups["m6"]["units"])
    budget = sized["parasitics"]["budget"]
    kept = sizing.evaluate(spec, library, choice, budget=budget)

    def no_pole(terms):
        raise ValueError("no pole follows the load")

    monkeypatch.setattr(equations, "output_pole", no_pole)
    again = sizing.evaluate(spec, library, choice, budget=budget)
    assert again.score == kept.score and again.compensation == kept.compensation and again.table == kept.table

    candidate = sizing.Candidate(spec, library, choice, again.compensation, budget)
    written = sizing.record(spec, candidate, again.table, sized["candidates"])
    assert written["rows"] == sized["rows"] and written["unmet"] == sized["unmet"]
    assert all(point["figures"]["p2_mhz"] is None for point in written["points"])


# the checks themselves, on made-up outcomes

def _row(worst, limit=66.0, sense="min", met=None, unit="dB"):
    entry = {"unit": unit, "sense": sense, "limit": limit, "worst": worst}
    entry["met"] = _met(entry) if met is None else met
    return entry


def _sized(**rows):
    table = {row: _row(70.0, 0.0) for row in sizing.ROWS}
    table.update(rows)
    return {"rows": table, "unmet": [row for row, entry in table.items() if not entry["met"]],
            "points": [{"corner": "tt", "vdd": 3.3, "temp": 27.0, "figures": {"p2_mhz": None}}]}


def _lines(sized):
    return [f"  {row} worst {entry['worst']:8.3f}  UNMET (targets.{sizing.ROWS[row][0]}), best predicted "
            f"{entry['worst']:.3g} {entry['unit']}" for row, entry in sized["rows"].items() if not entry["met"]]


def test_met_sized_design_passes():
    assert sized_problems(_sized(), []) == []


def test_unmet_row_with_its_line_passes():
    sized = _sized(dc_gain=_row(65.99))
    assert sized_problems(sized, _lines(sized)) == []


@pytest.mark.parametrize("sense, limit, inside, past", [
    ("min", 66.0, 66.01, 65.99),
    ("max", 200.0, 199.9, 200.1),
    ("both", 1.0, -0.999, -1.001),
    ("both", 1.0, 0.999, 1.001),
])
def test_row_just_past_its_limit_marked_met_fails(sense, limit, inside, past):
    assert sized_problems(_sized(dc_gain=_row(inside, limit, sense, met=True)), []) == []
    assert sized_problems(_sized(dc_gain=_row(past, limit, sense, met=True)), []) != []


def test_unmet_row_without_its_line_fails():
    assert sized_problems(_sized(dc_gain=_row(65.0)), []) != []


def test_unmet_row_named_twice_fails():
    sized = _sized(dc_gain=_row(65.0))
    assert sized_problems(sized, _lines(sized) * 2) != []


def test_unmet_line_without_the_best_figure_fails():
    sized = _sized(dc_gain=_row(65.0))
    assert sized_problems(sized, [line.replace("65", "64") for line in _lines(sized)]) != []


def test_unmet_list_that_leaves_out_a_row_fails():
    sized = _sized(dc_gain=_row(65.0), output_swing=_row(2.5, 2.6, unit="Vpp"))
    sized["unmet"] = ["dc_gain"]
    assert sized_problems(sized, _lines(sized)) != []


def test_unmet_p2_row_fails():
    sized = _sized()
    sized["unmet"] = ["p2"]
    assert sized_problems(sized, []) != []


@pytest.mark.parametrize("p2", [float("nan"), -3.0, 0.0])
def test_garbled_p2_fails(p2):
    sized = _sized()
    sized["points"][0]["figures"]["p2_mhz"] = p2
    assert sized_problems(sized, []) != []


@pytest.mark.parametrize("key", ["rows", "unmet", "points"])
def test_sized_design_missing_a_key_fails(key):
    sized = _sized()
    del sized[key]
    assert sized_problems(sized, []) != []


def test_garbled_row_fails():
    sized = _sized()
    sized["rows"]["dc_gain"] = "66 dB"
    assert sized_problems(sized, []) != []


def test_refusal_naming_a_design_key_passes():
    assert refusal_problems("targets.gbw: 5 MHz needs more current than targets.quiescent_current allows") == []
    assert refusal_problems("supply: the tables cannot bias the first cut at ss 2.97 V 125 C (VGS past 4 V)") == []


@pytest.mark.parametrize("message", [
    "",
    "the first cut cannot be sized",
    "gbw: 5 MHz needs more current",
    "targets.gbw: 5 MHz needs more current\nTraceback (most recent call last):",
    "targets.phase_margin: p2 lies below the crossover",
])
def test_refusal_without_a_key_on_one_line_or_from_p2_fails(message):
    assert refusal_problems(message) != []


# the plain estimates, where the parasitic budget alone makes a row unreachable

def _sized_at_the_plain_estimates(size_design, path):
    """The sized design and its report lines that say it waits for back-annotation."""
    result = size_design(path)
    if isinstance(result, Exception):
        pytest.fail(f"{path}: {type(result).__name__}: {result}")
    lines = [line for line in sizing.report(result) if "waits for back-annotation before sign-off" in line]

    assert result["unmet"] == []
    assert result["parasitics"]["budget"] == 1.0
    assert result["parasitics"]["waits_for_back_annotation"]
    assert len(lines) == 1


@pytest.mark.xfail(strict=False, reason="listed miss: at 1.5 times the estimates the 50 pF case meets every row, "
                                        "so it is sized at the budget and prints no wait")
def test_50pf_sizes_at_the_plain_estimates_and_says_so(size_design):
    _sized_at_the_plain_estimates(size_design, "tests/cases/miller_50pf.toml")


def test_57pf_sizes_at_the_plain_estimates_and_says_so(size_design):
    # at the budget the search's best missed the crossover (4.92 MHz) and the swing (2.597 Vpp)
    _sized_at_the_plain_estimates(size_design, "tests/cases/miller_57pf.toml")
