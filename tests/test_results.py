import subprocess
import sys
from pathlib import Path

import pytest

from agatesizer import results

LIMITS = "tests/cases/results_limits.toml"
VALUES = Path("tests/cases/results_values.csv")


def _summary(path):
    specification = results.load_specification(LIMITS)
    summary = results.summarise(specification, results.load_values(path, specification))
    return {entry["row"]: entry for entry in summary}


def _variant(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def _reversed(tmp_path):
    header, *lines = VALUES.read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([header, *reversed(lines)]) + "\n")
    return path


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_of_each_sense(tmp_path, order):
    summary = _summary(VALUES if order == "as written" else _reversed(tmp_path))

    assert summary["gain"]["worst"] == 67.1 and summary["gain"]["where"] == "ff temp=125 vdd=2.97"
    assert summary["current"]["worst"] == 176.3
    assert summary["offset"]["worst"] == -0.62
    assert summary["offset"]["margin"] == pytest.approx(0.38)
    assert summary["gain"]["margin"] == pytest.approx(1.1)
    assert summary["noise"]["points"] == 0


@pytest.mark.parametrize("old, new, row, margin", [
    ("67.1,dB", "65.99,dB", "gain", -0.01),
    ("176.3,uA", "200.01,uA", "current", -0.01),
    ("-0.62,mV", "-1.01,mV", "offset", -0.01),
    ("0.51,mV", "1.01,mV", "offset", -0.01),
])
def test_just_past_a_limit_has_a_negative_margin(tmp_path, old, new, row, margin):
    summary = _summary(_variant(tmp_path, old, new))

    assert summary[row]["margin"] == pytest.approx(margin)


def test_rendered_table_names_the_run():
    specification = results.load_specification(LIMITS)
    text = results.render(results.summarise(specification, results.load_values(VALUES, specification)),
                          "the test run", "values.csv")

    assert "of the test run" in text
    assert "taken with both inputs at VDD/2" in text
    assert "| gain | ≥ 66 | 67.1 | 1.1 | dB | ff temp=125 vdd=2.97 | 3 | schematic |" in text
    assert "| noise (stretch) | ≤ 40 | not measured |" in text


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("67.1,dB", "high,dB", "is not a number"),
    ("67.1,dB", "nan,dB", "is not finite"),
    ("gain,ff", "gian,ff", "not in the specification"),
    ("176.3,uA", "176.3,mA", "unit"),
    ("0.2,mV,schematic", "0.2,mV,schematic,extra", "fields"),
])
def test_garbled_values_are_refused(tmp_path, old, new, message):
    path = _variant(tmp_path, old, new)
    out = tmp_path / "out.md"
    result = subprocess.run([sys.executable, "-m", "agatesizer.results", LIMITS, str(path), str(out), "--run", "x"],
                            capture_output=True, text=True)

    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and message in result.stderr
    assert not out.exists()


def test_missing_values_file_is_refused(tmp_path):
    out = tmp_path / "out.md"
    result = subprocess.run([sys.executable, "-m", "agatesizer.results", LIMITS, str(tmp_path / "none.csv"), str(out),
                             "--run", "x"], capture_output=True, text=True)

    assert result.returncode == 2 and "cannot be read" in result.stderr
    assert not out.exists()


def test_values_past_the_count_limit_are_refused(tmp_path):
    path = tmp_path / "many.csv"
    path.write_text("row,where,value,unit,netlist\n" + "gain,tt,70,dB,schematic\n" * (results.VALUES_LIMIT + 1))
    specification = results.load_specification(LIMITS)

    with pytest.raises(results.ResultsError, match="more than"):
        results.load_values(path, specification)
    path.write_text("row,where,value,unit,netlist\n" + "gain,tt,70,dB,schematic\n" * results.VALUES_LIMIT)
    assert len(results.load_values(path, specification)["gain"]) == results.VALUES_LIMIT


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = 'gain'\nunit = 'dB'\n", "neither min nor max"),
    ("[[spec]]\nname = 'gain'\nmin = 'sixty'\n", "finite number"),
    ("spec = 3\n", "no rows"),
    ("[[spec\n", "not a TOML file"),
])
def test_garbled_specification_is_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)

    with pytest.raises(results.ResultsError, match=message):
        results.load_specification(path)


# a configuration with its own rows beside the limits it includes

CONFIG = "tests/cases/results_config.toml"


def test_configuration_adds_its_rows_after_the_included_ones():
    specification = results.load_specification(CONFIG)
    included = results.load_specification(LIMITS)

    assert list(specification) == [*included, "margin_silicon"]
    assert specification["margin_silicon"]["min"] == 55.0 and specification["margin_silicon"]["unit"] == "deg"


@pytest.mark.parametrize("text, message", [
    ("include = 'tests/cases/no_such_limits.toml'\n", "cannot be read"),
    ("include = 3\n", "include: expected a file name"),
    ("include = 'tests/cases/results_limits.toml'\n[[spec]]\nname = 'gain'\nmin = 60\n", "gain twice"),
    ("include = 'tests/cases/results_limits.toml'\nspec = 3\n", "no rows"),
])
def test_garbled_configuration_is_refused(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)

    with pytest.raises(results.ResultsError, match=message):
        results.load_specification(path)


def test_configuration_that_includes_itself_is_refused(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(f"include = '{path}'\n")

    with pytest.raises(results.ResultsError, match="files deep"):
        results.load_specification(path)
