import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agatesizer import block, netlist, sizing

BENCH = Path("benches/mirror.sp")
CASES = Path("tests/cases")
PARAMS = ".param i_ref=1e-05 m_diff=3 m_inv=8\n.csparam i_ref=1e-05 m_diff=3 m_inv=8\n"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

def _run(tmp_path, bank, params=PARAMS):
    """Run the bench against a bank netlist; returns the return code and the figures it printed."""
    if not shutil.which("ngspice"):
        pytest.fail("the mirror bench needs ngspice on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("the mirror bench needs PDK_ROOT set to the kit's root")
    if params is not None:
        params_path = tmp_path / "build" / "miller" / "bias_bank.params"
        params_path.parent.mkdir(parents=True)
        params_path.write_text(params)

    title, body = BENCH.read_text().replace("$ROOT", str(tmp_path)).split("\n", 1)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = [title, f".lib {kit} tt", ".param vdd=3.3", f".include {(CASES / bank).resolve()}"]
    deck = tmp_path / "mirror.sp"
    deck.write_text("\n".join(header) + "\n" + body)

    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_clean_bank(tmp_path):
    code, figures = _run(tmp_path, "mirror_bank_clean.spice")

    assert code == 0
    assert abs(figures["idiff_err_pct"]) < 0.01
    assert abs(figures["iinv_err_pct"]) < 0.01


def test_missing_m5_unit(tmp_path):
    code, figures = _run(tmp_path, "mirror_bank_m5_unit_missing.spice")

    assert code == 0
    assert figures["iinv_err_pct"] == pytest.approx(-6.25, abs=0.2)
    assert abs(figures["idiff_err_pct"]) < 0.01


# just past the 2 % limit either way
@pytest.mark.parametrize("bank, low, high", [
    ("mirror_bank_m7_wide.spice", 2.1, 2.5),
    ("mirror_bank_m7_narrow.spice", -2.5, -2.1),
])
def test_m7_width_moves_tail_error(tmp_path, bank, low, high):
    code, figures = _run(tmp_path, bank)

    assert code == 0
    assert low < figures["idiff_err_pct"] < high


def test_missing_params_gives_no_figure(tmp_path):
    code, figures = _run(tmp_path, "mirror_bank_clean.spice", params=None)

    assert code != 0 or "idiff_err_pct" not in figures


def test_clean_case_is_the_writer_output():
    sized = "tests/cases/sized_bank.json"
    lines = netlist.cell_lines(block.bias_bank(sizing.load_sized(sized)), "designs/miller.toml")
    assert (CASES / "mirror_bank_clean.spice").read_text().splitlines() == lines
