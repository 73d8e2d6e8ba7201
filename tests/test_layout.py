import dataclasses
import json
from collections import Counter

import pytest
from klayout import db

from agatesizer import block, layout, netlist, sizing
from agatesizer.layout import array as compiler
from agatesizer.layout.rules import LAYERS

SIZED = "tests/cases/sized_bank.json"
REACH = 15000  # LU.3, nm


@pytest.fixture(scope="module")
def bank_cell():
    return block.bias_bank(sizing.load_sized(SIZED))


@pytest.fixture(scope="module")
def built(bank_cell, tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_bank")
    layout.build(bank_cell, out / "bias_bank.gds", out / "placement.json")
    netlist.write(bank_cell, out / "bias_bank.spice", SIZED)
    return json.loads((out / "placement.json").read_text())["cells"][0]["arrays"][0], out / "bias_bank.spice"


def test_dummy_closes_every_row(built):
    placement, _ = built
    dummies = {(unit["row"], unit["column"]) for unit in placement["dummies"]}
    last = placement["columns"] - 1

    for row in range(placement["rows"]):
        assert {(row, 0), (row, last)} <= dummies


def test_unit_counts_match_netlist(built):
    placement, spice = built
    fingers = Counter(line.split()[0][1:].rsplit("_", 1)[0]
                      for line in spice.read_text().splitlines() if line.startswith("X"))
    units = Counter(unit["group"] for unit in placement["units"])

    assert units == {group: count // 2 for group, count in fingers.items()}
    assert all(count % 2 == 0 for count in fingers.values())


def test_centroids_on_array_centre(built):
    placement, _ = built

    for group in placement["groups"]:
        centres = [unit["centre"] for unit in placement["units"] if unit["group"] == group]
        for axis in (0, 1):
            mean = sum(centre[axis] for centre in centres) / len(centres)
            assert abs(mean - placement["centre"][axis]) < 0.005, group


# latch-up, measured on the drawn shapes

def _axis_reach(low, high, hole_low, hole_high):
    middle = min(max((hole_low + hole_high) / 2, low), high)
    return min(middle - hole_low, hole_high - middle)


def _compile(array):
    """Compile into a fresh cell; returns the refusal (or None) and the furthest diffusion-to-tap distance."""
    target = db.Layout()
    target.dbu = 0.001
    cell = target.create_cell("probe")
    layers = {name: target.layer(*pair) for name, pair in LAYERS.items()}
    refusal = None
    try:
        compiler.compile_array(cell, layers, array)
    except compiler.PatternError as error:
        refusal = str(error)

    # the taps are drawn before the check, so a refused array still has its shapes; tap rows make
    # the tap a ladder, and each diffusion row sits in one of its holes
    diffusion = db.Region(cell.begin_shapes_rec(layers["diff"])).merged()
    tap = db.Region(cell.begin_shapes_rec(layers["tap"])).merged()
    holes = [polygon.bbox() for polygon in (db.Region(tap.bbox()) - tap).each()]
    reach = 0
    for box in (polygon.bbox() for polygon in diffusion.each()):
        hole = next(hole for hole in holes if hole.contains(box.p1) and hole.contains(box.p2))
        reach = max(reach, min(_axis_reach(box.left, box.right, hole.left, hole.right),
                               _axis_reach(box.bottom, box.top, hole.bottom, hole.top)))
    return refusal, reach


# forty units, so that two rows run wider than twice the reach
WIDE_GROUPS = (block.Group("ma", 20, drain="DA", gate="G"), block.Group("mb", 20, drain="DB", gate="G"))


@pytest.mark.parametrize("finger, wide", [(20, False), (5, False), (20, True), (30, True), (40, True)])
def test_two_rows_refused_only_past_reach(bank_cell, finger, wide):
    array = dataclasses.replace(bank_cell.arrays[0], rows=2, finger_width=finger)
    if wide:
        array = dataclasses.replace(array, groups=WIDE_GROUPS)
    refusal, reach = _compile(array)

    assert (refusal is not None) == (reach > REACH), (refusal, reach)
    if refusal:
        assert "LU.3" in refusal


def _limit_fingers(array):
    """Last finger width (um) the latch-up check passes and the first it refuses, on a 10 nm step."""
    passed = array.finger_width
    assert _compile(array)[0] is None
    for step in (1.0, 0.1, 0.01):
        while True:
            trial = round(passed + step, 3)
            if _compile(dataclasses.replace(array, finger_width=trial))[0]:
                break
            passed = trial
    return passed, round(passed + 0.01, 3)


def _arrays_with_a_reach_limit():
    """The bank in one row and the pair in two, each bounded above and below by taps."""
    sized = sizing.load_sized(SIZED)
    return {"bank": block.bias_bank(sized).arrays[0], "pair": block.pair_array(sized)}


@pytest.fixture(scope="module", params=["bank", "pair"])
def limit_fingers(request):
    array = _arrays_with_a_reach_limit()[request.param]
    return array, _limit_fingers(array)


def test_finger_past_limit_refused(limit_fingers):
    array, (_, past) = limit_fingers
    refusal, reach = _compile(dataclasses.replace(array, finger_width=past))
    rule = "LU.3" if array.device.startswith("pfet") else "LU.2"

    assert rule in refusal
    assert reach > REACH


def test_finger_before_limit_within_reach(limit_fingers):
    array, (passed, _) = limit_fingers
    refusal, reach = _compile(dataclasses.replace(array, finger_width=passed))

    assert refusal is None
    assert reach <= REACH, f"{passed} um fingers pass with diffusion {reach / 1000:.3f} um from the taps"


def test_nfet_finger_past_lu2_refused():
    sized = sizing.load_sized(SIZED)
    # eight units in one row, so that the ring's sides are out of reach of the middle
    driver = dataclasses.replace(block.driver_array(sized), groups=(block.Group("m6", 40, drain="OUT", gate="N1"),))
    passed, past = _limit_fingers(driver)
    refusal, reach = _compile(dataclasses.replace(driver, finger_width=past))

    assert "LU.2" in refusal and reach > REACH
    refusal, reach = _compile(dataclasses.replace(driver, finger_width=passed))
    assert refusal is None and reach <= REACH


@pytest.mark.parametrize("box, expected", [
    ((10, 10, 90, 30), 30),    # wide strip low in the ring: bottom side nearest
    ((10, 70, 90, 90), 30),    # the same strip high in the ring
    ((10, 10, 30, 90), 30),    # tall strip at the left
    ((70, 10, 90, 90), 30),    # tall strip at the right
    ((40, 40, 60, 60), 50),    # over the centre
])
def test_latch_up_distance_either_side(box, expected):
    assert compiler.latch_up_distance(box, (0, 0, 100, 100)) == expected
