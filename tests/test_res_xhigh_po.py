import json

import pytest
from klayout import db

from agatesizer import block, sizing
from agatesizer.layout.cells import res_xhigh_po
from agatesizer.layout.cells.pfet_g5v0d10v5 import UnitSizeError
from agatesizer.layout.rules import LAYERS
from agatesizer.tables import XHIGH_PO_WIDTHS

SIZED = "tests/cases/sized_bank.json"
CELL = "miller_rc"


@pytest.fixture(scope="module")
def sized_rc():
    return sizing.load_sized(SIZED)["rc"]


def _layout(width, length, cell_name=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    resistor = block.Resistor("rc", width, length, ends=("N1", "X"), body="VSS")
    result = res_xhigh_po.compile_resistor(cell, layers, resistor)
    return layout, cell, layers, result


def _gds(tmp_path, width, length, cell_name=CELL):
    path = tmp_path / f"{cell_name}.gds"
    _layout(width, length, cell_name)[0].write(str(path))
    return path


# drawn body against the sizing

@pytest.mark.parametrize("width", XHIGH_PO_WIDTHS)
def test_drawn_body_is_sized(tmp_path, sized_rc, width):
    drawn = res_xhigh_po.drawn_body(_gds(tmp_path, width, sized_rc["length_um"]), CELL)

    assert drawn == (width, sized_rc["length_um"])
    assert res_xhigh_po.compare_body(drawn, dict(sized_rc, width_um=width)) == []


@pytest.mark.parametrize("step", [-0.005, 0.005])
def test_body_one_grid_step_off_compares_unequal(tmp_path, sized_rc, step):
    length = round(sized_rc["length_um"] + step, 3)
    drawn = res_xhigh_po.drawn_body(_gds(tmp_path, sized_rc["width_um"], length), CELL)

    faults = res_xhigh_po.compare_body(drawn, sized_rc)
    assert len(faults) == 1
    assert faults[0].startswith("rc.length_um")


def test_other_kit_width_compares_unequal(tmp_path, sized_rc):
    drawn = res_xhigh_po.drawn_body(_gds(tmp_path, 2.85, sized_rc["length_um"]), CELL)

    assert [fault.split(":")[0] for fault in res_xhigh_po.compare_body(drawn, sized_rc)] == ["rc.width_um"]


# sizes the cell refuses

def test_width_off_the_kit_refused(sized_rc):
    with pytest.raises(UnitSizeError) as caught:
        _layout(5.0, sized_rc["length_um"])
    assert caught.value.dimension == "width"


@pytest.mark.parametrize("length", [0.505, 2.702])
def test_length_below_limit_or_off_grid_refused(length):
    with pytest.raises(UnitSizeError) as caught:
        _layout(0.35, length)
    assert caught.value.dimension == "length"


def test_length_at_limit_draws(tmp_path):
    limit = res_xhigh_po.MIN_LENGTH / 1000

    assert res_xhigh_po.drawn_body(_gds(tmp_path, 0.35, limit), CELL) == (0.35, limit)


# placement and port shapes

def test_pins_fit_their_metal(sized_rc):
    layout, cell, layers, (placement, net_shapes, outer) = _layout(sized_rc["width_um"], sized_rc["length_um"])

    assert set(net_shapes) == {"N1", "X", "VSS"}
    for net, (metal, (x, y)) in net_shapes.items():
        pin = db.Region(db.Box(x - 100, y - 100, x + 100, y + 100))
        assert (pin - db.Region(cell.begin_shapes_rec(layers[metal]))).is_empty(), net
    assert placement["ring"]["outline"] == [value / 1000 for value in outer]
    assert json.loads(json.dumps(placement)) == placement


# inputs drawn_body cannot use

def _one_line_error(path_or_layout, cell_name=CELL):
    with pytest.raises(ValueError) as caught:
        res_xhigh_po.drawn_body(path_or_layout, cell_name)
    assert "\n" not in str(caught.value)
    return str(caught.value)


def test_missing_gds_fails(tmp_path):
    assert "no such GDS file" in _one_line_error(tmp_path / "missing.gds")


def test_gds_without_cell_fails(tmp_path):
    assert CELL in _one_line_error(_gds(tmp_path, 0.35, 2.7, cell_name="bias_bank"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 4)

    assert "cannot be read" in _one_line_error(path)


def test_cell_without_body_fails():
    layout = db.Layout()
    layout.create_cell(CELL)

    assert "0 res_xhigh_po bodies" in _one_line_error(layout)


def test_two_bodies_fail(sized_rc):
    layout, cell, layers, _ = _layout(sized_rc["width_um"], sized_rc["length_um"])
    res_xhigh_po.draw(cell, layers, 0.35, 2.7, 0, 20000)

    assert "2 res_xhigh_po bodies" in _one_line_error(layout)


def test_body_without_heads_fails(sized_rc):
    layout, cell, layers, _ = _layout(sized_rc["width_um"], sized_rc["length_um"])
    cell.shapes(layers["poly_res"]).insert(db.Region(cell.begin_shapes_rec(layers["poly"])).bbox())

    assert "between two heads" in _one_line_error(layout)
