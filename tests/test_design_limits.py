import json
import subprocess
import sys
import tomllib
from dataclasses import asdict

import pytest

from agatesizer import design
from agatesizer.limits import BANK_UNIT_CURRENT, BANK_UNITS_LIMIT

DEFAULT = "designs/miller.toml"
SIZED = "tests/cases/sized_bank.json"
CASES = tomllib.loads(open("tests/cases/design_limits.toml").read())["case"]
EXTRA_CORNER = '\n[[corner]]\nname = "extra_{index}"\nprocess = "tt"\nvdd = "3.3 V"\ntemp = "27 C"\n'


def _edited(tmp_path, edits, corners=None):
    lines = open(DEFAULT).read().split("\n")
    for old, new in edits:
        matches = [index for index, line in enumerate(lines) if line == old]
        assert len(matches) == 1, f"{old!r} is not one line of {DEFAULT}"
        lines[matches[0]] = new
    text = "\n".join(lines)
    if corners is not None:
        count = text.count("[[corner]]")
        text += "".join(EXTRA_CORNER.format(index=index) for index in range(corners - count))
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def _run(*args):
    return subprocess.run([sys.executable, "-m", "agatesizer.cli", *map(str, args)], capture_output=True, text=True)


def _matched_sized(tmp_path, spec):
    """sized_bank.json with the conditions and bank of the design file, as `agatesizer size` would record them."""
    sized = json.loads(open(SIZED).read())
    sized["name"] = spec.name
    sized["conditions"].update(load_f=spec.load, ibias_a=spec.ibias, supply_v=list(spec.supply),
                               temperature_c=list(spec.temperature), targets=dict(spec.targets),
                               corners=[asdict(corner) for corner in spec.corners])
    groups = sized["groups"]
    groups["m8"]["units"] = round(spec.ibias / BANK_UNIT_CURRENT)
    if groups["m8"]["units"] * max(sized["m_diff"], sized["m_inv"]) > BANK_UNITS_LIMIT:
        sized["m_diff"] = sized["m_inv"] = 1
    groups["m7"]["units"] = groups["m8"]["units"] * sized["m_diff"]
    groups["m5"]["units"] = groups["m8"]["units"] * sized["m_inv"]
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(sized))
    return path


PAST = [pytest.param(case, id=f"{case['key']}-{index}") for index, case in enumerate(CASES)]
INSIDE = [pytest.param(case, id=f"{case['key']}-{index}") for index, case in enumerate(CASES) if "inside" in case]


@pytest.mark.parametrize("case", PAST)
@pytest.mark.parametrize("command", ["build", "size"])
def test_past_the_limit_is_refused(tmp_path, case, command):
    path = _edited(tmp_path, case["past"], case.get("past_corners"))
    out = tmp_path / "out"
    extra = ["--sized", SIZED] if command == "build" else ["--tables", out / "tables"]
    result = _run(command, path, "--out", out / "build", *extra)

    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"agatesizer: {path}: {case['key']}:")
    assert not out.exists()


@pytest.mark.parametrize("case", INSIDE)
def test_just_inside_the_limit_builds(tmp_path, case):
    path = _edited(tmp_path, case["inside"], case.get("inside_corners"))
    spec = design.load(path)
    out = tmp_path / "build"
    result = _run("build", path, "--out", out, "--sized", _matched_sized(tmp_path, spec))

    assert result.returncode == 0, result.stderr
    assert (out / spec.name / "bias_bank.gds").is_file()
    assert (out / spec.name / "miller_opamp.spice").is_file()


def test_every_limit_has_a_case_just_inside():
    # the open lower bounds of supply and load sign, and the garbled files, have none
    keys = {case["key"] for case in CASES if "inside" in case}
    assert {"name", "ibias", "corner", "load", "supply[1]", "temperature[0]", "targets.dc_gain", "targets.phase_margin",
            "targets.swing", "targets.gbw", "targets.quiescent_current", "targets.offset_sigma",
            "targets.offset_systematic"} <= keys


