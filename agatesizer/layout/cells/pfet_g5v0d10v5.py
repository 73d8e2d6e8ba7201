"""Thick-oxide pFET unit: two gate fingers around a shared drain, sources at both ends.

Units abut on their sources, so a row of units is one diffusion strip. The gate
contact sits above the drain, the drain strap leaves downwards and the source
straps leave upwards.
"""

from dataclasses import dataclass

from klayout import db

from ...limits import LENGTH_UM
from ..rules import RULES, snap

IMPLANT = "psdm"
WELL = "nwell"
TAP = "n"
LATCH_UP = "LU.3"
MIN_LENGTH = round(LENGTH_UM[0] * 1000)


class UnitSizeError(ValueError):
    def __init__(self, dimension, message):
        super().__init__(message)
        self.dimension = dimension


def _contact_positions(low, high, size, pitch):
    """Bottom edges of contacts spread evenly over [low, high]."""
    count = max(1, (high - low - size) // pitch + 1)
    span = (count - 1) * pitch + size
    start = low + (high - low - span) // 2
    start -= start % 5
    return [start + index * pitch for index in range(count)]


@dataclass(frozen=True)
class UnitGeometry:
    """Dimensions of one unit in nm, origin at the centre of its left source."""
    finger: int
    length: int

    def __post_init__(self):
        if self.finger < RULES["difftap.14"] or self.finger % 5:
            raise UnitSizeError("finger", f"finger of {self.finger} nm: it must be at least {RULES['difftap.14']} nm "
                                          "(difftap.14) and on the 5 nm grid")
        if self.length < MIN_LENGTH or self.length % 5:
            raise UnitSizeError("length", f"length of {self.length} nm: it must be at least the device's "
                                          f"{MIN_LENGTH} nm and on the 5 nm grid")

    @property
    def sd(self):
        # contact plus its gate spacing on both sides
        return snap(RULES["licon.1"] + 2 * max(RULES["licon.11"], RULES["licon.5c"]))

    @property
    def junction(self):
        """Area (nm^2) and perimeter (nm) of one finger's drain junction, and of its source junction.

        Every drain and source strip is sd wide and shared by two fingers: the drain by the unit's two,
        a source by this unit's finger and its neighbour's (a dummy's at a row end). Each finger takes
        half of the strip's area and half of its whole perimeter, gate edges included, as Magic's
        extraction gives them.
        """
        return self.sd * self.finger // 2, self.finger + self.sd

    @property
    def pitch(self):
        return 2 * (self.sd + self.length)

    @property
    def drain_x(self):
        return self.pitch // 2

    @property
    def gates(self):
        first = self.sd // 2
        second = self.pitch // 2 + self.sd // 2
        return ((first, first + self.length), (second, second + self.length))

    @property
    def strap_width(self):
        # met1 over a contact column, wide enough to take a via
        return RULES["via.1a"] + 2 * RULES["via.5a"]

    @property
    def endcap(self):
        return RULES["poly.8"] + 20

    # gate head: bar over the drain carrying the poly contacts
    @property
    def head(self):
        licon_bottom = self.finger + RULES["licon.9"]
        bar_bottom = licon_bottom - RULES["licon.8a"]
        bar_top = licon_bottom + RULES["licon.1"] + RULES["licon.8a"]
        return bar_bottom, licon_bottom, bar_top

    @property
    def gate_pad_bottom(self):
        return self.head[1] - RULES["m1.4"]


def _box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


def contact_column(cell, layers, x_centre, low, high):
    """licon, li and mcon column over diffusion between low and high (nm); returns the met1 extent."""
    half = RULES["licon.1"] // 2
    licon_ys = _contact_positions(low + RULES["licon.5c"], high - RULES["licon.5c"],
                                  RULES["licon.1"], RULES["licon.1"] + RULES["licon.2"])
    for y in licon_ys:
        cell.shapes(layers["licon"]).insert(_box(x_centre - half, y, x_centre + half, y + RULES["licon.1"]))
    li_low = licon_ys[0] - RULES["li.5"]
    li_high = licon_ys[-1] + RULES["licon.1"] + RULES["li.5"]
    cell.shapes(layers["li"]).insert(_box(x_centre - half, li_low, x_centre + half, li_high))

    # mcons stop short of the top to keep met1 clear of the gate pad above
    mcon_ys = _contact_positions(li_low, li_high - RULES["m1.5"], RULES["ct.1"], RULES["ct.1"] + RULES["ct.2"])
    for y in mcon_ys:
        cell.shapes(layers["mcon"]).insert(_box(x_centre - half, y, x_centre + half, y + RULES["ct.1"]))
    return mcon_ys[0] - RULES["m1.5"], mcon_ys[-1] + RULES["ct.1"] + RULES["m1.5"]


def draw(cell, layers, geometry, x0, y0, dummy=False):
    """Draw one unit at (x0, y0); returns the met1 extents of its drain, sources and gate pad."""
    g = geometry
    half_sd = g.sd // 2

    # diffusion, including half of each end source
    cell.shapes(layers["diff"]).insert(_box(x0 - half_sd, y0, x0 + g.pitch + half_sd, y0 + g.finger))

    # gate fingers and head bar
    bar_bottom, licon_bottom, bar_top = g.head
    for left, right in g.gates:
        cell.shapes(layers["poly"]).insert(_box(x0 + left, y0 - g.endcap, x0 + right, y0 + bar_top))
    first, second = g.gates
    cell.shapes(layers["poly"]).insert(_box(x0 + first[0], y0 + bar_bottom, x0 + second[1], y0 + bar_top))

    # poly contacts over each finger, npc around them
    half = RULES["licon.1"] // 2
    centres = [(left + right) // 2 for left, right in g.gates]
    for centre in centres:
        cell.shapes(layers["licon"]).insert(
            _box(x0 + centre - half, y0 + licon_bottom, x0 + centre + half, y0 + licon_bottom + RULES["licon.1"]))
    npc = RULES["npc.enclosure"]
    cell.shapes(layers["npc"]).insert(_box(x0 + centres[0] - half - npc, y0 + licon_bottom - npc,
                                           x0 + centres[1] + half + npc, y0 + licon_bottom + RULES["licon.1"] + npc))
    cell.shapes(layers["li"]).insert(_box(x0 + centres[0] - half - RULES["li.5"], y0 + licon_bottom,
                                          x0 + centres[1] + half + RULES["li.5"], y0 + licon_bottom + RULES["licon.1"]))
    cell.shapes(layers["mcon"]).insert(_box(x0 + g.drain_x - half, y0 + licon_bottom,
                                            x0 + g.drain_x + half, y0 + licon_bottom + RULES["ct.1"]))

    # source and drain contact columns
    strap_half = g.strap_width // 2
    extents = {}
    for name, x in (("source_left", 0), ("drain", g.drain_x), ("source_right", g.pitch)):
        low, high = contact_column(cell, layers, x0 + x, y0, y0 + g.finger)
        extents[name] = (x0 + x - strap_half, low, x0 + x + strap_half, high)

    # gate pad on met1 above the drain; a dummy's pad also takes its drain
    pad = (x0 + g.drain_x - strap_half, y0 + g.gate_pad_bottom,
           x0 + g.drain_x + strap_half, y0 + licon_bottom + RULES["ct.1"] + RULES["m1.5"])
    extents["gate"] = pad
    if dummy:
        extents["drain"] = (extents["drain"][0], extents["drain"][1], extents["drain"][2], pad[3])
    return extents
