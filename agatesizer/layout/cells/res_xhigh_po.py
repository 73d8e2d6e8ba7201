"""Precision poly resistor (res_xhigh_po): a uhrpoly body between two slotted xpc heads, along x."""

import math
from pathlib import Path

from klayout import db

from ...tables import XHIGH_PO_WIDTHS
from ..rules import LAYERS, RULES
from . import tap_ring
from .pfet_g5v0d10v5 import UnitSizeError, _contact_positions

KIT_WIDTHS = tuple(round(width * 1000) for width in XHIGH_PO_WIDTHS)

# Magic reads a head as the poly outside POLYRES grown back by the slot border,
# and extracts l as the body plus that border at both ends (l=l+0.16), which is
# the slot-to-slot distance. We draw that distance to the sized length so the
# extracted device carries the L the sizing simulated.
OVERLAP = RULES["licon.8a"]
HEAD = OVERLAP + RULES["licon.1c"] + RULES["licon.8a"]
MIN_LENGTH = max(RULES["P+ poly.1a"] + 2 * OVERLAP, RULES["licon.2b"])


def _nm(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return round(value * 1000) if abs(value * 1000 - round(value * 1000)) < 1e-6 else None


def geometry(width, length):
    """Width and slot-to-slot length in nm from um, refused unless the kit and the rules allow them."""
    width_nm = _nm(width)
    if width_nm not in KIT_WIDTHS:
        raise UnitSizeError("width", f"width of {width!r} um is not a res_xhigh_po kit width "
                                     f"({', '.join(f'{value:g}' for value in XHIGH_PO_WIDTHS)} um)")
    length_nm = _nm(length)
    if length_nm is None or length_nm % 5:
        raise UnitSizeError("length", f"length of {length!r} um is not on the 5 nm grid")
    if length_nm < MIN_LENGTH:
        raise UnitSizeError("length", f"length of {length:g} um: the rules need at least {MIN_LENGTH / 1000:g} um "
                                      "between the contact slots (P+ poly.1a on the body)")
    return width_nm, length_nm


def _box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))


