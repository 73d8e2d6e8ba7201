import os
import subprocess
import sys
from pathlib import Path

import pytest

# one test that needs ngspice and the kit from each helper that runs them
NEEDS_KIT = ["tests/test_mirror_bench.py::test_clean_bank", "tests/test_loop_bench.py::test_second_crossing_fails_both_figures"]


def _pytest(test, environment):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("test", NEEDS_KIT)
def test_fails_without_ngspice(test):
    # PATH keeps only the folder of this Python, which holds no ngspice
    environment = dict(os.environ, PATH=str(Path(sys.executable).parent))
    result = _pytest(test, environment)

    assert result.returncode == 1
    assert "1 failed" in result.stdout
    assert "ngspice" in result.stdout and "skipped" not in result.stdout


@pytest.mark.parametrize("test", NEEDS_KIT)
def test_fails_without_the_kit(test):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = _pytest(test, environment)

    assert result.returncode == 1
    assert "1 failed" in result.stdout
    assert "PDK_ROOT" in result.stdout and "skipped" not in result.stdout
