"""MIM capacitor unit (cap_mim_m3_1) and the square array of units that makes one capacitor.

Each unit is a capm square over met3, with two rows of via3 under a met4 strap
across its middle. One met3 sheet under the whole array is every unit's bottom
plate. The straps of a row run on as one, and a met4 spine up the centre joins
the rows, which it crosses because every row is centred.
"""

import math

from klayout import db

from ..rules import GRID, RULES
from . import tap_ring
from .pfet_g5v0d10v5 import UnitSizeError, _contact_positions

DEVICE = "cap_mim_m3_1"
VIA = RULES["via3.1"]
VIA_PITCH = VIA + RULES["via3.2"]
VIA_ROWS = 2
STRAP = (VIA_ROWS - 1) * VIA_PITCH + VIA + 2 * RULES["m4.3"]
MIN_SIDE = max(RULES["capm.1"], STRAP - 2 * RULES["m4.3"] + 2 * RULES["capm.4"])
GAP = max(RULES["capm.2a"], RULES["m4.2"])
SHEET_MARGIN = 500
PIN = 200

assert STRAP >= RULES["m4.1"]
assert RULES["capm.3"] + RULES["capm.4"] >= RULES["via3.5"]
assert RULES["capm.3"] <= SHEET_MARGIN - PIN <= RULES["capm.11"]


def _floor(value):
    return int(value // GRID) * GRID


def side_nm(side):
    """Unit side in nm from um, refused with UnitSizeError("side") if the rules cannot draw it."""
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
        raise UnitSizeError("side", f"side of {side!r}: it must be a number of um")
    nm = round(side * 1000)
    if abs(side * 1000 - nm) > 1e-6 or nm % GRID or nm < MIN_SIDE:
        raise UnitSizeError("side", f"side of {side:g} um: it must be at least {MIN_SIDE / 1000:g} um (capm.1) "
                                    f"and on the {GRID} nm grid")
    return nm


def grid(units):
    """Units a row, bottom row first, and the column count of the near-square grid for `units`.

    Rows are full but one, which is the middle row, so the grid stays symmetric
    about its centre. The shape closest to a square wins, then the one with
    fewer empty sites, then the wider one.
    """
    best = None
    for columns in range(1, units + 1):
        full, rest = divmod(units, columns)
        if rest and full % 2:
            continue
        rows = full + (1 if rest else 0)
        key = (abs(rows - columns), rows * columns - units, -columns)
        if best is None or key < best[0]:
            counts = [columns] * (full // 2) + [rest] + [columns] * (full // 2) if rest else [columns] * full
            best = (key, counts, columns)
    return best[1], best[2]


def draw_unit(cell, layers, side, x0, y0):
    """One unit with its capm's lower-left corner at (x0, y0), nm; returns its via3 count."""
    capm = db.Box(x0, y0, x0 + side, y0 + side)
    cell.shapes(layers["capm"]).insert(capm)
    cell.shapes(layers["met3"]).insert(capm.enlarged(RULES["capm.3"], RULES["capm.3"]))

    # Magic counts met4 over met3 as X to OUT even where the capm lies between
    # them, so the top plate takes a strap, not a met4 plate over the capm.
    strap_y = y0 + _floor((side - STRAP) / 2)
    cell.shapes(layers["met4"]).insert(db.Box(x0, strap_y, x0 + side, strap_y + STRAP))
    enclosure = RULES["m4.3"]
    xs = _contact_positions(x0 + RULES["capm.4"], x0 + side - RULES["capm.4"], VIA, VIA_PITCH)
    ys = _contact_positions(strap_y + enclosure, strap_y + STRAP - enclosure, VIA, VIA_PITCH)
    for y in ys:
        for x in xs:
            cell.shapes(layers["via3"]).insert(db.Box(x, y, x + VIA, y + VIA))
    return len(xs) * len(ys)


def compile_array(cell, layers, capacitor, ring_net="VSS", origin=(0, 0)):
    """Draw `capacitor` (a block.Capacitor) with its p+ ring; returns its placement record, net shapes and ring box."""
    side = side_nm(capacitor.side)
    units = capacitor.units
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"{capacitor.name}.units: needs a whole number of at least 1 unit, got {units!r}")

    counts, columns = grid(units)
    rows = len(counts)

    # an even pitch keeps a half-column shift of the middle row on the grid
    pitch = -(-(side + GAP) // (2 * GRID)) * 2 * GRID
    x_origin, y_origin = origin
    width = (columns - 1) * pitch + side
    height = (rows - 1) * pitch + side
    strap_offset = _floor((side - STRAP) / 2)

    # Units and the met4 strap along each row. A middle row whose count differs
    # in parity from the columns sits half a column over, so its column numbers end in .5.
    cells = []
    for row, count in enumerate(counts):
        start = (columns - count) / 2
        y = y_origin + row * pitch
        for index in range(count):
            column = start + index
            x = x_origin + round(column * pitch)
            draw_unit(cell, layers, side, x, y)
            centre = [round((x + side / 2) / 1000, 4), round((y + side / 2) / 1000, 4)]
            cells.append({"row": row, "column": int(column) if column == int(column) else column, "centre": centre})
        first = x_origin + round(start * pitch)
        last = first + (count - 1) * pitch
        cell.shapes(layers["met4"]).insert(db.Box(first, y + strap_offset, last + side, y + strap_offset + STRAP))

    # spine through the centre of every row
    spine_x = x_origin + _floor((width - STRAP) / 2)
    top = y_origin + (rows - 1) * pitch + strap_offset + STRAP
    cell.shapes(layers["met4"]).insert(db.Box(spine_x, y_origin + strap_offset, spine_x + STRAP, top))

    # bottom-plate sheet and the ring, kept capm.11 from every capm so met3 may pass outside it
    sheet = db.Box(x_origin, y_origin, x_origin + width, y_origin + height).enlarged(SHEET_MARGIN, SHEET_MARGIN)
    cell.shapes(layers["met3"]).insert(sheet)
    clearance = RULES["capm.11"]
    inner = (x_origin - clearance, y_origin - clearance, x_origin + width + clearance, y_origin + height + clearance)
    outer = tap_ring.draw(cell, layers, inner, "p")

    middle_x = spine_x + _floor(STRAP / 2)
    net_shapes = {
        capacitor.top: ("met4", (middle_x, y_origin + _floor(height / 2))),
        capacitor.bottom: ("met3", (middle_x, sheet.bottom + SHEET_MARGIN // 2)),
        ring_net: ("met1", (middle_x, outer[1] + tap_ring.WIDTH // 2)),
    }

    placement = {
        "name": capacitor.name,
        "device": DEVICE,
        "units": units,
        "rows": rows,
        "columns": columns,
        "unit_side_um": side / 1000,
        "pitch_um": pitch / 1000,
        "centre": [round((x_origin + width / 2) / 1000, 4), round((y_origin + height / 2) / 1000, 4)],
        "cells": cells,
        "ring": {"kind": "p", "net": ring_net, "outline": [value / 1000 for value in outer]},
    }
    return placement, net_shapes, outer
