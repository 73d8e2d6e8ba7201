import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import opamp_deck
from agatesizer import design, sizing, tables

CASES = Path(__file__).parent / "cases"
SIZED = Path("build/miller/sized.json")

# the default design of commit d34027f, sized with a 3 deg guard on the margin at the plain estimates
OLD_DESIGN = CASES / "sized_2026_12_26.json"
COLD = ("ff_rc_high", 3.63, -40.0)

# miller_cc's plates below the estimate by at most this, per net
PLATE_TOLERANCE = 5e-15  # F; the estimate lay 0 to 5 fF above each of the 11 extractions it was made from
CX_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def _candidate(sized, library, spec):
    groups = sized["groups"]
    choice = sizing.Choice(m_diff=sized["m_diff"], m_inv=sized["m_inv"], pair_length=groups["m1"]["length_um"],
                           pair_units=groups["m1"]["units"], load_length=groups["m3"]["length_um"],
                           load_units=groups["m3"]["units"], driver_units=groups["m6"]["units"])
    rc = sized["rc"]
    compensation = sizing.Compensation(sized["cc"]["units"], rc["width_um"], rc["length_um"], rc["times_gm11"])
    return sizing.Candidate(spec, library, choice, compensation)


@pytest.fixture(scope="module")
def spec():
    return design.load("designs/miller.toml")


@pytest.fixture(scope="module")
def library(spec):
    try:
        return tables.open_library("build/tables", spec.temperatures)
    except tables.TableError as error:
        pytest.fail(f"device tables: {error}; run make size first")


