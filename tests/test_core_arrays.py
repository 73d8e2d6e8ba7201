import dataclasses
import json
import re
from collections import Counter

import pytest
from klayout import db

from agatesizer import block, cli, sizing
from agatesizer.layout import array as compiler
from agatesizer.layout.rules import LAYERS

SIZED = "tests/cases/sized_bank.json"
MOS_CELLS = ("bias_bank", "miller_pair", "miller_load", "miller_driver")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("core")
    folder = cli.build("designs/miller.toml", out, SIZED)
    cells = {record["cell"]: record for record in json.loads((folder / "placement.json").read_text())["cells"]}
    return folder, cells


def _arrays(cells):
    return [(name, placement) for name, record in cells.items() for placement in record.get("arrays", [])]


def test_every_cell_written(built):
    folder, cells = built

    assert list(cells) == list(cli.CELLS)
    for name in cli.CELLS:
        assert (folder / f"{name}.gds").is_file() and (folder / f"{name}.spice").is_file()


def test_device_count_matches_placement(built):
    folder, cells = built

    for name in MOS_CELLS:
        lines = (folder / f"{name}.spice").read_text().splitlines()
        fingers = Counter(line.split()[0][1:].rsplit("_", 1)[0] for line in lines if line.startswith("X"))
        units = Counter(unit["group"] for placement in cells[name]["arrays"] for unit in placement["units"])
        assert fingers == {group: 2 * count for group, count in units.items()}, name


def test_passive_count_matches_placement(built):
    folder, cells = built
    count = {name: sum(line.startswith("X") for line in (folder / f"{name}.spice").read_text().splitlines())
             for name in ("miller_cc", "miller_rc")}

    assert count["miller_cc"] == cells["miller_cc"]["capacitors"][0]["units"] == len(
        cells["miller_cc"]["capacitors"][0]["cells"])
    assert count["miller_rc"] == len(cells["miller_rc"]["resistors"]) == 1


def test_no_multiplier_in_any_netlist(built):
    folder, _ = built

    for name in cli.CELLS + ("miller_opamp",):
        text = (folder / f"{name}.spice").read_text()
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE), name


def test_every_centroid_on_its_array_centre(built):
    _, cells = built

    for name, placement in _arrays(cells):
        for group in placement["groups"]:
            centres = [unit["centre"] for unit in placement["units"] if unit["group"] == group]
            for axis in (0, 1):
                mean = sum(centre[axis] for centre in centres) / len(centres)
                assert abs(mean - placement["centre"][axis]) < 0.005, (name, group, axis)


def test_matched_arrays_have_two_rows_of_units(built):
    _, cells = built

    for name in ("miller_pair", "miller_load"):
        placement = cells[name]["arrays"][0]
        assert len({unit["row"] for unit in placement["units"]}) >= 2, name


def test_dummies_close_rows_and_multi_row_arrays(built):
    _, cells = built

    for name, placement in _arrays(cells):
        dummies = {(unit["row"], unit["column"]) for unit in placement["dummies"]}
        rows, columns = placement["rows"], placement["columns"]
        for row in range(rows):
            assert {(row, 0), (row, columns - 1)} <= dummies, name
        if rows > 1:
            for row in (0, rows - 1):
                assert {(row, column) for column in range(columns)} <= dummies, name


def test_a_tap_row_between_every_two_rows(built):
    _, cells = built

    for name, placement in _arrays(cells):
        taps = placement["tap_rows"]
        assert len(taps) == placement["rows"] - 1, name
        ring = placement["ring"]["outline"]
        row_y = sorted({unit["centre"][1] for unit in placement["units"] + placement["dummies"]})
        for tap, below, above in zip(taps, row_y, row_y[1:]):
            assert below < tap[1] < tap[3] < above, name
            assert ring[0] < tap[0] and tap[2] < ring[2], name


@pytest.mark.parametrize("device", ["pfet_g5v0d10v5", "nfet_g5v0d10v5"])
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_groups_centred_in_two_rows(device, order):
    groups = (block.Group("ma", 2, drain="DA", gate="G"), block.Group("mb", 6, drain="DB", gate="G"),
              block.Group("mc", 4, drain="DC", gate="H"))[::order]
    array = block.Array("probe", device, finger_width=10.0, length=1.0, source="S", body="S", groups=groups, rows=2)
    target = db.Layout()
    target.dbu = 0.001
    cell = target.create_cell("probe")
    placement, _, _ = compiler.compile_array(cell, {name: target.layer(*pair) for name, pair in LAYERS.items()}, array)

    for group in groups:
        centres = [unit["centre"] for unit in placement["units"] if unit["group"] == group.name]
        assert len(centres) == group.units
        for axis in (0, 1):
            assert sum(centre[axis] for centre in centres) / len(centres) == pytest.approx(
                placement["centre"][axis], abs=0.005), (group.name, axis)


@pytest.mark.parametrize("units, finger, length, least, rows", [
    (24, 20.0, 0.5, 1, 1),    # the bank: one row is squarer than two
    (8, 20.0, 1.0, 2, 2),     # the pair: two rows at least
    (16, 20.0, 2.0, 2, 2),
    (96, 20.0, 0.5, 1, 2),    # a wide driver folds once
    (6, 20.0, 0.5, 1, 1),
])
def test_rows_for(units, finger, length, least, rows):
    assert block.rows_for(units, finger, length, least) == rows


def test_rows_for_takes_only_divisors():
    for units in range(2, 60, 2):
        rows = block.rows_for(units, 5.0, 4.0, 1)
        assert units % rows == 0, units


def _core_case(tmp_path, edits):
    sized = json.loads(open(SIZED).read())
    for dotted, value in edits:
        table = sized
        *path, last = dotted.split(".")
        for key in path:
            table = table[key]
        table[last] = value
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(sized))
    return path


@pytest.mark.parametrize("edits, key", [
    ([("groups.m1.finger_width_um", 30.0), ("groups.m2.finger_width_um", 30.0)], "groups.m1.finger_width_um"),
    ([("groups.m3.length_um", 0.495), ("groups.m4.length_um", 0.495)], "groups.m3.length_um"),
    ([("groups.m6.length_um", 0.502)], "groups.m6.length_um"),
    ([("groups.m6.units", 7)], "groups.m6.units"),
    ([("cc.unit_side_um", 0.995)], "cc.unit_side_um"),
    ([("rc.width_um", 5.0)], "rc.width_um"),
])
def test_core_value_past_the_unit_cell_names_its_key(tmp_path, edits, key):
    out = tmp_path / "out"
    with pytest.raises(sizing.SizedError, match=re.escape(key)):
        cli.build("designs/miller.toml", out, _core_case(tmp_path, edits))

    assert not out.exists()


def test_source_other_than_body_refused():
    array = block.Array("probe", "nfet_g5v0d10v5", finger_width=5.0, length=1.0, source="S", body="VSS",
                        groups=(block.Group("ma", 2, drain="D", gate="G"),))
    target = db.Layout()
    cell = target.create_cell("probe")

    with pytest.raises(compiler.PatternError, match="source S and body VSS"):
        compiler.compile_array(cell, {name: target.layer(*pair) for name, pair in LAYERS.items()}, array)
