import json
import subprocess
import sys

import pytest

from agatesizer import sizing


def _build(sized, out):
    return subprocess.run([sys.executable, "-m", "agatesizer.cli", "build", "designs/miller.toml", "--out", str(out),
                           "--sized", sized], capture_output=True, text=True)


def test_builds_from_sized_design(tmp_path):
    result = _build("tests/cases/sized_bank.json", tmp_path)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in (tmp_path / "miller").iterdir())
    assert names == ["bias_bank.gds", "bias_bank.params", "bias_bank.spice", "miller_opamp.params",
                     "miller_opamp.spice", "placement.json"]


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


def _sized_variant(tmp_path, change):
    sized = json.loads(open("tests/cases/sized_bank.json").read())
    change(sized)
    path = tmp_path / "sized_variant.json"
    path.write_text(json.dumps(sized))
    return path


def _set(*keys, value):
    def change(sized):
        table = sized
        for key in keys[:-1]:
            table = table[key]
        table[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, key", [
    (_set("groups", "m1", "units", value=49), "groups.m1.units"),
    (_set("groups", "m3", "units", value=49), "groups.m3.units"),
    (_set("groups", "m6", "units", value=97), "groups.m6.units"),
    (_set("groups", "m2", "length_um", value=2.0), "groups.m2.length_um"),
    (_set("groups", "m4", "drain", value="D1"), "groups.m4.drain"),
    (_set("groups", "m6", "device", value="pfet_g5v0d10v5"), "groups.m6.device"),
    (_set("groups", "m1", "finger_width_um", value=100.01), "groups.m1.finger_width_um"),
    (_set("cc", "units", value=401), "cc.units"),
    (_set("cc", "units", value=0), "cc.units"),
    (_set("cc", "unit_side_um", value=40.01), "cc.unit_side_um"),
    (_set("cc", "top", value="OUT"), "cc.top"),
    (_set("rc", "width_um", value=5.0), "rc.width_um"),
    (_set("rc", "length_um", value=200.01), "rc.length_um"),
    (_set("rc", "length_um", value=0.99), "rc.length_um"),
    (_set("rc", "ends", value=["X", "N1"]), "rc.ends"),
    (_set("conditions", "load_f", value=0), "conditions.load_f"),
    (_set("conditions", "load_f", value="5 pF"), "conditions.load_f"),
])
def test_bad_core_writes_nothing(tmp_path, change, key):
    path = _sized_variant(tmp_path, change)
    out = tmp_path / "out"
    result = _build(str(path), out)

    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert key in result.stderr
    assert not out.exists()


def test_core_limits_just_inside(tmp_path):
    def change(sized):
        sized["groups"]["m1"]["units"] = sized["groups"]["m2"]["units"] = 48
        sized["groups"]["m6"]["units"] = 96
        sized["cc"]["units"] = 400
        sized["rc"]["length_um"] = 200.0
    sized = sizing.load_sized(_sized_variant(tmp_path, change))

    assert sized["cc"]["units"] == 400 and sized["groups"]["m6"]["units"] == 96
