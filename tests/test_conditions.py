import subprocess
import sys

import pytest

from agatesizer import conditions, design

LIMITS = "signoff/miller.limits.toml"


def _problems(path, limits=LIMITS):
    return conditions.check(design.load(path), limits)


def test_default_design_matches_the_specification():
    assert _problems("designs/miller.toml") == []


@pytest.mark.parametrize("case, key", [
    ("design_load_20pf", "load"),
    ("design_supply_2v7", "supply"),
    ("design_temperature_85c", "temperature"),
])
def test_other_conditions_are_refused(case, key):
    problems = _problems(f"tests/cases/{case}.toml")
    assert problems[0].startswith(key + ":")
    # a narrower temperature range also moves the corners at its ends
    assert all(problem.startswith("corner.") for problem in problems[1:])
    assert len(problems) == 1 or key == "temperature"


def test_load_just_past_the_specification(tmp_path):
    text = open("designs/miller.toml").read().replace('load = "5 pF"', 'load = "5.01 pF"')
    path = tmp_path / "miller.toml"
    path.write_text(text)
    assert [problem.split(":")[0] for problem in _problems(path)] == ["load"]


@pytest.mark.parametrize("supply, refused", [
    ('["2.9695 V", "3.63 V"]', []),
    ('["2.9685 V", "3.63 V"]', ["supply"]),
    ('["2.97 V", "3.6315 V"]', ["supply"]),
])
def test_supply_tolerance(tmp_path, supply, refused):
    text = open("designs/miller.toml").read()
    text = text.replace('supply = ["2.97 V", "3.63 V"]', f"supply = {supply}")
    path = tmp_path / "miller.toml"
    path.write_text(text)
    assert [problem.split(":")[0] for problem in _problems(path)] == refused


# the specification spans the kit's whole temperature range, so a rounded
# design can only lie inside it, with its corners moved along
@pytest.mark.parametrize("temperature, refused", [
    ("-39.95", set()),
    ("-39.85", {"temperature", "corner"}),
])
def test_temperature_tolerance(tmp_path, temperature, refused):
    text = open("designs/miller.toml").read().replace('"-40 C"', f'"{temperature} C"')
    path = tmp_path / "miller.toml"
    path.write_text(text)
    assert {problem.split(":")[0].split(".")[0] for problem in _problems(path)} == refused


@pytest.mark.parametrize("limits", ["limits_two_loads", "limits_no_load", "limits_no_points"])
def test_unclear_specification_fails(limits):
    with pytest.raises(conditions.ConditionsError):
        _problems("designs/miller.toml", f"tests/cases/{limits}.toml")


def test_missing_specification_fails():
    with pytest.raises(conditions.ConditionsError):
        _problems("designs/miller.toml", "tests/cases/no_such_limits.toml")


def test_command_stops_sign_off():
    result = subprocess.run([sys.executable, "-m", "agatesizer.cli", "conditions",
                             "tests/cases/design_load_20pf.toml", LIMITS], capture_output=True, text=True)
    assert result.returncode == 1
    assert "20 pF" in result.stderr


# corners against the specification's [[corner]] table

def _edited(tmp_path, old, new, source="designs/miller.toml", name="miller.toml"):
    text = open(source).read()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_corner_missing_from_the_design(tmp_path):
    path = _edited(tmp_path, '[[corner]]\nname = "fs"\nprocess = "fs"\nvdd = "2.97 V"\ntemp = "125 C"\n', "")
    assert [problem.split(":")[0] for problem in _problems(path)] == ["corner.fs"]


def test_corner_the_specification_lacks(tmp_path):
    path = _edited(tmp_path, 'name = "fs"', 'name = "fs_hot"')
    assert sorted(problem.split(":")[0] for problem in _problems(path)) == ["corner.fs", "corner.fs_hot"]


@pytest.mark.parametrize("old, new", [
    ('name = "ss"\nprocess = "ss"\nres = "high"', 'name = "ss"\nprocess = "ss"\nres = "low"'),
    ('name = "ss"\nprocess = "ss"', 'name = "ss"\nprocess = "sf"'),
])
def test_corner_with_other_devices(tmp_path, old, new):
    assert [problem.split(":")[0] for problem in _problems(_edited(tmp_path, old, new))] == ["corner.ss"]


@pytest.mark.parametrize("vdd, temp, refused", [
    ('"3.3005 V"', '"27 C"', []),
    ('"3.3015 V"', '"27 C"', ["corner.tt"]),
    ('"3.3 V"', '"27.05 C"', []),
    ('"3.3 V"', '"27.15 C"', ["corner.tt"]),
])
def test_corner_point_tolerance(tmp_path, vdd, temp, refused):
    path = _edited(tmp_path, 'name = "tt"\nprocess = "tt"\nvdd = "3.3 V"\ntemp = "27 C"',
                   f'name = "tt"\nprocess = "tt"\nvdd = {vdd}\ntemp = {temp}')
    assert [problem.split(":")[0] for problem in _problems(path)] == refused


def test_specification_corner_without_process_fails(tmp_path):
    limits = _edited(tmp_path, 'name = "sf"\nprocess = "sf"\n', 'name = "sf"\n', source=LIMITS, name="limits.toml")
    with pytest.raises(conditions.ConditionsError, match="corner"):
        _problems("designs/miller.toml", limits)


def test_specification_without_corners_fails(tmp_path):
    text = open(LIMITS).read().replace("[[corner]]", "[[unused]]")
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(conditions.ConditionsError, match="no \\[\\[corner\\]\\]"):
        _problems("designs/miller.toml", limits)
