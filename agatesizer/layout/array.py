"""Array compiler: common-centroid placement of unit devices, their routing and ring."""

import math

from klayout import db

from .cells import nfet_g5v0d10v5, pfet_g5v0d10v5, tap_ring
from .rules import RULES

UNIT_CELLS = {"pfet_g5v0d10v5": pfet_g5v0d10v5, "nfet_g5v0d10v5": nfet_g5v0d10v5}


class PatternError(ValueError):
    pass


class LatchUpError(PatternError):
    pass


def pattern(counts, rows):
    """Place groups on a grid of `rows` rows so that every group's centroid is the grid's centre.

    `counts` is a list of (name, units). Positions are paired through the
    centre, (r, c) with (rows-1-r, columns-1-c), and each group takes whole
    pairs. Pairs are handed out from the centre outwards in proportion to the
    groups' sizes, so that every group is spread over the array. Positions
    left over are None and become dummies.
    """
    if rows < 1:
        raise PatternError(f"rows must be at least 1, got {rows}")
    names = [name for name, _ in counts]
    if len(set(names)) != len(names):
        raise PatternError("group names repeat: " + ", ".join(names))
    for name, units in counts:
        if not isinstance(units, int) or units < 2:
            raise PatternError(f"group {name}: needs an even count of at least 2 units, got {units}")
        if units % 2:
            raise PatternError(f"group {name}: odd unit count {units} cannot be centred; "
                               "use an even count")
    total = sum(units for _, units in counts)
    columns = math.ceil(total / rows)
    if (rows * columns) % 2 and rows * columns - 1 < total:
        columns += 1

    # pairs through the centre, nearest first
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for r in range(rows):
        for c in range(columns):
            partner = (rows - 1 - r, columns - 1 - c)
            if (r, c) < partner:
                distance = (r - centre[0]) ** 2 + (c - centre[1]) ** 2
                pairs.append((distance, (r, c), partner))
    pairs.sort()

    # proportional hand-out: the group furthest behind its share goes next, and
    # of groups equally far behind, the one whose nearest unit is furthest away,
    # so that equal groups alternate instead of filling half a row each
    wanted = {name: units // 2 for name, units in counts}
    given = {name: 0 for name in wanted}
    placed = {name: [] for name in wanted}
    grid = [[None] * columns for _ in range(rows)]

    def rank(name, site):
        if given[name] >= wanted[name]:
            return (math.inf, 0, 0)
        nearest = min((math.dist(site, other) for other in placed[name]), default=math.inf)
        return ((given[name] + 0.5) / wanted[name], -nearest, names.index(name))

    for _, first, second in pairs[:total // 2]:
        name = min(wanted, key=lambda candidate: rank(candidate, first))
        given[name] += 1
        placed[name] += [first, second]
        grid[first[0]][first[1]] = name
        grid[second[0]][second[1]] = name
    return grid


def centroid_offsets(grid):
    """Each group's centroid minus the grid's centre, in unit pitches (row, column)."""
    rows, columns = len(grid), len(grid[0])
    sums = {}
    for r, row in enumerate(grid):
        for c, name in enumerate(row):
            if name is None:
                continue
            count, row_sum, column_sum = sums.get(name, (0, 0, 0))
            sums[name] = (count + 1, row_sum + r, column_sum + c)
    return {name: (row_sum / count - (rows - 1) / 2, column_sum / count - (columns - 1) / 2)
            for name, (count, row_sum, column_sum) in sums.items()}


# vertical layout of one row, nm from the bottom of its diffusion
TRACK_HEIGHT = RULES["via.1a"] + 2 * 70
TRACK_PITCH = TRACK_HEIGHT + 2 * RULES["m2.2"]
DRAIN_GAP = 300
GATE_GAP = 600
STRAP_HEIGHT = 500
TRUNK_WIDTH = RULES["via2.1a"] + 2 * RULES["m3.4"]
TRUNK_PITCH = TRUNK_WIDTH + RULES["m3.2"]
RING_MARGIN = 500
assert RING_MARGIN >= max(RULES["difftap.15b"], RULES["m1.2"])


def latch_up_distance(box, hole):
    """Largest distance from a point of `box` to the nearest side of the tap hole round it.

    The hole is bounded by the ring's sides and by the tap rows or ring sides
    above and below. The distance to the nearest side is min(x - left,
    right - x, y - bottom, top - y). Its x and y parts are independent, so the
    worst point takes each coordinate as near the hole's centre line as the box
    allows.
    """
    x0, y0, x1, y1 = box
    left, bottom, right, top = hole
    x = min(max((left + right) / 2, x0), x1)
    y = min(max((bottom + top) / 2, y0), y1)
    return min(x - left, right - x, y - bottom, top - y)


def _box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))