def _read(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; run make size first")
    return json.loads(Path(path).read_text())


def _worst(candidate, scale):
    """The lowest margin over the 28 points with Rc as silicon and as ngspice have it, and its point."""
    found = []
    for point in candidate.points:
        for simulated in (False, True):
            found.append((candidate.loop(point, simulated=simulated, scale=scale)[1], point.label))
    return min(found)


# estimates

def test_plates_scale_with_the_mim_units():
    single, double = sizing.wiring(11), sizing.wiring(22)
    for net, (per_unit, _) in sizing.MIM_PLATES.items():
        assert double[net] - single[net] == pytest.approx(11 * per_unit, rel=1e-12), net
    for net in set(sizing.ROUTES) - set(sizing.MIM_PLATES):
        assert double[net] == single[net], net


def test_scale_raises_every_part():
    plain, budget = sizing.wiring(13), sizing.wiring(13, sizing.PARASITIC_BUDGET)
    assert set(plain) == {"N1", "OUT", "D1", "TAIL", "X"}
    for net in plain:
        assert budget[net] == pytest.approx(sizing.PARASITIC_BUDGET * plain[net], rel=1e-12), net


def _extracted_plates(path):
    totals = {"OUT": 0.0, "X": 0.0}
    for line in path.read_text().splitlines():
        match = CX_LINE.match(line)
        if match and {match.group(1), match.group(2)} in ({"OUT", "VSS"}, {"X", "VSS"}):
            net = match.group(1) if match.group(1) != "VSS" else match.group(2)
            totals[net] += float(match.group(3))
    return totals


def test_plates_against_the_built_array():
    # the drawn miller_cc of the default design, extracted again, against the fit it is estimated by
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    sized = _read(SIZED)
    result = subprocess.run(["signoff", "extract", "signoff/miller.toml", "miller_cc"], capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-1000:]
    plates = _extracted_plates(Path("build/extracted/miller_cc.spice"))
    units = sized["cc"]["units"]
    for net, (per_unit, array) in sizing.MIM_PLATES.items():
        estimate = per_unit * units + array
        assert 0 < plates[net] <= estimate, (net, plates[net], estimate)
        assert estimate - plates[net] <= PLATE_TOLERANCE, (net, plates[net], estimate)


def test_extracted_plates_read_both_orders(tmp_path):
    path = tmp_path / "cc.spice"
    path.write_text("Cw0 OUT VSS 2e-14\nCw1 VSS X 4e-15\nCw2 OUT X 2e-14\nCw3 X VSS 1e-15\n")
    assert _extracted_plates(path) == pytest.approx({"OUT": 2e-14, "X": 5e-15}, rel=1e-12)


# the default design at the budget

def test_default_design_holds_the_floor_at_the_budget(spec):
    sized = _read(SIZED)
    assert sized["parasitics"]["budget"] == sizing.PARASITIC_BUDGET
    assert not sized["parasitics"]["waits_for_back_annotation"]
    for point in sized["points"]:
        for name in ("phase_margin", "phase_margin_simulated"):
            assert point["figures"][name] >= spec.targets["phase_margin"], (name, point["corner"])


def test_default_design_at_twice_the_estimates_fails_at_the_cold_end(spec, library):
    candidate = _candidate(_read(SIZED), library, spec)
    budget_margin, _ = _worst(candidate, sizing.PARASITIC_BUDGET)
    margin, label = _worst(candidate, 2.0)

    assert budget_margin >= spec.targets["phase_margin"]
    assert margin < spec.targets["phase_margin"]
    assert label.endswith("-40 C"), label


def test_old_design_fails_the_floor_at_the_budget(spec, library):
    # the design of d34027f held 58.1 deg at the plain estimates and falls short at the budget
    candidate = _candidate(_read(OLD_DESIGN), library, spec)
    plain, _ = _worst(candidate, 1.0)
    margin, label = _worst(candidate, sizing.PARASITIC_BUDGET)

    assert plain >= spec.targets["phase_margin"]
    assert margin < spec.targets["phase_margin"]
    assert label == "ff_rc_high 3.63 V -40 C"


# the cold case in ngspice, Rc at its silicon value

def _cold_margin(sized, passives_at, folder, scale):
    corner, vdd, temp = COLD
    record = next(item for item in sized["conditions"]["corners"] if item["name"] == corner)
    point = {"process": record["process"], "res": record["res"], "cap": record["cap"], "vdd": vdd, "temp": temp}
    try:
        return opamp_deck.simulate(sized, point, passives_at(temp), folder, ("loop",), wiring_scale=scale)["pm_deg"]
    except opamp_deck.DeckError as error:
        pytest.fail(f"{corner} {vdd:g} V {temp:g} C: {error}")


def test_cold_case_old_design_at_twice_the_estimates(passives_at, tmp_path, spec):
    margin = _cold_margin(_read(OLD_DESIGN), passives_at, tmp_path, 2.0)
    print(f"\nd34027f design at {COLD}, twice the estimates, Rc silicon: {margin:.2f} deg")
    assert margin < spec.targets["phase_margin"]


def test_cold_case_new_design_at_the_budget(passives_at, tmp_path, spec):
    margin = _cold_margin(_read(SIZED), passives_at, tmp_path, sizing.PARASITIC_BUDGET)
    print(f"\ndefault design at {COLD}, {sizing.PARASITIC_BUDGET:g} times the estimates, Rc silicon: {margin:.2f} deg")
    assert margin >= spec.targets["phase_margin"]


# the plain estimates where the budget alone leaves a row unmet

def _record(unmet, candidates=10):
    return {"unmet": list(unmet), "candidates": candidates}


@pytest.mark.parametrize("at_budget, plain, expected", [
    (_record([]), _record(["phase_margin"]), 1.5),
    (_record(["unity_gain_freq"]), _record([]), 1.0),
    (_record(["unity_gain_freq"]), _record(["output_swing"]), 1.5),
    (sizing.SizingError("targets.phase_margin: too many MIM units"), _record([]), 1.0),
    (sizing.SizingError("targets.phase_margin: too many MIM units"), _record(["output_swing"]), 1.0),
    (_record(["unity_gain_freq"]), sizing.SizingError("rc: no width"), 1.5),
])
def test_plain_estimates_only_where_the_budget_alone_fails(monkeypatch, at_budget, plain, expected):
    calls = []

    def sized_at(design, library, progress, jobs, budget):
        calls.append(budget)
        found = at_budget if budget == sizing.PARASITIC_BUDGET else plain
        if isinstance(found, Exception):
            raise found
        return dict(found, budget=budget)

    monkeypatch.setattr(sizing, "_sized_at", sized_at)
    result = sizing.size(None, None)

    assert result["budget"] == expected
    assert calls[0] == sizing.PARASITIC_BUDGET
    if len(calls) == 2:
        tried = sum(item["candidates"] for item in (at_budget, plain) if isinstance(item, dict))
        assert result["candidates"] == tried


def test_both_refused_raises_the_plain_refusal(monkeypatch):
    def sized_at(design, library, progress, jobs, budget):
        raise sizing.SizingError(f"refused at {budget:g}")

    monkeypatch.setattr(sizing, "_sized_at", sized_at)
    with pytest.raises(sizing.SizingError, match="refused at 1$"):
        sizing.size(None, None)


def test_report_names_the_wait_in_one_line():
    sized = _read(OLD_DESIGN)
    sized["parasitics"] = {"budget": 1.0, "planned_budget": 1.5, "estimates_f": {}, "waits_for_back_annotation": True}
    lines = [line for line in sizing.report(sized) if "back-annotation" in line]

    assert len(lines) == 1
    assert "waits for back-annotation before sign-off" in lines[0] and "1.5 times" in lines[0]
    sized["parasitics"]["waits_for_back_annotation"] = False
    assert not [line for line in sizing.report(sized) if "back-annotation" in line]


def test_margin_is_finite_at_three_times_the_estimates(spec, library):
    # the cold end at three times the estimates still gives one crossover, so the loop model reads it
    candidate = _candidate(_read(SIZED), library, spec)
    margin, _ = _worst(candidate, 3.0)
    assert math.isfinite(margin) and margin < _worst(candidate, 2.0)[0]


def test_sized_record_keeps_the_estimates():
    sized = _read(SIZED)
    estimates = sized["parasitics"]["estimates_f"]
    assert estimates == pytest.approx(sizing.wiring(sized["cc"]["units"]), rel=1e-12)


def test_report_of_a_design_without_nominal_passives():
    # a design with no point at 27 C records no nominal Cc or Rc, and its report must still print
    sized = _read(OLD_DESIGN)
    sized["cc"]["nominal_f"] = None
    sized["rc"]["nominal_ohm"] = None
    lines = sizing.report(sized)

    assert [line for line in lines if line.startswith("  cc ")] == ["  cc 11 MIM units of 8 um, no nominal value"]
    assert [line for line in lines if line.startswith("  rc ")] == ["  rc res_xhigh_po 0.69/3.9 um, no nominal value"]
