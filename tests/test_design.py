import os
import subprocess
import sys

import pytest

from agatesizer import design
from tolerance import past, within

CASES = [
    ("design_missing_load", "load"),
    ("design_load_in_amps", "load"),
    ("design_supply_in_amps", "supply"),
    ("design_load_no_unit", "load"),
    ("design_load_infinite", "load"),
    ("design_garbled", "not a TOML file"),
    ("design_not_utf8", "not a TOML file"),
    ("design_unknown_target", "targets.bandwidth"),
    ("design_offset_systematic_missing", "targets.offset_systematic"),
    ("design_phase_margin_90", "targets.phase_margin"),
    ("design_swing_above_supply", "targets.swing"),
    ("design_ibias_not_whole", "ibias"),
    ("design_supply_reversed", "supply"),
    ("design_ibias_odd_units", "ibias"),
    ("design_corner_process_nokit", "corner.tt.process"),
    ("design_corner_vdd_outside", "corner.tt.vdd"),
    ("design_corner_twice", "corner.sf.name"),
    ("design_temperature_150c", "temperature"),
]

# these load, but no sizing can reach them; refused before any table is swept
IMPOSSIBLE = [
    ("design_gbw_impossible", "targets.gbw"),
]

LOAD = 5e-12  # F
LOAD_TOLERANCE = 1e-6


def test_default_design_loads():
    spec = design.load("designs/miller.toml")

    assert spec.name == "miller"
    assert spec.load == within(LOAD, LOAD_TOLERANCE)
    assert spec.supply == pytest.approx((2.97, 3.63))
    assert spec.ibias == pytest.approx(10e-6)
    assert [corner.name for corner in spec.corners] == ["tt", "ss", "ff", "sf", "fs", "ss_rc_low", "ff_rc_high"]
    assert spec.temperatures == (-40, 27, 125)


@pytest.mark.parametrize("direction", [1, -1])
def test_load_just_past_tolerance(direction):
    assert past(LOAD, LOAD_TOLERANCE, direction) != within(LOAD, LOAD_TOLERANCE)


@pytest.mark.parametrize("case, key", CASES)
def test_bad_design_names_the_key(case, key):
    with pytest.raises(design.DesignError, match=key):
        design.load(f"tests/cases/{case}.toml")


def test_missing_file_refused(tmp_path):
    with pytest.raises(design.DesignError, match="cannot be read"):
        design.load(tmp_path / "absent.toml")


def _size(path, out):
    return subprocess.run([sys.executable, "-m", "agatesizer.cli", "size", str(path), "--out", str(out / "build"),
                           "--tables", str(out / "tables")], capture_output=True, text=True)


@pytest.mark.parametrize("case, key", CASES + IMPOSSIBLE)
def test_command_refuses_bad_design(tmp_path, case, key):
    path = f"tests/cases/{case}.toml"
    result = _size(path, tmp_path)

    assert result.returncode == 2, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert key in result.stderr.removeprefix(f"agatesizer: {path}: ")
    assert not any(tmp_path.iterdir())


def test_command_refuses_missing_file(tmp_path):
    result = _size(tmp_path / "absent.toml", tmp_path / "out")

    assert result.returncode == 2
    assert result.stderr.count("absent.toml") == 1
    assert not (tmp_path / "out").exists()


def test_command_names_a_garbled_file_once(tmp_path):
    result = _size("tests/cases/design_garbled.toml", tmp_path)

    assert result.returncode == 2
    assert result.stderr.count("design_garbled.toml") == 1
    assert not any(tmp_path.iterdir())


def test_byte_order_mark_is_read(tmp_path):
    path = tmp_path / "miller.toml"
    path.write_bytes(b"\xef\xbb\xbf" + open("designs/miller.toml", "rb").read())

    assert design.load(path).name == "miller"


def test_fifo_is_refused_without_reading(tmp_path):
    # a FIFO with no writer would block any reader
    path = tmp_path / "design.toml"
    os.mkfifo(path)
    result = _size(path, tmp_path / "out")

    assert result.returncode == 2
    assert result.stderr == f"agatesizer: {path}: cannot be read (not a regular file)\n"
    assert not (tmp_path / "out").exists()


def test_jobs_below_one_names_the_option(tmp_path):
    result = subprocess.run([sys.executable, "-m", "agatesizer.cli", "size", "designs/miller.toml", "--jobs", "0",
                             "--out", str(tmp_path / "build"), "--tables", str(tmp_path / "tables")],
                            capture_output=True, text=True)

    assert result.returncode == 2
    assert result.stderr == "agatesizer: --jobs: 0 is not a positive whole number\n"
    assert not any(tmp_path.iterdir())
