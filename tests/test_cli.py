import json
import subprocess
import sys
import tomllib

import pytest

from agatesizer import sizing


def _build(sized, out):
    return subprocess.run([sys.executable, "-m", "agatesizer.cli", "build", "designs/miller.toml", "--out", str(out),
                           "--sized", sized], capture_output=True, text=True)


def test_builds_from_sized_design(tmp_path):
    result = _build("tests/cases/sized_bank.json", tmp_path)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in (tmp_path / "miller").iterdir())
    cells = ["bias_bank", "miller_cc", "miller_driver", "miller_load", "miller_pair", "miller_rc"]
    assert names == sorted([f"{cell}.{kind}" for cell in cells for kind in ("gds", "spice")]
                           + ["bias_bank.params", "miller_opamp.params", "miller_opamp.spice", "placement.json"])


@pytest.mark.parametrize("case, key", [
    ("sized_finger_past_lu3", "LU.3"),
    ("sized_finger_past_lu3", "groups.m8.finger_width_um"),
    ("sized_finger_narrow", "groups.m8.finger_width_um"),
    ("sized_length_short", "groups.m8.length_um"),
    ("sized_m_inv_past_limit", "m_inv"),
    ("sized_units_past_limit", "groups.m5.units"),
    ("sized_ratio_broken", "groups.m5.units"),
    ("sized_units_text", "groups.m7.units"),
    ("sized_m8_odd", "groups"),
    ("sized_garbled", "sized_garbled.json"),
    ("sized_key_twice", "m_diff: given twice"),
    ("sized_absent", "sized_absent.json"),
])
def test_bad_sized_design_writes_nothing(tmp_path, case, key):
    result = _build(f"tests/cases/{case}.json", tmp_path)

    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert key in result.stderr
    assert not any(tmp_path.iterdir())


def test_unit_limit_just_inside(tmp_path):
    text = open("tests/cases/sized_units_past_limit.json").read().replace('"units": 98', '"units": 96')
    path = tmp_path / "sized.json"
    path.write_text(text)

    assert sizing.load_sized(path)["groups"]["m5"]["units"] == sizing.BANK_UNITS_LIMIT


SIZED_CASES = tomllib.loads(open("tests/cases/sized_limits.toml").read())["case"]


def _sized_variant(tmp_path, edits):
    sized = json.loads(open("tests/cases/sized_bank.json").read())
    for dotted, value in edits:
        table = sized
        *path, last = dotted.split(".")
        for key in path:
            table = table[int(key)] if isinstance(table, list) else table[key]
        table[last] = value
    path = tmp_path / "sized_variant.json"
    path.write_text(json.dumps(sized))
    return path


@pytest.mark.parametrize("case", [pytest.param(case, id=f"{case['key']}-{index}")
                                  for index, case in enumerate(SIZED_CASES)])
def test_sized_past_the_limit_writes_nothing(tmp_path, case):
    path = _sized_variant(tmp_path, case["past"])
    out = tmp_path / "out"
    result = _build(str(path), out)

    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"agatesizer: {path}: {case['key']}")
    assert not out.exists()


@pytest.mark.parametrize("case", [pytest.param(case, id=f"{case['key']}-{index}")
                                  for index, case in enumerate(SIZED_CASES) if "inside" in case])
def test_sized_just_inside_the_limit_loads(tmp_path, case):
    path = _sized_variant(tmp_path, case["inside"])
    sized = sizing.load_sized(path)

    for dotted, value in case["inside"]:
        table = sized
        for key in dotted.split("."):
            table = table[key]
        assert table == value


@pytest.mark.parametrize("case", [pytest.param(case, id=f"{case['key']}-{index}")
                                  for index, case in enumerate(SIZED_CASES)
                                  if "inside" in case and not case["key"].startswith("conditions.")])
def test_sized_just_inside_the_limit_builds(tmp_path, case):
    out = tmp_path / "out"
    path = _sized_variant(tmp_path, case["inside"])
    result = _build(str(path), out)

    # a value the reader takes but a unit cell cannot draw is refused at drawing, with its rule
    if "drawn" in case:
        assert result.returncode == 2
        lines = result.stderr.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith(f"agatesizer: {path}: {case['key']}: ")
        assert case["drawn"] in lines[0]
        assert not out.exists()
        return
    assert result.returncode == 0, result.stderr
    assert (out / "miller" / "miller_opamp.spice").is_file()


