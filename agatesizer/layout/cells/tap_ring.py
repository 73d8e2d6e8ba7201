"""Tap ring: n+ in the n-well or p+ in the substrate, contacted up to met1 all round."""

from klayout import db

from ..rules import RULES
from .pfet_g5v0d10v5 import _contact_positions

WIDTH = RULES["licon.1"] + 2 * RULES["licon.5c"]


def _sides(outer, inner):
    x0, y0, x1, y1 = outer
    i0, j0, i1, j1 = inner
    return [(x0, y0, x1, j0), (x0, j1, x1, y1), (x0, j0, i0, j1), (i1, j0, x1, j1)]


def draw(cell, layers, inner, kind):
    """Draw a ring whose inner edge is the box `inner` (nm); returns its outer box."""
    i0, j0, i1, j1 = inner
    outer = (i0 - WIDTH, j0 - WIDTH, i1 + WIDTH, j1 + WIDTH)
    x0, y0, x1, y1 = outer
    for side in _sides(outer, inner):
        cell.shapes(layers["tap"]).insert(db.Box(*side))
        cell.shapes(layers["met1"]).insert(db.Box(*side))

    implant = RULES["nsd.5a"] if kind == "n" else RULES["psd.5a"]
    grown = (x0 - implant, y0 - implant, x1 + implant, y1 + implant)
    shrunk = (i0 + implant, j0 + implant, i1 - implant, j1 - implant)
    for side in _sides(grown, shrunk):
        cell.shapes(layers["nsdm" if kind == "n" else "psdm"]).insert(db.Box(*side))

    # contacts along the centre line; the long sides take the corners
    size = RULES["licon.1"]
    half = size // 2
    centre_x = (x0 + WIDTH // 2, x1 - WIDTH // 2)
    centre_y = (y0 + WIDTH // 2, y1 - WIDTH // 2)
    for via_layer, pitch, margin in (("licon", size + RULES["licon.2"], RULES["licon.7"]),
                                     ("mcon", size + RULES["ct.2"], RULES["m1.5"])):
        for y in centre_y:
            for x in _contact_positions(x0 + margin, x1 - margin, size, pitch):
                cell.shapes(layers[via_layer]).insert(db.Box(x, y - half, x + size, y + half))
        for x in centre_x:
            clearance = RULES["licon.2"] if via_layer == "licon" else RULES["ct.2"]
            low = j0 - RULES["licon.5c"] + clearance
            high = j1 + RULES["licon.5c"] - clearance
            for y in _contact_positions(low, high, size, pitch):
                cell.shapes(layers[via_layer]).insert(db.Box(x - half, y, x + half, y + size))

    end = RULES["licon.7"] - RULES["li.5"]
    for y in centre_y:
        cell.shapes(layers["li"]).insert(db.Box(x0 + end, y - half, x1 - end, y + half))
    for x in centre_x:
        cell.shapes(layers["li"]).insert(db.Box(x - half, y0 + end, x + half, y1 - end))
    return outer


def draw_row(cell, layers, left, right, centre_y, kind):
    """Tap row across a ring's hole, abutting both sides, contacted up to met1; returns its box."""
    half_width = WIDTH // 2
    box = (left, centre_y - half_width, right, centre_y + half_width)
    cell.shapes(layers["tap"]).insert(db.Box(*box))
    implant = RULES["nsd.5a"] if kind == "n" else RULES["psd.5a"]
    cell.shapes(layers["nsdm" if kind == "n" else "psdm"]).insert(
        db.Box(left - implant, box[1] - implant, right + implant, box[3] + implant))

    # contacts clear of the ring's own contact columns at both ends
    size = RULES["licon.1"]
    half = size // 2
    margin = WIDTH // 2 + RULES["ct.2"]
    for via_layer, pitch in (("licon", size + RULES["licon.2"]), ("mcon", size + RULES["ct.2"])):
        for x in _contact_positions(left + margin, right - margin, size, pitch):
            cell.shapes(layers[via_layer]).insert(db.Box(x, centre_y - half, x + size, centre_y + half))

    # li runs into the ring's li columns, met1 over the whole tap
    cell.shapes(layers["li"]).insert(db.Box(left - half_width - half, centre_y - half,
                                            right + half_width + half, centre_y + half))
    cell.shapes(layers["met1"]).insert(db.Box(left, box[1], right, box[3]))
    return box
