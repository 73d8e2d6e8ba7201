"""The thick-oxide marker (hvi) of every MOS cell encloses each diffusion and tap by hvdifftap.22.

Sign-off's DRC does not report this rule, so this measurement on the drawn GDS stands in for it. It asks
what the kit's sky130A.lydrc deck asks, hvi.enclosing(difftap, 0.18) with euclidian metrics, and reads the
value from that deck.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from klayout import db

from agatesizer import cli
from agatesizer.layout.rules import LAYERS, RULES

SIZED = "tests/cases/sized_bank.json"
MOS_CELLS = ("bias_bank", "miller_pair", "miller_load", "miller_driver")
FAULT = Path("tests/faults/hvi_on_implant.patch")


def _kit_deck():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("the thick-oxide check needs PDK_ROOT set to the kit's root")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"


def kit_enclosure_nm(deck):
    """hvdifftap.22 in nm, from the deck's line that checks it; ValueError if the line is missing."""
    match = re.search(r"hvi\.enclosing\(difftap,\s*([0-9.]+)\s*,\s*euclidian\)\.output\(\"hvdifftap\.22\"",
                      Path(deck).read_text())
    if not match:
        raise ValueError(f"{deck}: no hvdifftap.22 line of the form hvi.enclosing(difftap, VALUE, euclidian)")
    return round(float(match.group(1)) * 1000)


def shortfalls(gds, enclosure_nm):
    """Where the marker encloses a diffusion or tap by less than enclosure_nm, and what lies outside it.

    Returns (edge pairs, uncovered region); reading a missing or garbled GDS raises.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no top cell")

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    hvi = region("hvi")
    difftap = (region("diff") + region("tap")).merged()
    scale = round(enclosure_nm / (layout.dbu * 1000))
    pairs = list(hvi.enclosing_check(difftap, scale, False, db.Metrics.Euclidian).each())
    return pairs, difftap - hvi


def _probe_gds(path, marker_margins):
    """One 1 x 1 um tap under a marker grown by (left, bottom, right, top) nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(*LAYERS["tap"])).insert(db.Box(0, 0, 1000, 1000))
    if marker_margins is not None:
        left, bottom, right, top = marker_margins
        cell.shapes(layout.layer(*LAYERS["hvi"])).insert(db.Box(-left, -bottom, 1000 + right, 1000 + top))
    layout.write(str(path))
    return path


def test_rule_value_is_the_kits():
    assert RULES["hvdifftap.22"] == kit_enclosure_nm(_kit_deck()) == 180


def test_deck_without_the_rule_fails(tmp_path):
    deck = tmp_path / "deck.lydrc"
    deck.write_text('hvi.enclosing(tap, 0.18, euclidian).output("hvdifftap.22", "tap only")\n')

    with pytest.raises(ValueError, match="no hvdifftap.22 line"):
        kit_enclosure_nm(deck)


def test_enclosure_at_the_limit_passes(tmp_path):
    pairs, outside = shortfalls(_probe_gds(tmp_path / "probe.gds", (180, 180, 180, 180)), 180)

    assert pairs == [] and outside.is_empty()


@pytest.mark.parametrize("margins", [(175, 180, 180, 180), (180, 180, 180, 175)])
def test_enclosure_just_short_on_one_side_fails(tmp_path, margins):
    pairs, outside = shortfalls(_probe_gds(tmp_path / "probe.gds", margins), 180)

    assert len(pairs) == 1 and outside.is_empty()
    assert pairs[0].distance() == 175


def test_tap_without_marker_is_uncovered(tmp_path):
    pairs, outside = shortfalls(_probe_gds(tmp_path / "probe.gds", None), 180)

    assert pairs == [] and outside.area() == 1000 * 1000


@pytest.mark.parametrize("content", [None, b"not a GDS file\n"])
def test_missing_or_garbled_gds_fails(tmp_path, content):
    gds = tmp_path / "cell.gds"
    if content is not None:
        gds.write_bytes(content)

    with pytest.raises(RuntimeError, match="Layout.read"):
        shortfalls(gds, 180)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return cli.build("designs/miller.toml", tmp_path_factory.mktemp("core"), SIZED)


@pytest.mark.parametrize("name", MOS_CELLS)
def test_marker_encloses_every_diffusion_and_tap(built, name):
    enclosure = kit_enclosure_nm(_kit_deck())
    pairs, outside = shortfalls(built / f"{name}.gds", enclosure)

    assert pairs == [], f"{name}: {len(pairs)} edges short of hvdifftap.22, least {min(p.distance() for p in pairs)} nm"
    assert outside.is_empty(), name


def test_planted_marker_on_the_implant_edge_is_caught(tmp_path):
    """tests/faults/hvi_on_implant.patch draws the marker 0.125 um past the outer ring."""
    copy = tmp_path / "copy"
    shutil.copytree("agatesizer", copy / "agatesizer")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULT.resolve())], check=True)
    out = tmp_path / "out"
    script = ("import sys; import agatesizer; from agatesizer import cli; "
              "assert agatesizer.__file__.startswith(sys.argv[1]), agatesizer.__file__; "
              f"cli.build({str(Path('designs/miller.toml').resolve())!r}, sys.argv[2], sys.argv[3])")
    subprocess.run([sys.executable, "-c", script, str(copy), str(out), str(Path(SIZED).resolve())], check=True,
                   cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)))

    for name in MOS_CELLS:
        pairs, _ = shortfalls(out / "miller" / f"{name}.gds", kit_enclosure_nm(_kit_deck()))
        assert [pair.distance() for pair in pairs] == [125] * 4, name
