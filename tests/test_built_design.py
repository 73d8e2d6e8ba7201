"""The design that `make build` drew, read back from its GDS and held to its sized.json."""

from pathlib import Path

from klayout import db

from agatesizer import sizing
from agatesizer.layout.cells import res_xhigh_po
from agatesizer.layout.rules import LAYERS

BUILD = Path("build/miller")


def _cell(name):
    layout = db.Layout()
    layout.read(str(BUILD / f"{name}.gds"))
    return layout, layout.cell(name)


def test_rc_drawn_as_sized():
    sized = sizing.load_sized(BUILD / "sized.json")
    drawn = res_xhigh_po.drawn_body(BUILD / "miller_rc.gds", "miller_rc")

    assert res_xhigh_po.compare_body(drawn, sized["rc"]) == []


def test_cc_drawn_as_sized():
    cc = sizing.load_sized(BUILD / "sized.json")["cc"]
    layout, cell = _cell("miller_cc")
    capm = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["capm"]))).merged()
    side = round(cc["unit_side_um"] / layout.dbu)

    assert capm.count() == cc["units"]
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in capm.each())} == {(side, side)}