def _via1(cell, layers, x, y):
    half = RULES["via.1a"] // 2
    _box(cell, layers["via"], x - half, y - half, x + half, y + half)


def _via2(cell, layers, x, y):
    half = RULES["via2.1a"] // 2
    _box(cell, layers["via2"], x - half, y - half, x + half, y + half)
    pad = half + RULES["m3.4"]
    _box(cell, layers["met3"], x - pad, y - pad, x + pad, y + pad)


def compile_array(cell, layers, array, origin=(0, 0)):
    """Draw `array` (a block.Array) into `cell`; returns its placement record, net shapes and ring box."""
    # the source straps run onto the ring and the tap rows, so source and body are one net
    if array.source != array.body:
        raise PatternError(f"array {array.name}: source {array.source} and body {array.body} differ, and the "
                           "compiler ties the source straps to the ring")
    unit = UNIT_CELLS[array.device]
    geometry = unit.UnitGeometry(finger=round(array.finger_width * 1000), length=round(array.length * 1000))
    grid = pattern([(group.name, group.units) for group in array.groups], array.rows)
    by_name = {group.name: group for group in array.groups}

    # dummy column at each row end, dummy row top and bottom of a multi-row array
    columns = len(grid[0]) + 2
    physical = [[None] * columns] if array.rows > 1 else []
    physical += [[None] + row + [None] for row in grid]
    physical += [[None] * columns] if array.rows > 1 else []

    drain_nets = sorted({group.drain for group in array.groups})
    gate_nets = sorted({group.gate for group in array.groups})
    x_origin, y_origin = origin
    finger = geometry.finger

    def row_height(row):
        active = any(name is not None for name in row)
        below = DRAIN_GAP + len(drain_nets) * TRACK_PITCH if active else DRAIN_GAP
        above = GATE_GAP + len(gate_nets) * TRACK_PITCH + STRAP_HEIGHT if active else GATE_GAP + STRAP_HEIGHT
        return below, above

    # a met3 trunk joins the tracks of a net that has more than one
    active_rows = sum(any(name is not None for name in row) for row in physical)
    all_nets = set(drain_nets) | set(gate_nets)
    trunk_nets = sorted(all_nets if active_rows > 1 else set(drain_nets) & set(gate_nets))
    row_left = x_origin - geometry.sd // 2
    trunk_x = {net: row_left - RING_MARGIN - (index + 1) * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    row_right = x_origin + columns * geometry.pitch + geometry.sd // 2

    units, dummies, tracks = [], [], {}
    strap_boxes, diffusion_boxes = [], []
    y = y_origin
    for r, row in enumerate(physical):
        below, above = row_height(row)
        base = y + below
        active = any(name is not None for name in row)
        drain_track_y = {net: base - DRAIN_GAP - index * TRACK_PITCH - TRACK_HEIGHT // 2
                         for index, net in enumerate(drain_nets)}
        gate_track_y = {net: base + finger + GATE_GAP + index * TRACK_PITCH + TRACK_HEIGHT // 2
                        for index, net in enumerate(gate_nets)}
        strap_bottom = base + finger + (GATE_GAP + len(gate_nets) * TRACK_PITCH if active else GATE_GAP)

        # met1 source strap across the row, out to the ring
        strap_boxes.append((strap_bottom, strap_bottom + STRAP_HEIGHT))
        diffusion_boxes.append((row_left, base, row_right, base + finger))

        for c, name in enumerate(row):
            x = x_origin + c * geometry.pitch
            extents = unit.draw(cell, layers, geometry, x, base, dummy=name is None)
            centre = (x + geometry.drain_x, base + finger // 2)
            record = {"row": r, "column": c, "centre": [centre[0] / 1000, centre[1] / 1000]}
            for side in ("source_left", "source_right"):
                x0, y0, x1, _ = extents[side]
                _box(cell, layers["met1"], x0, y0, x1, strap_bottom)
            gx0, gy0, gx1, gy1 = extents["gate"]
            dx0, dy0, dx1, dy1 = extents["drain"]
            if name is None:
                dummies.append(record)
                _box(cell, layers["met1"], gx0, gy0, gx1, strap_bottom)
                _box(cell, layers["met1"], dx0, dy0, dx1, dy1)
                continue
            group = by_name[name]
            units.append(dict(record, group=name))

            # gate pad up to its track, drain strap down to its track
            track = gate_track_y[group.gate]
            _box(cell, layers["met1"], gx0, gy0, gx1, track + TRACK_HEIGHT // 2)
            _via1(cell, layers, centre[0], track)
            track = drain_track_y[group.drain]
            _box(cell, layers["met1"], dx0, track - TRACK_HEIGHT // 2, dx1, dy1)
            _via1(cell, layers, centre[0], track)

        if active:
            for net, track in list(drain_track_y.items()) + list(gate_track_y.items()):
                tracks.setdefault(net, []).append(track)
        y = base + finger + above

    top = y

    # met2 tracks from the trunk to the last unit, joined by met3 trunks
    last_x = x_origin + (columns - 1) * geometry.pitch + geometry.drain_x + geometry.strap_width
    half = TRACK_HEIGHT // 2
    net_shapes = {}
    for net, ys in sorted(tracks.items()):
        if net not in trunk_x:
            start = row_left - RING_MARGIN
            _box(cell, layers["met2"], start, ys[0] - half, last_x, ys[0] + half)
            net_shapes[net] = ("met2", (start + half, ys[0]))
            continue
        xt = trunk_x[net]
        # the track runs past the via2 so that two adjacent edges enclose it by via2.5
        start = xt - RULES["via2.1a"] // 2 - RULES["via2.5"]
        for track in ys:
            _box(cell, layers["met2"], start, track - half, last_x, track + half)
            _via2(cell, layers, xt, track)
        _box(cell, layers["met3"], xt - TRUNK_WIDTH // 2, min(ys) - TRUNK_WIDTH // 2,
             xt + TRUNK_WIDTH // 2, max(ys) + TRUNK_WIDTH // 2)
        net_shapes[net] = ("met3", (xt, (min(ys) + max(ys)) // 2))

    # implant over the rows
    implant = RULES["psd.5a"] if unit.IMPLANT == "psdm" else RULES["nsd.5a"]
    for x0, y0, x1, y1 in diffusion_boxes:
        _box(cell, layers[unit.IMPLANT], x0 - implant, y0 - implant, x1 + implant, y1 + implant)

    # ring, and a tap row under every strap between rows; the straps carry the source, which is the body
    left = min(list(trunk_x.values()) + [row_left]) - TRUNK_WIDTH // 2 - RING_MARGIN
    inner = (left, y_origin - RING_MARGIN, row_right + RING_MARGIN, top + RING_MARGIN)
    for bottom, top_edge in strap_boxes:
        _box(cell, layers["met1"], inner[0], bottom, inner[2], top_edge)
    tap_rows = [tap_ring.draw_row(cell, layers, inner[0], inner[2], (bottom + top_edge) // 2, unit.TAP)
                for bottom, top_edge in strap_boxes[:-1]]
    outer = tap_ring.draw(cell, layers, inner, unit.TAP)
    if unit.WELL:
        well = RULES["difftap.19"]
        _box(cell, layers[unit.WELL], outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
    net_shapes[array.body] = ("met1", ((outer[0] + outer[2]) // 2, outer[1] + tap_ring.WIDTH // 2))

    # latch-up: every diffusion point within reach of a tap, in the hole between the taps round its row
    reach = RULES[unit.LATCH_UP]
    for box in diffusion_boxes:
        below = max([inner[1]] + [tap[3] for tap in tap_rows if tap[3] <= box[1]])
        above = min([inner[3]] + [tap[1] for tap in tap_rows if tap[1] >= box[3]])
        worst = latch_up_distance(box, (inner[0], below, inner[2], above))
        if worst > reach:
            raise LatchUpError(f"array {array.name}: diffusion lies {worst / 1000:.3f} um from the nearest tap, "
                               f"over the {reach / 1000:g} um of {unit.LATCH_UP}; use shorter fingers")

    # centre of the grid of group units, which the pattern makes every centroid
    centre = [(min(u["centre"][axis] for u in units) + max(u["centre"][axis] for u in units)) / 2
              for axis in (0, 1)]
    placement = {
        "name": array.name,
        "device": array.device,
        "rows": len(physical),
        "columns": columns,
        "pitch_um": geometry.pitch / 1000,
        "centre": [round(value, 4) for value in centre],
        "groups": {group.name: {"units": group.units, "drain": group.drain, "gate": group.gate}
                   for group in array.groups},
        "units": units,
        "dummies": dummies,
        "tap_rows": [[value / 1000 for value in box] for box in tap_rows],
        "ring": {"kind": unit.TAP, "net": array.body,
                 "outline": [outer[0] / 1000, outer[1] / 1000, outer[2] / 1000, outer[3] / 1000]},
    }
    return placement, net_shapes, outer