OTHER_CONDITIONS = [
    ("load", {"load_f": 6e-12}, {}),
    ("targets.gbw", {"targets": {**design.load(DEFAULT).targets, "gbw": 6e6}}, {}),
    ("corner.ff", {"corners": [asdict(corner) for corner in design.load(DEFAULT).corners[:2]]
                   + [dict(asdict(design.load(DEFAULT).corners[2]), temp=27.0)]
                   + [asdict(corner) for corner in design.load(DEFAULT).corners[3:]]}, {}),
    ("corner.ff_rc_high", {"corners": [asdict(corner) for corner in design.load(DEFAULT).corners[:-1]]}, {}),
    ("corner", {"corners": [asdict(corner) for corner in design.load(DEFAULT).corners]
                + [dict(asdict(design.load(DEFAULT).corners[0]), name="extra")]}, {}),
    ("name", {}, {}),
    ("ibias", {"ibias_a": 2e-5}, {"m8": 4, "m7": 12, "m5": 32}),
    ("supply", {"supply_v": [2.97, 3.6]}, {}),
    ("temperature", {"temperature_c": [-30.0, 125.0]}, {}),
]


@pytest.mark.parametrize("key, conditions, units", OTHER_CONDITIONS, ids=[row[0] for row in OTHER_CONDITIONS])
def test_build_refuses_a_sized_design_of_other_conditions(tmp_path, key, conditions, units):
    sized = json.loads(open(SIZED).read())
    sized["conditions"].update(conditions)
    if key == "name":
        sized["name"] = "miller_20pf"
    for name, count in units.items():
        sized["groups"][name]["units"] = count
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(sized))
    out = tmp_path / "build"
    result = _run("build", DEFAULT, "--out", out, "--sized", path)

    assert result.returncode == 2
    assert result.stderr.startswith(f"agatesizer: {DEFAULT}: {key}: ")
    assert f"that {path} was sized for" in result.stderr
    assert not out.exists()


GARBAGE = ["5", '"Fast amp"', "[]", "{}", "true", '"nan V"', '""', '["1 V", "2 V", "3 V"]', '"1e999 V"']


def _garbled_lines():
    section, corner = "", None
    for number, line in enumerate(open(DEFAULT).read().split("\n")):
        if line.startswith("["):
            section = line.strip("[]")
            continue
        if " = " not in line or line.startswith("#"):
            continue
        key = line.split(" = ")[0]
        if section == "corner":
            if key == "name":
                corner = line.split(" = ")[1].strip('"')
            prefix = "corner." if key == "name" else f"corner.{corner}."
        else:
            prefix = f"{section}." if section else ""
        yield number, line, prefix + key


@pytest.mark.parametrize("number, line, key", list(_garbled_lines()))
def test_garbled_value_names_its_key(tmp_path, number, line, key):
    for garbage in GARBAGE:
        lines = open(DEFAULT).read().split("\n")
        lines[number] = line.split(" = ")[0] + " = " + garbage
        path = tmp_path / "design.toml"
        path.write_text("\n".join(lines))
        with pytest.raises(design.DesignError) as error:
            design.load(path)
        assert key.split(".")[0] in str(error.value), garbage


def test_supply_too_low_to_bias_names_the_supply(tmp_path):
    edits = [['supply = ["2.97 V", "3.63 V"]', 'supply = ["1 V", "3.63 V"]'], ['swing = "2.6 V"', 'swing = "0.5 V"']]
    path = _edited(tmp_path, edits)
    out = tmp_path / "build"
    result = _run("size", path, "--out", out, "--tables", "build/tables")

    assert result.returncode == 2
    assert result.stderr.startswith(f"agatesizer: {path}: supply: the tables cannot bias the first cut at ")
    assert not out.exists()
