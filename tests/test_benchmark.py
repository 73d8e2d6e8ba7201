import os
import subprocess
import sys
from pathlib import Path


def _benchmark(tmp_path, *arguments, **environment):
    # TMPDIR points into tmp_path, so a folder left behind would show there
    base = dict(os.environ, TMPDIR=str(tmp_path))
    base.update(environment)
    base = {key: value for key, value in base.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "agatesizer.benchmark", *arguments], capture_output=True, text=True,
                          env=base)


def _one_line_failure(result, word):
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and word in lines[0], result.stderr


def test_fails_without_ngspice(tmp_path):
    result = _benchmark(tmp_path, PATH=str(Path(sys.executable).parent))
    _one_line_failure(result, "ngspice")
    assert list(tmp_path.iterdir()) == []


def test_fails_without_the_kit(tmp_path):
    result = _benchmark(tmp_path, PDK_ROOT=None)
    _one_line_failure(result, "PDK_ROOT")
    assert list(tmp_path.iterdir()) == []


def test_fails_with_the_kit_elsewhere(tmp_path):
    result = _benchmark(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    _one_line_failure(result, "model library not found")
    assert list(tmp_path.iterdir()) == []


def test_fails_on_a_missing_design(tmp_path):
    result = _benchmark(tmp_path, str(tmp_path / "missing.toml"))
    _one_line_failure(result, "missing.toml")


def test_fails_on_a_garbled_design(tmp_path):
    result = _benchmark(tmp_path, "tests/cases/design_garbled.toml")
    _one_line_failure(result, "design_garbled.toml")
