"""Layout writer: unit arrays, MIM units and resistors, their rings and port labels, one GDS cell each."""

import json

from klayout import db

from . import array as array_compiler
from .cells import cap_mim_m3_1, res_xhigh_po, tap_ring
from .cells.pfet_g5v0d10v5 import UnitSizeError
from .rules import LAYERS, RULES


class DrawError(ValueError):
    """A sized value the unit cells cannot draw; `key` is its place in sized.json."""

    def __init__(self, key, message):
        super().__init__(f"{key}: {message}")
        self.key = key


def _layers(layout):
    return {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def _label(cell, layers, metal, net, point):
    x, y = point
    half = 100
    cell.shapes(layers[metal + "_pin"]).insert(db.Box(x - half, y - half, x + half, y + half))
    cell.shapes(layers[metal + "_label"]).insert(db.Text(net, db.Trans(db.Point(x, y))))


# sized.json keys of a unit cell's dimensions
MOS_KEYS = {"finger": "finger_width_um", "length": "length_um"}
CAP_KEYS = {"side": "unit_side_um"}
RES_KEYS = {"width": "width_um", "length": "length_um"}


def _items(block_cell):
    """Every drawable item with the sized.json key prefix that names it."""
    for item in block_cell.arrays:
        yield (f"groups.{item.groups[0].name}.", MOS_KEYS,
               lambda cell, layers, origin, item=item: array_compiler.compile_array(cell, layers, item, origin))
    for item in block_cell.capacitors:
        yield (f"{item.name}.", CAP_KEYS,
               lambda cell, layers, origin, item=item: cap_mim_m3_1.compile_array(
                   cell, layers, item, ring_net=block_cell.substrate, origin=origin))
    for item in block_cell.resistors:
        yield (f"{item.name}.", RES_KEYS,
               lambda cell, layers, origin, item=item: res_xhigh_po.compile_resistor(
                   cell, layers, item, ring_net=block_cell.substrate, origin=origin))


def draw(block_cell):
    """Draw a block.Cell; returns the klayout Layout and the placement record.

    DrawError names the sized.json key of a value that cannot be drawn.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(block_cell.name)
    layers = _layers(layout)

    placements = {"arrays": [], "capacitors": [], "resistors": []}
    labels, outer_boxes = {}, []
    x = 0
    for prefix, keys, compile_item in _items(block_cell):
        try:
            placement, net_shapes, outer = compile_item(cell, layers, (x, 0))
        except UnitSizeError as error:
            raise DrawError(prefix + keys.get(error.dimension, error.dimension), str(error)) from None
        except array_compiler.LatchUpError as error:
            raise DrawError(prefix + MOS_KEYS["finger"], str(error)) from None
        except array_compiler.PatternError as error:
            raise DrawError(prefix.split(".")[0], str(error)) from None
        kind = {"pfet_g5v0d10v5": "arrays", "nfet_g5v0d10v5": "arrays", "cap_mim_m3_1": "capacitors",
                "res_xhigh_po": "resistors"}[placement["device"]]
        placements[kind].append(placement)
        labels.update(net_shapes)
        outer_boxes.append((outer, placement["ring"]["kind"]))
        x = outer[2] + 10000

    # an n-well ring gets a substrate ring round the cell, spaced from the MV n-taps by difftap.20
    x0 = min(box[0] for box, _ in outer_boxes)
    y0 = min(box[1] for box, _ in outer_boxes)
    x1 = max(box[2] for box, _ in outer_boxes)
    y1 = max(box[3] for box, _ in outer_boxes)
    if any(kind == "n" for _, kind in outer_boxes):
        gap = RULES["difftap.20"]
        outer = tap_ring.draw(cell, layers, (x0 - gap, y0 - gap, x1 + gap, y1 + gap), "p")
        labels[block_cell.substrate] = ("met1", ((outer[0] + outer[2]) // 2, outer[1] + tap_ring.WIDTH // 2))
        x0, y0, x1, y1 = outer
    # the boundary takes in the outermost ring's implant, and in a cell of MOS arrays the thick-oxide
    # marker drawn on it, which must enclose every diffusion and tap by hvdifftap.22
    edge = max(RULES["psd.5a"], RULES["hvdifftap.22"]) if block_cell.arrays else RULES["psd.5a"]
    boundary = (x0 - edge, y0 - edge, x1 + edge, y1 + edge)
    if block_cell.arrays:
        cell.shapes(layers["hvi"]).insert(db.Box(*boundary))
    cell.shapes(layers["boundary"]).insert(db.Box(*boundary))

    missing = [port for port in block_cell.ports if port not in labels]
    if missing:
        raise ValueError(f"cell {block_cell.name}: ports without a shape to label: {', '.join(missing)}")
    for port in block_cell.ports:
        metal, point = labels[port]
        _label(cell, layers, metal, port, point)

    record = {"cell": block_cell.name, **{key: value for key, value in placements.items() if value},
              "boundary_um": [value / 1000 for value in boundary]}
    return layout, record


def write_gds(layout, gds_path):
    layout.write(str(gds_path))


def write_placement(records, placement_path):
    """placement.json: one record a cell, in the order drawn."""
    with open(placement_path, "w") as handle:
        json.dump({"cells": records}, handle, indent=1)
        handle.write("\n")


def build(block_cell, gds_path, placement_path):
    """Draw one block.Cell and write its GDS and a placement.json of that cell alone; returns the record."""
    drawn, record = draw(block_cell)
    write_gds(drawn, gds_path)
    record = dict(record, gds=str(gds_path))
    write_placement([record], placement_path)
    return record
