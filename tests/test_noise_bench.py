import math
import re
from pathlib import Path

import pytest

import bench_deck
from agatesizer import sizing

BENCH = Path("benches/noise.sp")
SIZED = Path("build/miller/sized.json")
BOLTZMANN = 1.380649e-23

# The thermal part came out 8.6 % above the formula in power at tt (12.70 against 12.19 nV/rtHz).
# 30 % in power catches a factor of 2 either way.
FORMULA_TOLERANCE = 0.30

MEASURED = "let vn_nv = inoise_spectrum * 1e9"
CONTRIBUTION = re.compile(r"^(onoise\.\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    try:
        bench_deck.build(SIZED, folder)
    except sizing.SizedError as error:
        pytest.fail(f"{error}, run make size first")
    return folder


def _fingers(folder, name):
    text = (folder / "build" / "miller" / "miller_opamp.spice").read_text()
    return len(re.findall(rf"^X{name}_\d+[ab] ", text, re.MULTILINE))


def test_bench_at_tt(folder):
    code, output, figures = bench_deck.run(BENCH, folder)

    assert code == 0, output[-2000:]
    assert 0 < figures["vn_nv"] < 1e6


@pytest.fixture(scope="module")
def split(folder):
    """Input-referred thermal and flicker densities at tt in V^2/Hz, and gm1 and gm3 of one side in S."""
    text = BENCH.read_text()
    assert MEASURED in text
    text = text.replace("set num_threads=1\n", "set num_threads=1\nop\n"
                        "let gm1_finger = @m.xdut.xm1_1a.msky130_fd_pr__pfet_g5v0d10v5[gm]\n"
                        "let gm3_finger = @m.xdut.xm3_1a.msky130_fd_pr__nfet_g5v0d10v5[gm]\n"
                        "echo gm1_finger = $&gm1_finger\necho gm3_finger = $&gm3_finger\n", 1)
    # the trailing 1 keeps each device's part, which the bench does not need
    text = text.replace("noise v(out) vin lin 1 100k 100k\n", "noise v(out) vin lin 1 100k 100k 1\n")
    text = text.replace(MEASURED, MEASURED + "\nprint all")
    code, output, figures = bench_deck.run(BENCH, folder, text=text)
    assert code == 0, output[-2000:]

    # per-device parts are output densities in V/rtHz; the follower's gain refers them to the input
    gain = figures["onoise_spectrum"] / figures["inoise_spectrum"]
    flicker = sum(float(value) ** 2 for name, value in CONTRIBUTION.findall(output) if name.endswith(".1overf"))
    total = figures["inoise_spectrum"] ** 2
    return {"thermal": total - flicker / gain**2, "flicker": flicker / gain**2, "total": total,
            "vn_nv": figures["vn_nv"],
            "gm1": figures["gm1_finger"] * _fingers(folder, "m1"), "gm3": figures["gm3_finger"] * _fingers(folder, "m3")}


def test_thermal_part_against_formula(split):
    temperature = 27.0 + 273.15
    formula = 16 * BOLTZMANN * temperature / (3 * split["gm1"]) * (1 + split["gm3"] / split["gm1"])
    print(f"\nnoise thermal {math.sqrt(split['thermal']) * 1e9:.2f}, formula {math.sqrt(formula) * 1e9:.2f}, "
          f"total {split['vn_nv']:.2f} nV/rtHz")

    assert split["thermal"] / formula == pytest.approx(1, rel=FORMULA_TOLERANCE), (split, formula)


def test_flicker_part_at_100khz(split):
    # flicker added about 19 % to the density at tt, 41 % of the thermal power
    assert 0 < split["flicker"] < split["thermal"]
    assert math.sqrt(split["total"]) * 1e9 == pytest.approx(split["vn_nv"], rel=1e-4)


# the figure must be positive and finite, or the run fails without printing it
@pytest.mark.parametrize("line, printed", [
    ("let big = 1e308 * 1e308\nlet vn_nv = big - big", False),
    ("let vn_nv = -1 * inoise_spectrum * 1e9", False),
    ("let vn_nv = 0.00099", False),
    ("let vn_nv = 0.00101", True),
    ("let vn_nv = 999999", True),
    ("let vn_nv = 1000001", False),
], ids=["nan", "negative", "below_floor", "above_floor", "below_ceiling", "above_ceiling"])
def test_figure_guard(folder, line, printed):
    code, output, figures = bench_deck.run(BENCH, folder, text=BENCH.read_text().replace(MEASURED, line))

    if printed:
        assert code == 0, output[-2000:]
        assert "vn_nv" in figures
    else:
        assert code != 0
        assert "vn_nv" not in figures
