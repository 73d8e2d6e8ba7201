import dataclasses
import json

import pytest
from klayout import db

from agatesizer import block, sizing
from agatesizer.layout.cells import cap_mim_m3_1
from agatesizer.layout.cells.pfet_g5v0d10v5 import UnitSizeError
from agatesizer.layout.rules import LAYERS

SIZED = "tests/cases/sized_bank.json"


@pytest.fixture(scope="module")
def cc():
    return block.miller_opamp(sizing.load_sized(SIZED)).capacitors[0]


def _draw(capacitor):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("miller_cc")
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    placement, net_shapes, outer = cap_mim_m3_1.compile_array(cell, layers, capacitor)
    return layout, cell, layers, placement, net_shapes, outer


def _capm_boxes(layout, cell):
    layer = layout.layer(*LAYERS["capm"])
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layer)).merged().each()]


def test_capm_count_and_size_from_gds(cc, tmp_path):
    layout, _, _, _, _, _ = _draw(cc)
    layout.write(str(tmp_path / "miller_cc.gds"))
    read_back = db.Layout()
    read_back.read(str(tmp_path / "miller_cc.gds"))
    boxes = _capm_boxes(read_back, read_back.top_cell())
    side = round(cc.side * 1000)

    assert len(boxes) == cc.units
    assert all(box.width() == side and box.height() == side for box in boxes)


@pytest.mark.parametrize("units", [1, 2, 3, 5, 40])
def test_units_symmetric_about_centre(cc, units):
    placement = _draw(dataclasses.replace(cc, units=units))[3]
    centres = {tuple(item["centre"]) for item in placement["cells"]}
    x, y = placement["centre"]
    mirrored = {(round(2 * x - cx, 4), round(2 * y - cy, 4)) for cx, cy in centres}

    assert len(centres) == units
    assert mirrored == centres
    assert {(round(2 * x - cx, 4), cy) for cx, cy in centres} == centres


@pytest.mark.parametrize("units", [1, 2, 3, 40])
def test_unit_counts_draw(cc, units):
    layout, cell, _, placement, _, _ = _draw(dataclasses.replace(cc, units=units))

    assert len(_capm_boxes(layout, cell)) == units
    assert placement["units"] == len(placement["cells"]) == units
    json.dumps(placement)


def test_pins_fit_their_metal(cc):
    layout, cell, layers, _, net_shapes, _ = _draw(cc)
    capm = db.Region(cell.begin_shapes_rec(layers["capm"]))

    assert set(net_shapes) == {"X", "OUT", "VSS"}
    for net, (metal, (x, y)) in net_shapes.items():
        pin = db.Region(db.Box(x - 100, y - 100, x + 100, y + 100))
        metal_region = db.Region(cell.begin_shapes_rec(layers[metal])).merged()
        assert (pin - metal_region).is_empty(), net
    x, y = net_shapes["OUT"][1]
    assert (db.Region(db.Box(x - 100, y - 100, x + 100, y + 100)) & capm).is_empty()


def test_ring_round_the_array(cc):
    layout, cell, layers, placement, _, outer = _draw(cc)
    capm = db.Region(cell.begin_shapes_rec(layers["capm"])).bbox()

    assert db.Box(*outer).contains(capm.p1) and db.Box(*outer).contains(capm.p2)
    assert placement["ring"] == {"kind": "p", "net": "VSS", "outline": [value / 1000 for value in outer]}


def test_side_at_limit_draws(cc):
    layout, cell, _, _, _, _ = _draw(dataclasses.replace(cc, units=4, side=1.0))

    assert [(box.width(), box.height()) for box in _capm_boxes(layout, cell)] == [(1000, 1000)] * 4


@pytest.mark.parametrize("side", [0.995, 8.002, "8", float("nan")])
def test_side_refused(cc, side):
    with pytest.raises(UnitSizeError, match="side") as caught:
        _draw(dataclasses.replace(cc, side=side))

    assert caught.value.dimension == "side"


@pytest.mark.parametrize("units", [0, -1, 2.5, "40"])
def test_unit_count_refused(cc, units):
    with pytest.raises(ValueError, match=r"cc\.units"):
        _draw(dataclasses.replace(cc, units=units))