def draw(cell, layers, width, length, x0=0, y0=0):
    """Draw one resistor with its poly's lower-left corner at (x0, y0); returns the poly box and both ends' met1."""
    width_nm, length_nm = geometry(width, length)
    body = length_nm - 2 * OVERLAP
    x1 = x0 + 2 * HEAD + body
    y1 = y0 + width_nm

    # poly, marker and implants
    _box(cell, layers["poly"], x0, y0, x1, y1)
    _box(cell, layers["poly_res"], x0 + HEAD - OVERLAP, y0, x1 - HEAD + OVERLAP, y1)
    for name, grow in (("npc", RULES["rpm.5"]), ("psdm", RULES["rpm.4"])):
        _box(cell, layers[name], x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    urpm_x = max(x1 - x0 + 2 * RULES["rpm.3"], RULES["urpm.1a"])
    urpm_y = max(width_nm + 2 * RULES["rpm.3"], RULES["urpm.1a"])
    left = x0 + (x1 - x0 - urpm_x) // 2
    bottom = y0 + (width_nm - urpm_y) // 2
    _box(cell, layers["urpm"], left, bottom, left + urpm_x, bottom + urpm_y)

    # slots across the width, long edge along the current
    slot = RULES["licon.1b"]
    slot_ys = _contact_positions(y0 + RULES["licon.8a"], y1 - RULES["licon.8a"], slot,
                                 slot + RULES["licon.2c"])
    ends = []
    for slot_x in (x0 + RULES["licon.8a"], x1 - RULES["licon.8a"] - RULES["licon.1c"]):
        for y in slot_ys:
            _box(cell, layers["licon"], slot_x, y, slot_x + RULES["licon.1c"], y + slot)

        # li over the slots, mcon grid up to met1
        pad = RULES["li.5"]
        li = (slot_x - pad, slot_ys[0] - pad, slot_x + RULES["licon.1c"] + pad, slot_ys[-1] + slot + pad)
        _box(cell, layers["li"], *li)
        size, pitch = RULES["ct.1"], RULES["ct.1"] + RULES["ct.2"]
        mcon_xs = _contact_positions(li[0], li[2], size, pitch)
        mcon_ys = _contact_positions(li[1], li[3], size, pitch)
        for x in mcon_xs:
            for y in mcon_ys:
                _box(cell, layers["mcon"], x, y, x + size, y + size)
        margin = RULES["m1.5"]
        metal = (mcon_xs[0] - margin, mcon_ys[0] - margin, mcon_xs[-1] + size + margin, mcon_ys[-1] + size + margin)
        _box(cell, layers["met1"], *metal)
        ends.append(metal)
    return (x0, y0, x1, y1), ends


def compile_resistor(cell, layers, resistor, ring_net="VSS", origin=(0, 0)):
    """Draw `resistor` (a block.Resistor) and its p+ ring; returns its placement, net shapes and ring box."""
    width_nm, length_nm = geometry(resistor.width, resistor.length)
    (x0, y0, x1, y1), ends = draw(cell, layers, resistor.width, resistor.length, *origin)

    # ring at poly.9 from the poly, psdm over the inside
    # The inside is filled because the resistor's own psdm would end closer
    # than psdm.1 allows to the ring's.
    gap = RULES["poly.9"]
    inner = (x0 - gap, y0 - gap, x1 + gap, y1 + gap)
    _box(cell, layers["psdm"], *inner)
    outer = tap_ring.draw(cell, layers, inner, "p")

    net_shapes = {}
    for net, (mx0, my0, mx1, my1) in zip(resistor.ends, ends):
        net_shapes[net] = ("met1", ((mx0 + mx1) // 2, (my0 + my1) // 2))
    net_shapes[ring_net] = ("met1", ((outer[0] + outer[2]) // 2, outer[1] + tap_ring.WIDTH // 2))

    placement = {
        "name": resistor.name,
        "device": "res_xhigh_po",
        "width_um": width_nm / 1000,
        "length_um": length_nm / 1000,
        "ends": list(resistor.ends),
        "ring": {"kind": "p", "net": ring_net, "outline": [value / 1000 for value in outer]},
    }
    return placement, net_shapes, outer


def drawn_body(path_or_layout, cell_name):
    """The w and l (um) Magic extracts from the drawn layers of `cell_name`, for its one res_xhigh_po body."""
    if isinstance(path_or_layout, db.Layout):
        layout = path_or_layout
    else:
        path = Path(path_or_layout)
        if not path.is_file():
            raise ValueError(f"{path}: no such GDS file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise ValueError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell_name):
        raise ValueError(f"cell {cell_name} is not in the layout")
    cell = layout.cell(cell_name)
    scale = layout.dbu * 1000

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).transformed(db.ICplxTrans(scale)).merged()

    # Magic's cifinput: the head is poly in urpm outside POLYRES, grown back by the slot border
    poly, marker, urpm, npc = region("poly"), region("poly_res"), region("urpm"), region("npc")
    heads = ((poly & urpm) - marker).sized(RULES["licon.8a"]) & poly
    bodies = ((urpm & marker & poly & npc) - heads).merged()
    if bodies.count() != 1:
        raise ValueError(f"cell {cell_name}: {bodies.count()} res_xhigh_po bodies found, expected exactly one")
    body = next(iter(bodies.each()))
    ends = [head.bbox() for head in heads.interacting(bodies).each()]
    if len(ends) != 2 or not body.is_box():
        raise ValueError(f"cell {cell_name}: the res_xhigh_po body is not a rectangle between two heads")
    box = body.bbox()
    along_x = all(end.right <= box.left or end.left >= box.right for end in ends)
    length, width = (box.width(), box.height()) if along_x else (box.height(), box.width())
    return width / 1000, (length + 2 * OVERLAP) / 1000


def compare_body(drawn, sized_rc):
    """Faults, one line each, between a drawn (w, l) in um and sized.json's rc table."""
    faults = []
    for value, key in zip(drawn, ("width_um", "length_um")):
        if abs(value - sized_rc[key]) > 0.0005:
            faults.append(f"rc.{key}: drawn {value:g} um, sized {sized_rc[key]:g} um")
    return faults