@pytest.mark.parametrize("text, reason", [
    ('{"m_diff": ' + "7" * 5000 + "}", "ValueError"),
    ('{"x": ' + "[" * 100000 + "]" * 100000 + "}", "RecursionError"),
    ("[1, 2]", "expected a JSON object"),
    ("NaN", "expected a JSON object"),
])
def test_unreadable_sized_design_writes_nothing(tmp_path, text, reason):
    path = tmp_path / "sized.json"
    path.write_text(text)
    out = tmp_path / "out"
    result = _build(str(path), out)

    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith(f"agatesizer: {path}: ") and reason in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("dotted", ["conditions.ibias_a", "conditions.targets.gbw", "bank_unit_current_a",
                                    "conditions.corners.0.vdd"])
def test_number_past_float_range_names_its_key(tmp_path, dotted):
    path = _sized_variant(tmp_path, [[dotted, 7]])
    huge = "7" * 401
    path.write_text(path.read_text().replace(f'{dotted.split(".")[-1]}": 7', f'{dotted.split(".")[-1]}": {huge}'))
    out = tmp_path / "out"
    result = _build(str(path), out)

    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    key = dotted.replace(".0.", "[0].")
    assert len(lines) == 1 and lines[0].startswith(f"agatesizer: {path}: {key}: ")
    assert not out.exists()


def _command(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "agatesizer.cli", *map(str, args)], capture_output=True, text=True,
                          cwd=cwd)


@pytest.mark.parametrize("args, message", [
    (["build", "designs/miller.toml", "--out", ""], "agatesizer: --out: the path is empty"),
    (["build", "designs/miller.toml", "--sized", ""], "agatesizer: --sized: the path is empty"),
    (["build", "designs/miller.toml", "--sized", "a\n.include evil.lib\n/sized.json"],
     "agatesizer: --sized: 'a\\n.include evil.lib\\n/sized.json' holds a control character"),
    (["build", "designs/mil\nler.toml"], "agatesizer: design: 'designs/mil\\nler.toml' holds a control character"),
    (["size", "designs/miller.toml", "--jobs", "abc"], "agatesizer: argument --jobs: invalid int value: 'abc'"),
    (["build", "designs/miller.toml", "--force"], "agatesizer: unrecognized arguments: --force"),
])
def test_bad_option_is_one_line(tmp_path, args, message):
    result = _command(*args, cwd=tmp_path) if "--out" in args else _command(*args, "--out", tmp_path / "out")

    assert result.returncode == 2
    assert result.stderr == message + "\n"


def test_output_folder_that_is_a_file(tmp_path):
    blocker = tmp_path / "build"
    blocker.write_text("")
    for command in (["build", "designs/miller.toml", "--sized", "tests/cases/sized_bank.json"],
                    ["size", "designs/miller.toml", "--tables", tmp_path / "tables"]):
        result = _command(*command, "--out", blocker)

        assert result.returncode == 2
        assert result.stderr == f"agatesizer: --out: {blocker} is not a folder\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build"]


def test_output_file_that_is_a_folder(tmp_path):
    (tmp_path / "miller" / "miller_opamp.spice").mkdir(parents=True)
    result = _build("tests/cases/sized_bank.json", tmp_path)

    assert result.returncode == 2
    assert result.stderr == f"agatesizer: --out: {tmp_path}/miller/miller_opamp.spice exists and is not a file\n"
    assert sorted(path.name for path in (tmp_path / "miller").iterdir()) == ["miller_opamp.spice"]


@pytest.mark.parametrize("text, message", [
    (b'# CL = 5 pF\nspec = "none"\n', "spec: expected [[spec]] tables"),
    (b"\xff\xfe", "not a TOML file (UnicodeDecodeError)"),
    (b'# CL = 5 pF\n[[spec]]\nname = "gain"\nat = { vdd = "3.3 V", temp = 27 }\n', "spec.gain.at.vdd: expected numbers"),
])
def test_conditions_refuses_a_bad_specification(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_bytes(text)
    result = _command("conditions", "designs/miller.toml", path)

    assert result.returncode == 2
    assert result.stderr == f"agatesizer: {path}: {message}\n"


def test_write_error_is_one_line(tmp_path, monkeypatch, capsys):
    from agatesizer import cli

    def refuse(block_cell, path, source):
        raise PermissionError(13, "Permission denied", str(path))
    monkeypatch.setattr(cli.netlist, "write", refuse)
    code = cli.main(["build", "designs/miller.toml", "--out", str(tmp_path), "--sized", "tests/cases/sized_bank.json"])

    assert code == 2
    assert capsys.readouterr().err == f"agatesizer: {tmp_path}/miller/bias_bank.spice: Permission denied\n"
