"""Sizing engine for the two-stage Miller op-amp.

Every candidate is solved for its operating point from the device tables at
every point of the design (corner, supply, temperature), with the bank's real
currents at their own VSD, and its figures come from the closed-form equations.
A coordinate search over whole units, lengths and ratios keeps the candidate
that holds every row with its guard at the least quiescent current.
"""

import math
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import equations, tables
from .design import CORNER_KEYS, NAME, TARGETS, shown_key
from .limits import (AREA_UM2, BANK_UNIT_CURRENT, BANK_UNITS_LIMIT, CORNERS_LIMIT, FINGER_UM, GRID_UM, LENGTH_UM,
                     LIMITS, LOAD_F, SUPPLY_V, TEMPERATURE_C)
from .tables import TableError

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
FINGER = tables.REFERENCE_WIDTH  # um, two fingers a unit
UNIT_WIDTH = 2 * FINGER
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

BANK_LENGTH = 0.5
DRIVER_LENGTH = 0.5

# Cc in square MIM units of about 0.13 pF, a few percent of Cc
MIM_SIDE = 8.0
RC_WIDTHS = tables.XHIGH_PO_WIDTHS
RC_LENGTH_RANGE = (2.0, 100.0)  # um

SEARCH_PASSES = 40
# steps of one bank unit down in current, and passes that may repair each
DESCENT_STEPS = 40
REPAIR_PASSES = 6

# Rc from 1/gm11 to the value whose zero cancels p2, in this many steps, then this many thirds cut away
# around the best step
RC_STEPS = 8
RC_REFINEMENTS = 8
# the margin is searched at this many worst points, and the rest are checked after each of at most
# COMPENSATION_ROUNDS rounds
ACTIVE_POINTS = 3
COMPENSATION_ROUNDS = 4

# quiescent currents this close count as equal, and margins past this many guards no longer rank
IQ_STEP_UA = 1.0
TIE_MARGIN = 2.0

# worker processes of the search; each holds a forked copy of the tables' 730 MB, mostly shared
WORKERS_LIMIT = 64

# wiring and well capacitance to ground on each node of the loop, before the top cell is drawn. The core
# cells' own extraction of 2026-12-26 gave 58 fF on N1, 82 fF on OUT, 69 fF on D1 and 311 fF on TAIL (the
# pair's n-well), and the routes between the cells come on top. X is the met4 stub from Rc to the plates.
ROUTES = {"N1": 100e-15, "OUT": 120e-15, "D1": 80e-15, "TAIL": 350e-15, "X": 10e-15}

# the MIM array's plates to VSS beside Cc, per unit and for the array: a line fitted to miller_cc's own
# extraction at 11 counts from 2 to 40 units of 8 um (signoff extract, 2026-12-26), raised to lie on or above
# every one of them. Partial rows scatter OUT by 2.5 fF about the line. Magic also puts 1.9 fF a unit from
# OUT to X, which we leave out because it only adds to Cc.
MIM_PLATES = {"OUT": (1.335e-15, 6.9e-15), "X": (0.313e-15, 0.52e-15)}

# The phase-margin floor holds with every estimate raised by half, until the top cell is back-annotated.
# At the cold end Rc's pole with N1 and X moves towards the crossover, and a guard in degrees covered
# only about a fifth more capacitance there.
PARASITIC_BUDGET = 1.5

# margins the engine keeps from each limit, for the error of its predictions
# against transistor-level ngspice and for what extraction adds
GUARD = {
    "dc_gain": 0.3,              # dB, ten times the largest gain error against a transistor-level run (0.02 dB)
    "unity_gain_freq": 0.10,     # of the limit, for wiring capacitance on N1 and OUT
    "phase_margin": 3.0,         # deg, the unit it ranks in; its floor is the limit at the parasitic budget
    "output_swing": 0.015,       # V, the engine's window read 2 to 9 mV narrow, and 100 ohm in m5 or m6 takes 8 mV
    "quiescent_current": 0.05,   # of the limit
    "offset_sigma": 0.10,        # of the limit
    "offset_systematic": 0.1,    # mV, the first cut agreed with the servo to 0.4 uV
    "tail_headroom": 0.05,       # V
}


def wiring(cc_units, scale=1.0):
    """Capacitance to VSS on each node of the loop for a MIM array of cc_units, every part times scale."""
    found = dict(ROUTES)
    for net, (per_unit, array) in MIM_PLATES.items():
        found[net] += per_unit * cc_units + array
    return {net: scale * value for net, value in found.items()}


class SizingError(Exception):
    """A design the tables or the limits cannot serve; the message names the key."""


@dataclass(frozen=True)
class Choice:
    m_diff: int
    m_inv: int
    pair_length: float
    pair_units: int
    load_length: float
    load_units: int
    driver_units: int


FIRST_CUT = Choice(m_diff=3, m_inv=8, pair_length=1.0, pair_units=8, load_length=2.0, load_units=2, driver_units=6)


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V {self.temp:g} C"


def _binding_points(design):
    return [Point(c.name, c.process, c.res, c.cap, vdd, temp)
            for c in design.corners for vdd in design.supply for temp in design.temperature]


def _own_points(design, names):
    return [Point(c.name, c.process, c.res, c.cap, c.vdd, c.temp) for c in design.corners if c.name in names]


# operating point

class Operating:
    """Bias and small-signal values of one candidate at one point."""

    def __init__(self, choice, point, library, bank_reference, ibias):
        self.choice, self.point = choice, point
        self.n = library.device(NFET, point.process, point.temp)
        self.p = library.device(PFET, point.process, point.temp)
        vdd = point.vdd
        self.vout = vdd / 2
        vcm = vdd / 2
        self.w1 = choice.pair_units * UNIT_WIDTH
        self.w3 = choice.load_units * UNIT_WIDTH
        self.w6 = choice.driver_units * UNIT_WIDTH
        self.w5 = bank_reference * choice.m_inv * UNIT_WIDTH
        self.w7 = bank_reference * choice.m_diff * UNIT_WIDTH
        self.ibias = ibias

        # bank diode
        self.vsg8 = self.p.diode(BANK_LENGTH, ibias / (bank_reference * UNIT_WIDTH))

        # tail node: m7 at its own VSD against the pair's VSG
        self.tail = tables.solve(lambda tail: tail - vcm - self._pair_vsg(tail), vcm, vdd - tables.VDS_BOTTOM)
        self.i7 = self._tail_current(self.tail)

        # output stage at mid-supply
        self.i5 = self.w5 * self.p.point(BANK_LENGTH, self.vsg8, vdd - self.vout).id_w
        self.vgs6 = self.n.vgs_for_current(DRIVER_LENGTH, self.i5 / self.w6, self.vout)

        # first stage with m4 held at VGS6 by the driver's gate
        half = self.i7 / 2
        self.vgs3 = self.n.diode(choice.load_length, half / self.w3)
        ratio = (self.n.point(choice.load_length, self.vgs3, self.vgs6).id_w
                 / self.n.point(choice.load_length, self.vgs3, self.vgs3).id_w)
        self.i1 = self.i7 / (1 + ratio)
        self.i2 = self.i7 - self.i1
        self.vgs3 = self.n.diode(choice.load_length, self.i1 / self.w3)
        vsd1 = self.tail - self.vgs3
        vsd2 = self.tail - self.vgs6
        self.vsg1 = self.p.vgs_for_current(choice.pair_length, self.i1 / self.w1, vsd1)
        self.vsg2 = self.p.vgs_for_current(choice.pair_length, self.i2 / self.w1, vsd2)

        m1 = self.p.point(choice.pair_length, self.vsg1, vsd1)
        m2 = self.p.point(choice.pair_length, self.vsg2, vsd2)
        m3 = self.n.point(choice.load_length, self.vgs3, self.vgs3)
        m4 = self.n.point(choice.load_length, self.vgs3, self.vgs6)
        m5 = self.p.point(BANK_LENGTH, self.vsg8, vdd - self.vout)
        m6 = self.n.point(DRIVER_LENGTH, self.vgs6, self.vout)
        self.devices = {"m1": m1, "m2": m2, "m3": m3, "m4": m4, "m5": m5, "m6": m6}

        self.gm1 = 0.5 * (m1.gm_w + m2.gm_w) * self.w1
        self.gds1 = m2.gds_w * self.w1
        self.gm3 = m3.gm_w * self.w3
        self.gds3 = m4.gds_w * self.w3
        self.gm11 = m6.gm_w * self.w6
        self.gds11 = m6.gds_w * self.w6
        self.gds12 = m5.gds_w * self.w5
        self.g1 = self.gds1 + self.gds3
        self.gl = self.gds11 + self.gds12

        # the devices' own node capacitances, without wiring; m6's gate-drain part bridges N1 and OUT beside Cc
        self.cgd6 = abs(m6.cgd_w) * self.w6
        self.c1 = m2.cdd_w * self.w1 + m4.cdd_w * self.w3 + m6.cgg_w * self.w6 - self.cgd6
        self.cout = m6.cdd_w * self.w6 - self.cgd6 + m5.cdd_w * self.w5
        self.follower = self._follower_terms(bank_reference)

    def mirror(self, wiring):
        """The mirror's pole in rad/s with the wiring on D1."""
        m1, m3, m4 = (self.devices[name] for name in ("m1", "m3", "m4"))
        return equations.mirror_pole(self.gm3, m3.cgg_w * self.w3, m4.cgg_w * self.w3,
                                     m1.cdd_w * self.w1 + wiring["D1"], m3.cdd_w * self.w3)

    def _follower_terms(self, bank_reference):
        """Small-signal terms of the follower loop beside Cc, Rc and CL (equations.follower_loop_gain)."""
        d = self.devices
        m1, m2, m3, m4, m5, m6 = (d[name] for name in ("m1", "m2", "m3", "m4", "m5", "m6"))
        w1, w3, w5, w6, w7 = self.w1, self.w3, self.w5, self.w6, self.w7
        w8 = bank_reference * UNIT_WIDTH
        m7 = self.p.point(BANK_LENGTH, self.vsg8, self.tail_headroom)
        m8 = self.p.point(BANK_LENGTH, self.vsg8, self.vsg8)
        tail_gate = w1 * (m1.cgg_w - m1.cdg_w)
        return {
            "gm1": m1.gm_w * w1, "gm2": m2.gm_w * w1, "g1": self.g1, "c1": self.c1,
            "gm11": self.gm11, "gl": self.gl, "gm3": self.gm3,
            "mirror_cap": w3 * (m3.cgg_w + m3.cdd_w - m3.cgd_w - m3.cdg_w) + w3 * m4.cgg_w + w1 * m1.cdd_w,
            "feed1": w1 * m1.cdg_w, "feed4": w3 * m4.cdg_w, "feed6": w6 * m6.cdg_w - self.cgd6,
            "tail_gate": tail_gate,
            "tail_cap": 2 * tail_gate + 2 * w1 * (m1.cdd_w - m1.cgd_w) + w7 * m7.cdd_w,
            "tail_g": w1 * (m1.gm_w + m2.gm_w + m1.gds_w + m2.gds_w) + w7 * m7.gds_w,
            "tail_feed": w1 * (m1.cdg_w - m1.cdd_w),
            "cgd5": w5 * m5.cgd_w, "gm5": w5 * m5.gm_w, "feed5": w5 * m5.cdg_w,
            "bank_g": w8 * (m8.gm_w + m8.gds_w),
            "bank_cap": w8 * (m8.cgg_w + m8.cdd_w - m8.cgd_w - m8.cdg_w) + w7 * m7.cgg_w + w5 * m5.cgg_w,
            "gate_load": w1 * (0.5 * m1.cgg_w + m1.cgd_w * (0.5 + self.gm1 / (2 * self.gm3))),
        }

    def _tail_current(self, tail):
        vsd7 = self.point.vdd - tail
        return self.w7 * self.p.point(BANK_LENGTH, self.vsg8, vsd7).id_w

    def _pair_vsg(self, tail):
        half = self._tail_current(tail) / 2
        vgs3 = self.n.diode(self.choice.load_length, half / self.w3)
        return self.p.vgs_for_current(self.choice.pair_length, half / self.w1, max(tail - vgs3, tables.VDS_BOTTOM))

    @property
    def offset(self):
        """V(INP) - V(INN) that brings OUT to mid-supply."""
        return self.vsg1 - self.vsg2

    @property
    def tail_headroom(self):
        return self.point.vdd - self.tail

    @property
    def quiescent_current(self):
        # supply current plus the Ibias input, as the specification counts it
        return self.ibias + self.i7 + self.i5 + self.ibias

    def stage_gain(self, vout):
        """First-stage times second-stage gain with OUT held at vout by the input."""
        vdd = self.point.vdd
        choice = self.choice
        i5 = self.w5 * self.p.point(BANK_LENGTH, self.vsg8, vdd - vout).id_w
        vgs6 = self.n.vgs_for_current(DRIVER_LENGTH, i5 / self.w6, vout)
        m6 = self.n.point(DRIVER_LENGTH, vgs6, vout)
        m5 = self.p.point(BANK_LENGTH, self.vsg8, vdd - vout)
        m2 = self.p.point(choice.pair_length, self.vsg2, max(self.tail - vgs6, tables.VDS_BOTTOM))
        m4 = self.n.point(choice.load_length, self.vgs3, vgs6)
        first = 0.5 * (self.gm1 / self.w1 + m2.gm_w) * self.w1 / (m2.gds_w * self.w1 + m4.gds_w * self.w3)
        second = m6.gm_w * self.w6 / (m6.gds_w * self.w6 + m5.gds_w * self.w5)
        return first * second

    def swing(self):
        """Output range where the gain stays within 6 dB of its mid-swing value.

        Steps of two table cells find the edge, one more lookup halves that step, and the edge is interpolated
        in the gain inside the last table cell.
        """
        vdd = self.point.vdd
        middle = self.stage_gain(self.vout)
        step = 2 * tables.VDS_STEP
        edges = []
        for direction in (-1, 1):
            inside, inside_gain = self.vout, middle
            while True:
                trial = inside + direction * step
                if not tables.VDS_BOTTOM <= trial <= vdd - tables.VDS_BOTTOM:
                    edges.append(inside)
                    break
                gain = self._gain_or_zero(trial)
                if gain >= middle / 2:
                    inside, inside_gain = trial, gain
                    continue
                half = inside + direction * step / 2
                half_gain = self._gain_or_zero(half)
                if half_gain >= middle / 2:
                    inside, inside_gain = half, half_gain
                else:
                    gain = half_gain
                fraction = (inside_gain - middle / 2) / (inside_gain - gain)
                edges.append(inside + direction * step / 2 * fraction)
                break
        return edges[0], edges[1]

    def _gain_or_zero(self, vout):
        # past the table's range the gain counts as collapsed
        try:
            return self.stage_gain(vout)
        except TableError:
            return 0.0


# passives

def rc_geometry(resistance, passives_hot):
    """Narrowest kit width whose length for this resistance lies in range."""
    for width in RC_WIDTHS:
        try:
            length = passives_hot.xhigh_po_length(width, resistance, "low")
        except TableError:
            continue
        if RC_LENGTH_RANGE[0] <= length <= RC_LENGTH_RANGE[1]:
            return width, round(length, 2)
    raise SizingError(f"rc: no res_xhigh_po width gives {resistance:.0f} ohm with a length of "
                      f"{RC_LENGTH_RANGE[0]:g} to {RC_LENGTH_RANGE[1]:g} um")


# one candidate at every point

@dataclass(frozen=True)
class Compensation:
    cc_units: int
    rc_width: float
    rc_length: float
    rc_times_gm11: float


class Candidate:
    """A choice solved at every point; compensation is found by compensate() unless it is given.

    The loop's floors are held with the wiring estimates times budget, and its predictions are
    made with the estimates themselves.
    """

    def __init__(self, design, library, choice, compensation=None, budget=PARASITIC_BUDGET):
        self.design, self.library, self.choice, self.budget = design, library, choice, budget
        self.reference = round(design.ibias / BANK_UNIT_CURRENT)
        self.points = _binding_points(design)
        self.own = _own_points(design, ("tt", "ss", "ff"))
        self.operating = {}
        for point in self.points + self.own:
            self.operating[point] = Operating(choice, point, library, self.reference, design.ibias)
        self.compensation = compensation

    @property
    def quiescent_current(self):
        return max(self.operating[point].quiescent_current for point in self.points)

    def _cc(self, units, point):
        return units * self.library.passives(point.temp).mim(MIM_SIDE, point.cap)

    def _rc(self, compensation, point, simulated=False):
        passives = self.library.passives(point.temp)
        if simulated:
            return passives.xhigh_po_simulated(compensation.rc_width, compensation.rc_length, point.res)
        return passives.xhigh_po(compensation.rc_width, compensation.rc_length, point.res)

    def _scale(self, scale):
        return self.budget if scale is None else scale

    def _terms(self, point, compensation, simulated=False, scale=None):
        op = self.operating[point]
        nets = wiring(compensation.cc_units, self._scale(scale))
        cc = self._cc(compensation.cc_units, point) + op.cgd6
        rc = self._rc(compensation, point, simulated)
        follower = op.follower
        return dict(follower, c1=op.c1 + nets["N1"], mirror_cap=follower["mirror_cap"] + nets["D1"],
                    tail_cap=follower["tail_cap"] + nets["TAIL"], cx=nets["X"],
                    cl=self.design.load + op.cout + nets["OUT"], cc=cc, rc=rc)

    def loop(self, point, compensation=None, simulated=False, scale=None):
        """Crossover in Hz, margin, and the Cc and Rc it was found with; simulated takes Rc as ngspice has it.

        scale multiplies the wiring estimates, and is the candidate's budget unless given.
        """
        terms = self._terms(point, compensation or self.compensation, simulated, scale)
        ugf, margin = equations.follower_crossover(terms)
        return ugf, margin, terms["cc"], terms["rc"]

    def output_pole(self, point, simulated=False):
        """p2 in rad/s with the plain wiring estimates, or None where no pole of the second stage follows the load."""
        try:
            return equations.output_pole(self._terms(point, self.compensation, simulated, 1.0))
        except ValueError:
            return None

    def margin_rc_shorted(self, point):
        """The margin with Rc shorted and the plain wiring estimates, or None where the loop gain then crosses 1
        more than once."""
        terms = dict(self._terms(point, self.compensation, scale=1.0), rc=0.0)
        try:
            return equations.follower_crossover(terms)[1]
        except ValueError:
            return None

    def _margin(self, point, compensation):
        """The lower of the margins with Rc as silicon and as ngspice have it, since sign-off sees the latter, both
        at the budget."""
        try:
            return min(self.loop(point, compensation)[1], self.loop(point, compensation, simulated=True)[1])
        except ValueError:
            return -math.inf

    def compensate(self):
        """The fewest MIM units, with the Rc that gives them the most margin, that hold the margin's floor.

        Rc runs from 1/gm11 to the value whose zero lands on p2, sized where gm11 is lowest and
        Rc smallest (the hottest points at res low). The margin is searched at the few worst
        points and then checked at every point; a point that falls short joins the search.
        The floor is the target itself, held at the candidate's parasitic budget.
        """
        hot = max(self.design.temperature)
        passives = self.library.passives(hot)
        hottest = [point for point in self.points if point.temp == hot]
        weakest = min(hottest, key=lambda point: self.operating[point].gm11)
        gm11 = self.operating[weakest].gm11
        floor = self.design.targets["phase_margin"]
        low, high = LIMITS["cc_units"]

        # Cc of the two-pole quadratic with Rc = 1/gm11, where the search for fewer units starts
        start = low
        nets = wiring(low, self.budget)
        for point in self.points:
            op = self.operating[point]
            cl = self.design.load + op.cout + nets["OUT"]
            ratio = equations.compensation_ratio(op.gm11 / op.gm1, (op.c1 + nets["N1"]) / cl, min(floor, 89.0))
            start = max(start, math.ceil(max(0.0, ratio * cl - op.cgd6) / self._cc(1, point)))
        start = min(start, high)

        geometries = {}

        def setting(units, times):
            key = round(times, 6)
            if key not in geometries:
                try:
                    geometries[key] = rc_geometry(times / gm11, passives)
                except SizingError:
                    geometries[key] = None
            return None if geometries[key] is None else Compensation(units, *geometries[key], key)

        def settings(units):
            op = self.operating[weakest]
            nets = wiring(units, self.budget)
            cc = self._cc(units, weakest) + op.cgd6
            cl = self.design.load + op.cout + nets["OUT"]
            c1 = op.c1 + nets["N1"]
            top = 1 + (c1 + cl) / cc + c1 * cl / cc ** 2
            found = [setting(units, 1 + (top - 1) * step / (RC_STEPS - 1)) for step in range(RC_STEPS)]
            return [compensation for compensation in found if compensation is not None]

        known = {}

        def worst(compensation, points):
            return min(self._margin(point, compensation) for point in points)

        def best(units, points):
            # The worst margin rises with Rc at the hot points and falls with it at the cold ones, so it peaks
            # sharply between two steps; a ternary search between the best step's neighbours finds the peak.
            key = (units, tuple(points))
            if key not in known:
                known[key] = None
                scored = [(worst(compensation, points), compensation) for compensation in settings(units)]
                if scored:
                    index = max(range(len(scored)), key=lambda item: scored[item][0])
                    found = scored[index]
                    low = scored[max(index - 1, 0)][1].rc_times_gm11
                    high = scored[min(index + 1, len(scored) - 1)][1].rc_times_gm11
                    for _ in range(RC_REFINEMENTS):
                        # one step alone leaves nothing to refine
                        if high <= low:
                            break
                        third = (high - low) / 3
                        inner = [setting(units, low + third), setting(units, high - third)]
                        if None in inner:
                            break
                        margins = [worst(compensation, points) for compensation in inner]
                        for margin, compensation in zip(margins, inner):
                            if margin > found[0]:
                                found = (margin, compensation)
                        if margins[0] < margins[1]:
                            low += third
                        else:
                            high -= third
                    known[key] = found
            return known[key]

        def holds(units, points):
            found = best(units, points)
            return found is not None and found[0] >= floor

        first = settings(start)
        if not first:
            raise SizingError(f"rc: no res_xhigh_po width gives a value from 1/gm11 ({1 / gm11:.0f} ohm) to the "
                              f"zero on p2 with a length of {RC_LENGTH_RANGE[0]:g} to {RC_LENGTH_RANGE[1]:g} um")
        active = sorted(self.points, key=lambda point: self._margin(point, first[0]))[:ACTIVE_POINTS]
        chosen = None
        for _ in range(COMPENSATION_ROUNDS):
            top = start
            while not holds(top, active):
                if top == high:
                    raise SizingError(f"targets.phase_margin: {floor:g} deg with the wiring estimates times "
                                      f"{self.budget:g} needs more than the {high} MIM units the array allows "
                                      f"into {self.design.load * 1e12:g} pF")
                top = min(2 * top, high)
            bottom = low
            while bottom < top:
                middle = (bottom + top) // 2
                if holds(middle, active):
                    top = middle
                else:
                    bottom = middle + 1
            chosen = best(top, active)[1]
            short = [point for point in self.points if point not in active
                     and self._margin(point, chosen) < floor]
            if not short:
                break
            active += sorted(short, key=lambda point: self._margin(point, chosen))[:ACTIVE_POINTS]
        self.compensation = chosen
        return chosen


# rows

ROWS = {
    # name: (target key or fixed limit, sense, unit)
    "dc_gain": ("dc_gain", "min", "dB"),
    "unity_gain_freq": ("gbw", "min", "MHz"),
    "phase_margin": ("phase_margin", "min", "deg"),
    "output_swing": ("swing", "min", "Vpp"),
    "quiescent_current": ("quiescent_current", "max", "uA"),
    "offset_systematic": ("offset_systematic", "both", "mV"),
    "offset_sigma": ("offset_sigma", "max", "mV"),
}

SCALE = {"dc_gain": 1.0, "unity_gain_freq": 1e-6, "phase_margin": 1.0, "output_swing": 1.0,
         "quiescent_current": 1e6, "offset_systematic": 1e3, "offset_sigma": 1e3}


def _limit(design, row):
    key, sense, _ = ROWS[row]
    value = design.targets[key] * SCALE[row]
    return value, sense


def _guard(design, row):
    limit, _ = _limit(design, row)
    guard = GUARD[row]
    return guard * limit if row in ("unity_gain_freq", "quiescent_current", "offset_sigma") else guard


def _operating_figures(candidate):
    """The rows that the operating points alone give."""
    design = candidate.design
    result = {name: [] for name in ("dc_gain", "quiescent_current", "offset_systematic", "offset_sigma",
                                    "tail_headroom", "tail_share")}
    for point in candidate.points:
        op = candidate.operating[point]
        gain = equations.dc_gain(op.gm1, op.gds1, op.gds3, op.gm11, op.gds11, op.gds12)
        result["dc_gain"].append((point, 20 * math.log10(gain)))
        result["quiescent_current"].append((point, op.quiescent_current * 1e6))
        result["offset_systematic"].append((point, op.offset * 1e3))
        result["tail_headroom"].append((point, op.tail_headroom))
        result["tail_share"].append((point, op.i7 / (candidate.choice.m_diff * design.ibias)))
    for point in candidate.own:
        op = candidate.operating[point]
        sigma1 = equations.pair_vt_sigma(op.p.avt, op.w1, candidate.choice.pair_length)
        sigma3 = equations.pair_vt_sigma(op.n.avt, op.w3, candidate.choice.load_length)
        result["offset_sigma"].append((point, equations.offset_sigma(sigma1, sigma3, op.gm1, op.gm3) * 1e3))
    return result


def _loop_figures(candidate):
    """Crossover and both margins at the candidate's parasitic budget, where their floors are held."""
    result = {"unity_gain_freq": [], "phase_margin": [], "phase_margin_simulated": [], "rc_times_gm11": [],
              "mirror_over_ugf": []}
    nets = wiring(candidate.compensation.cc_units, candidate.budget)
    for point in candidate.points:
        ugf, margin, _, rc = candidate.loop(point)
        result["unity_gain_freq"].append((point, ugf * 1e-6))
        result["mirror_over_ugf"].append((point, candidate.operating[point].mirror(nets) / (2 * math.pi * ugf)))
        result["phase_margin"].append((point, margin))
        result["phase_margin_simulated"].append((point, candidate.loop(point, simulated=True)[1]))
        result["rc_times_gm11"].append((point, rc * candidate.operating[point].gm11))
    return result


def _swing_figures(candidate):
    result = {"output_swing": []}
    for point in candidate.points:
        low, high = candidate.operating[point].swing()
        result["output_swing"].append((point, high - low))
    return result


def figures(candidate):
    """Every predicted figure at every point, as {row: [(point, value), ...]}, with Rc as silicon has it."""
    return {**_operating_figures(candidate), **_loop_figures(candidate), **_swing_figures(candidate)}


def _worst(values, sense):
    if sense == "min":
        return min(values, key=lambda item: item[1])
    if sense == "max":
        return max(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1]))


# rows whose floor is the limit itself, because the parasitic budget stands in for their guard
AT_BUDGET = ("phase_margin",)


def margins(design, table):
    """Margin of every row in the table at its worst point, in units of the row's guard band; 1 holds the floor."""
    result = {}
    for row in ROWS:
        if row not in table:
            continue
        limit, sense = _limit(design, row)
        point, value = _worst(table[row], sense)
        guard = _guard(design, row)
        if sense == "min":
            result[row] = (value - limit) / guard
        elif sense == "max":
            result[row] = (limit - value) / guard
        else:
            result[row] = (limit - abs(value)) / guard
        if row in AT_BUDGET:
            result[row] += 1.0
    if "phase_margin_simulated" in table:
        # sign-off simulates Rc without its body's temperature coefficients, and must hold the same floor
        limit, _ = _limit(design, "phase_margin")
        worst = min(value for _, value in table["phase_margin_simulated"])
        result["phase_margin_simulated"] = (worst - limit) / _guard(design, "phase_margin") + 1.0
    if "tail_headroom" in table:
        headroom = min(value for _, value in table["tail_headroom"])
        result["tail_headroom"] = (headroom - 4 * BOLTZMANN * (KELVIN + max(design.temperature)) / 1.602176634e-19) \
            / GUARD["tail_headroom"]
    return result


def _shortfall(design, table):
    """The worst margin less one guard, rounded as the score rounds it; not negative where every floor holds."""
    return min(round(min(margins(design, table).values()) - 1.0, 3), 0.0)


def _current_step(amperes):
    # currents within a step count as equal, so that margins decide between them
    return round(amperes * 1e6 / IQ_STEP_UA)


def score(design, table, choice):
    """Rank of a candidate; a higher tuple is better.

    Every row with its guard is a floor. A candidate that holds every floor ranks above one
    that does not, and then the least quiescent current at its worst point wins, with the
    margins (capped at TIE_MARGIN guards) and then the gate area breaking ties. A candidate
    short of a floor ranks by its worst shortfall.
    """
    found = margins(design, table)
    clipped = tuple(sorted(round(min(value, TIE_MARGIN), 3) for value in found.values()))
    iq = max(value for _, value in table["quiescent_current"]) * 1e-6
    area = (choice.pair_units * choice.pair_length + choice.load_units * choice.load_length) * 2 * UNIT_WIDTH \
        + choice.driver_units * UNIT_WIDTH * DRIVER_LENGTH
    shortfall = _shortfall(design, table)
    if shortfall >= 0:
        return (1, -_current_step(iq), clipped, -round(area))
    return (0, shortfall, clipped, -_current_step(iq), -round(area))


# search

def _neighbours(choice):
    """Single steps of every choice, and the paired steps that keep VGS6 against VGS3 or trade width for length."""
    lengths = tables.LENGTHS

    def shifted_length(value, step):
        index = lengths.index(value) + step
        return lengths[index] if 0 <= index < len(lengths) else None

    def within(candidate):
        return all(LIMITS[name][0] <= getattr(candidate, name) <= LIMITS[name][1] for name in LIMITS if
                   hasattr(candidate, name))

    moves = []
    for name, steps in (("m_diff", (-1, 1)), ("m_inv", (-1, 1)), ("pair_units", (-2, 2, -8, 8)),
                        ("load_units", (-2, 2, -8, 8)), ("driver_units", (-2, 2, -8, 8))):
        for step in steps:
            moves.append(replace(choice, **{name: getattr(choice, name) + step}))
    for first, second in (("load_units", "driver_units"), ("m_inv", "driver_units"), ("m_diff", "pair_units")):
        scale = 2 if first == "load_units" else 1
        for one in (-1, 1):
            for other in (-2, 2):
                moves.append(replace(choice, **{first: getattr(choice, first) + scale * one,
                                                second: getattr(choice, second) + other}))
    for name, units in (("pair_length", "pair_units"), ("load_length", "load_units")):
        for step in (-1, 1):
            value = shifted_length(getattr(choice, name), step)
            if value is None:
                continue
            for change in (0, -2, 2):
                moves.append(replace(choice, **{name: value, units: getattr(choice, units) + change}))
    unique = []
    for move in moves:
        if within(move) and move not in unique:
            unique.append(move)
    return unique


@dataclass(frozen=True)
class Result:
    """What the search keeps of one candidate: its rank, compensation and figures."""
    score: tuple
    choice: Choice
    compensation: Compensation
    table: dict


PRUNED = "pruned"


def evaluate(design, library, choice, ceiling=None, shortfall=None, budget=PARASITIC_BUDGET):
    """A Result, None where the choice cannot be sized, or PRUNED where it cannot rank above a best whose
    current steps are ceiling or whose shortfall is shortfall."""
    try:
        candidate = Candidate(design, library, choice, budget=budget)
        if ceiling is not None and _current_step(candidate.quiescent_current) > ceiling:
            return PRUNED
        table = _operating_figures(candidate)
        for part in (_loop_figures, _swing_figures):
            # the rows still to come can only lower the worst margin
            if shortfall is not None and _shortfall(design, table) < shortfall:
                return PRUNED
            if part is _loop_figures:
                candidate.compensate()
            table.update(part(candidate))
    except (TableError, SizingError, ValueError):
        return None
    return Result(score(design, table, choice), choice, candidate.compensation, table)


_SHARED = {}


def _evaluate_shared(job):
    choice, ceiling, shortfall, budget = job
    return evaluate(_SHARED["design"], _SHARED["library"], choice, ceiling, shortfall, budget)


class _Pool:
    """Evaluates a list of choices in worker processes forked with the library, keeping the list's order."""

    def __init__(self, design, library, workers, budget=PARASITIC_BUDGET):
        self.design, self.library, self.workers, self.budget = design, library, workers, budget
        self.executor = None

    def __enter__(self):
        if self.workers > 1:
            _SHARED.update(design=self.design, library=self.library)
            context = multiprocessing.get_context("fork")
            self.executor = ProcessPoolExecutor(max_workers=self.workers, mp_context=context)
        return self

    def __exit__(self, *exc):
        if self.executor is not None:
            self.executor.shutdown(cancel_futures=True)
            _SHARED.clear()

    def map(self, choices, ceiling, shortfall):
        if self.executor is None:
            return [evaluate(self.design, self.library, choice, ceiling, shortfall, self.budget) for choice in choices]
        return list(self.executor.map(_evaluate_shared, [(choice, ceiling, shortfall, self.budget)
                                                         for choice in choices]))


def workers(jobs=None):
    """Worker processes for the search: jobs, or the cores this process may use."""
    if jobs is None:
        try:
            return max(len(os.sched_getaffinity(0)), 1)
        except (AttributeError, OSError):
            return os.cpu_count() or 1
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= WORKERS_LIMIT:
        raise SizingError(f"jobs: expected a whole number from 1 to {WORKERS_LIMIT}, got {jobs!r}")
    return jobs


def _first_cut_failure(design, library, choice, budget):
    """Why the first cut cannot be sized, naming the design key that most likely caused it."""
    reference = round(design.ibias / BANK_UNIT_CURRENT)
    for point in _binding_points(design):
        try:
            Operating(choice, point, library, reference, design.ibias)
        except (TableError, SizingError, ValueError) as error:
            key = "supply" if point.vdd == design.supply[0] else f"corner.{point.corner}"
            return f"{key}: the tables cannot bias the first cut at {point.label} ({error})"
    try:
        candidate = Candidate(design, library, choice, budget=budget)
        candidate.compensate()
        figures(candidate)
    except (TableError, SizingError, ValueError) as error:
        return f"the first cut cannot be sized: {error}"
    return "the first cut cannot be sized"


def _shape_moves(choice):
    """Neighbours that keep m_diff and m_inv, so the bank's currents stay where they are."""
    return [move for move in _neighbours(choice) if (move.m_diff, move.m_inv) == (choice.m_diff, choice.m_inv)]


def _cheaper(choice):
    """One unit of I_diff or I_inv less, alone and with the pair or driver narrowed beside it."""
    moves = [replace(choice, m_inv=choice.m_inv - 1), replace(choice, m_inv=choice.m_inv - 1,
                                                              driver_units=choice.driver_units - 2),
             replace(choice, m_diff=choice.m_diff - 1), replace(choice, m_diff=choice.m_diff - 1,
                                                                pair_units=choice.pair_units - 2)]
    return [move for move in moves if all(LIMITS[name][0] <= getattr(move, name) <= LIMITS[name][1]
                                          for name in LIMITS if hasattr(move, name))]


def _shortfall_of(result):
    return 0.0 if result.score[0] else result.score[1]


class _Search:
    def __init__(self, design, library, pool, progress):
        self.design, self.library, self.pool, self.progress = design, library, pool, progress
        self.cache = {}
        self.tried = set()

    def results(self, choices, ceiling, shortfall):
        """Results in the order given; PRUNED ones are not kept, since another bound may need them."""
        fresh = [choice for choice in dict.fromkeys(choices) if choice not in self.cache]
        found = dict(zip(fresh, self.pool.map(fresh, ceiling, shortfall)))
        self.tried.update(fresh)
        for choice, result in found.items():
            # a worker's PRUNED arrives as an equal copy, never as the same object
            if result != PRUNED:
                self.cache[choice] = result
        return [self.cache.get(choice, found.get(choice)) for choice in choices]

    def climb(self, best, moves, passes, ceiling=None):
        """Coordinate ascent; with no ceiling given, a best that holds every floor sets its own."""
        for _ in range(passes):
            limit = -best.score[1] if ceiling is None and best.score[0] else ceiling
            candidates = moves(best.choice)
            improved = False
            for result in self.results(candidates, limit, _shortfall_of(best)):
                if isinstance(result, Result) and result.score > best.score:
                    best, improved = result, True
            if self.progress:
                self.progress(best.choice, best.score, len(self.tried))
            if not improved or (ceiling is not None and best.score[0]):
                break
        return best

    def descend(self, best):
        """One step of I_diff or I_inv less at a time, each repaired by the shape moves until it holds every floor."""
        for _ in range(DESCENT_STEPS):
            ceiling = -best.score[1] - 1
            starts = [result for result in self.results(_cheaper(best.choice), ceiling, None)
                      if isinstance(result, Result)]
            for start in sorted(starts, key=lambda result: result.score, reverse=True):
                repaired = self.climb(start, _shape_moves, REPAIR_PASSES, ceiling)
                if repaired.score[0]:
                    best = self.climb(repaired, _neighbours, SEARCH_PASSES)
                    break
            else:
                return best
        return best


def search(design, library, start=FIRST_CUT, progress=None, jobs=None, budget=PARASITIC_BUDGET):
    """Coordinate search from the first cut, then a descent in current; returns the best Result and the count tried.

    Every neighbour of a pass is evaluated before any is compared, and they are compared in the
    order the moves are listed, so the outcome does not depend on the number of workers.
    """
    with _Pool(design, library, workers(jobs), budget) as pool:
        engine = _Search(design, library, pool, progress)
        first = engine.results([start], None, None)[0]
        if first is None:
            raise SizingError(_first_cut_failure(design, library, start, budget))
        best = engine.climb(first, _neighbours, SEARCH_PASSES)
        if best.score[0]:
            best = engine.descend(best)
    return best, len(engine.tried)


# single-point figures: mismatch, noise, slew, rejection and what the predict bench checks

def single_point_figures(candidate):
    """Figures at the own points of tt, ss and ff, with Rc as ngspice simulates it and the plain wiring estimates,
    for the predict bench."""
    result = []
    design = candidate.design
    nets = wiring(candidate.compensation.cc_units)
    for point in candidate.own:
        op = candidate.operating[point]
        ugf, margin, cc, _ = candidate.loop(point, simulated=True, scale=1.0)
        p2 = candidate.output_pole(point, simulated=True)
        gain = equations.dc_gain(op.gm1, op.gds1, op.gds3, op.gm11, op.gds11, op.gds12)
        sigma1 = equations.pair_vt_sigma(op.p.avt, op.w1, candidate.choice.pair_length)
        sigma3 = equations.pair_vt_sigma(op.n.avt, op.w3, candidate.choice.load_length)
        m1, m3 = op.devices["m2"], op.devices["m3"]
        noise = equations.input_noise_density(op.gm1, op.gm3, point.temp + KELVIN,
                                              m1.flicker_w * op.w1, m3.flicker_w * op.w3)
        slew = equations.slew_rates(op.i7, op.i5, cc, design.load + op.cout + nets["OUT"])
        tail = op.p.point(BANK_LENGTH, op.vsg8, op.tail_headroom)
        gds0 = tail.gds_w * op.w7
        common = gds0 * op.gm11 / (2 * op.gm3 * (op.gds11 + op.gds12))
        result.append((point, {
            "gain_db": 20 * math.log10(gain),
            "ugf_mhz": ugf * 1e-6,
            "pm_deg": margin,
            "p2_mhz": None if p2 is None else p2 / (2 * math.pi) * 1e-6,
            "offset_sigma_mv": equations.offset_sigma(sigma1, sigma3, op.gm1, op.gm3) * 1e3,
            "vn_nv": math.sqrt(noise) * 1e9,
            "sr_rise_vus": slew["rise"] * 1e-6,
            "sr_fall_vus": slew["fall"] * 1e-6,
            "cmrr_db": 20 * math.log10(gain / common),
            "i_diff_ua": op.i7 * 1e6,
            "i_inv_ua": op.i5 * 1e6,
        }))
    return result


# sized.json

GENERATED = "written by agatesizer.sizing; edit the design file and run `agatesizer size` instead"

GROUP_NETS = {
    # name: (array, gate, drain, source, body)
    "m1": ("pair", "INN", "D1", "TAIL", "TAIL"),
    "m2": ("pair", "INP", "N1", "TAIL", "TAIL"),
    "m3": ("load", "D1", "D1", "VSS", "VSS"),
    "m4": ("load", "D1", "N1", "VSS", "VSS"),
    "m6": ("driver", "N1", "OUT", "VSS", "VSS"),
    "m8": ("bank", "IBIAS", "IBIAS", "VDD", "VDD"),
    "m7": ("bank", "IBIAS", "ITAIL", "VDD", "VDD"),
    "m5": ("bank", "IBIAS", "IINV", "VDD", "VDD"),
}


def _point_record(point):
    return {"corner": point.corner, "process": point.process, "res": point.res, "cap": point.cap,
            "vdd": point.vdd, "temp": point.temp}


def record(design, candidate, table, evaluated):
    choice = candidate.choice
    reference = candidate.reference
    sizes = {
        "m1": (PFET, choice.pair_length, choice.pair_units),
        "m2": (PFET, choice.pair_length, choice.pair_units),
        "m3": (NFET, choice.load_length, choice.load_units),
        "m4": (NFET, choice.load_length, choice.load_units),
        "m6": (NFET, DRIVER_LENGTH, choice.driver_units),
        "m8": (PFET, BANK_LENGTH, reference),
        "m7": (PFET, BANK_LENGTH, reference * choice.m_diff),
        "m5": (PFET, BANK_LENGTH, reference * choice.m_inv),
    }
    groups = {}
    for name, (device, length, units) in sizes.items():
        array, gate, drain, source, body = GROUP_NETS[name]
        groups[name] = {"device": device, "array": array, "length_um": length, "finger_width_um": FINGER,
                        "units": units, "gate": gate, "drain": drain, "source": source, "body": body}

    compensation = candidate.compensation
    typical = candidate.library.passives(27.0) if 27.0 in design.temperatures else None
    hot = max(design.temperature)
    rows = {}
    unmet = []
    for row, (key, sense, unit) in ROWS.items():
        limit, _ = _limit(design, row)
        point, value = _worst(table[row], sense)
        met = (value >= limit) if sense == "min" else (value <= limit) if sense == "max" else (abs(value) <= limit)
        rows[row] = {"unit": unit, "sense": sense, "limit": limit, "worst": value,
                     "at": _point_record(point), "met": met}
        if not met:
            unmet.append(row)

    points = []
    for index, point in enumerate(candidate.points):
        entry = _point_record(point)
        entry["figures"] = {name: values[index][1] for name, values in table.items() if name != "offset_sigma"}
        op = candidate.operating[point]
        p2 = candidate.output_pole(point)
        entry["figures"].update(i_diff_ua=op.i7 * 1e6, i_inv_ua=op.i5 * 1e6, gm1_us=op.gm1 * 1e6,
                                gm11_us=op.gm11 * 1e6, vgs6_v=op.vgs6, vgs3_v=op.vgs3,
                                p2_mhz=None if p2 is None else p2 / (2 * math.pi) * 1e-6,
                                pm_rc_shorted_deg=candidate.margin_rc_shorted(point),
                                phase_margin_estimates=candidate.loop(point, scale=1.0)[1])
        points.append(entry)

    return {
        "generated": GENERATED,
        "design": str(design.path),
        "name": design.name,
        "conditions": {"load_f": design.load, "supply_v": list(design.supply),
                       "temperature_c": list(design.temperature), "ibias_a": design.ibias,
                       "targets": dict(design.targets),
                       "corners": [asdict(corner) for corner in design.corners]},
        "bank_unit_current_a": BANK_UNIT_CURRENT,
        "m_diff": choice.m_diff,
        "m_inv": choice.m_inv,
        "groups": groups,
        "cc": {"device": "cap_mim_m3_1", "unit_side_um": MIM_SIDE, "units": compensation.cc_units,
               "top": "X", "bottom": "OUT",
               "nominal_f": compensation.cc_units * typical.mim(MIM_SIDE, "nom") if typical else None,
               "phase_margin_target_deg": design.targets["phase_margin"]},
        "rc": {"device": "res_xhigh_po", "width_um": compensation.rc_width, "length_um": compensation.rc_length,
               "ends": ["N1", "X"],
               "nominal_ohm": typical.xhigh_po(compensation.rc_width, compensation.rc_length, "nom")
               if typical else None,
               "sized_at": {"res": "low", "temp": hot}, "times_gm11": compensation.rc_times_gm11},
        "parasitics": {"budget": candidate.budget, "planned_budget": PARASITIC_BUDGET,
                       "estimates_f": wiring(compensation.cc_units),
                       "waits_for_back_annotation": candidate.budget < PARASITIC_BUDGET},
        "candidates": evaluated,
        "rows": rows,
        "unmet": unmet,
        "points": points,
        "single_points": [dict(_point_record(point), figures=values)
                          for point, values in single_point_figures(candidate)],
    }


class SizedError(Exception):
    """A sized.json that cannot be read or holds a value no drawing can take."""


def _field(table, key, where, kind):
    if not isinstance(table, dict) or key not in table:
        raise SizedError(f"{where}{key}: missing")
    value = table[key]
    if kind is int and (not isinstance(value, int) or isinstance(value, bool)):
        raise SizedError(f"{where}{key}: expected a whole number, got {_short(value)}")
    if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float)) or not _finite(value)):
        raise SizedError(f"{where}{key}: expected a finite number, got {_short(value)}")
    if kind is str and not isinstance(value, str):
        raise SizedError(f"{where}{key}: expected a name, got {_short(value)}")
    if kind in (dict, list) and not isinstance(value, kind):
        raise SizedError(f"{where}{key}: expected a {'table' if kind is dict else 'list'}, got {_short(value)}")
    return value


def _finite(value):
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def _short(value):
    """A value for a one-line message, cut to 60 characters."""
    text = repr(value)
    return text if len(text) <= 60 else text[:57] + "..."


def _known(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SizedError(f"{where}{shown_key(unknown[0])}: unknown key")


def load_sized(path):
    """Read sized.json and check what the netlist and layout writers take from it.

    SizedError names the file and then the key.
    """
    try:
        return _read_sized(path)
    except SizedError as error:
        raise SizedError(f"{path}: {error}") from None


GROUP_KEYS = ("device", "array", "length_um", "finger_width_um", "units", "gate", "drain", "source", "body")


def _nets(group, name, where):
    array, gate, drain, source, body = GROUP_NETS[name]
    for key, net in (("array", array), ("gate", gate), ("drain", drain), ("source", source), ("body", body)):
        if _field(group, key, where, str) != net:
            raise SizedError(f"{where}{key}: {name} has {net} as its {key}, got {_short(group[key])}")


def _even(units, where):
    if units % 2:
        raise SizedError(f"{where}units: the odd count {units} cannot be centred in its array")


def _on_grid(value, key):
    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise SizedError(f"{key}: {value!r} is off the {GRID_UM * 1000:g} nm grid")


def _dimension(group, key, where, bounds):
    value = _field(group, key, where, float)
    low, high = bounds
    if not low <= value <= high:
        raise SizedError(f"{where}{key}: {value!r} lies outside the kit model's {low:g} to {high:g} um")
    _on_grid(value, where + key)
    return value


def _check_design_record(conditions):
    """The targets and corners that sized.json was sized for, so that build can compare them."""
    targets = _field(conditions, "targets", "conditions.", dict)
    for key in TARGETS:
        _field(targets, key, "conditions.targets.", float)
    unknown = sorted(set(targets) - set(TARGETS))
    if unknown:
        raise SizedError(f"conditions.targets.{shown_key(unknown[0])}: unknown key")
    corners = _field(conditions, "corners", "conditions.", list)
    if not 1 <= len(corners) <= CORNERS_LIMIT:
        raise SizedError(f"conditions.corners: {len(corners)} corners, expected 1 to {CORNERS_LIMIT}")
    for index, corner in enumerate(corners):
        where = f"conditions.corners[{index}]."
        if not isinstance(corner, dict):
            raise SizedError(f"conditions.corners[{index}]: expected a table, got {corner!r}")
        for key in ("name", "process", "res", "cap"):
            _field(corner, key, where, str)
        for key in ("vdd", "temp"):
            _field(corner, key, where, float)
        if set(corner) != CORNER_KEYS:
            raise SizedError(f"{where[:-1]}: expected the keys {', '.join(sorted(CORNER_KEYS))}")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise SizedError("conditions.corners: a corner name appears twice")


SIZED_KEYS = {"generated", "design", "name", "conditions", "bank_unit_current_a", "m_diff", "m_inv", "groups",
              "cc", "rc", "parasitics", "candidates", "rows", "unmet", "points", "single_points"}


def _unique_keys(pairs):
    table = {}
    for key, value in pairs:
        if key in table:
            raise SizedError(f"{shown_key(key)}: given twice")
        table[key] = value
    return table


def _read_sized(path):
    import json
    if not Path(path).is_file():
        reason = "no such file" if not Path(path).exists() else "not a regular file"
        raise SizedError(f"cannot be read ({reason})")
    try:
        with open(path, encoding="utf-8") as handle:
            sized = json.load(handle, object_pairs_hook=_unique_keys)
    except OSError as error:
        raise SizedError(f"cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise SizedError(f"not a JSON file ({error.msg} at line {error.lineno})") from None
    except (UnicodeDecodeError, ValueError, RecursionError) as error:
        raise SizedError(f"not a JSON file ({type(error).__name__})") from None
    if not isinstance(sized, dict):
        raise SizedError("not a sized design (expected a JSON object)")
    unknown = sorted(set(sized) - SIZED_KEYS)
    if unknown:
        raise SizedError(f"{shown_key(unknown[0])}: unknown key")
    for key, kind in (("generated", str), ("design", str), ("parasitics", dict), ("candidates", int), ("rows", dict),
                      ("unmet", list), ("points", list), ("single_points", list)):
        if key in sized:
            _field(sized, key, "", kind)
    unit = _field(sized, "bank_unit_current_a", "", float)
    if unit != BANK_UNIT_CURRENT:
        raise SizedError(f"bank_unit_current_a: {unit!r} is not the bank's {BANK_UNIT_CURRENT:g} A unit")
    if not NAME.fullmatch(_field(sized, "name", "", str)):
        raise SizedError(f"name: expected a lower-case identifier of at most 64 characters, got {_short(sized['name'])}")

    for key in ("m_diff", "m_inv"):
        value = _field(sized, key, "", int)
        low, high = LIMITS[key]
        if not low <= value <= high:
            raise SizedError(f"{key}: {value} lies outside {low} to {high}")
    conditions = _field(sized, "conditions", "", dict)
    _known(conditions, ("load_f", "supply_v", "temperature_c", "ibias_a", "targets", "corners"), "conditions.")
    for key in ("ibias_a", "load_f"):
        if not _field(conditions, key, "conditions.", float) > 0:
            raise SizedError(f"conditions.{key}: must be positive, got {conditions[key]!r}")
    low, high = LOAD_F
    if not low <= conditions["load_f"] <= high:
        raise SizedError(f"conditions.load_f: {conditions['load_f']!r} lies outside {low:g} to {high:g} F")
    for key, (low, high) in (("supply_v", SUPPLY_V), ("temperature_c", TEMPERATURE_C)):
        pair = _field(conditions, key, "conditions.", list)
        if (len(pair) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                      and low <= value <= high for value in pair) or pair[0] > pair[1]):
            raise SizedError(f"conditions.{key}: expected two values from {low:g} to {high:g}, lowest first, "
                             f"got {pair!r}")
    _check_design_record(conditions)
    groups = _field(sized, "groups", "", dict)
    unknown = sorted(set(groups) - set(GROUP_NETS))
    if unknown:
        raise SizedError(f"groups.{shown_key(unknown[0])}: unknown group")
    for name in ("m8", "m7", "m5"):
        group = _field(groups, name, "groups.", dict)
        where = f"groups.{name}."
        device = _field(group, "device", where, str)
        if device != PFET:
            raise SizedError(f"{where}device: the bank is drawn from {PFET}, got {device!r}")
        _known(group, GROUP_KEYS, where)
        _nets(group, name, where)
        units = _field(group, "units", where, int)
        if not 1 <= units <= BANK_UNITS_LIMIT:
            raise SizedError(f"{where}units: {units} lies outside 1 to {BANK_UNITS_LIMIT}")
        _even(units, where)
        _dimension(group, "length_um", where, LENGTH_UM)
        _dimension(group, "finger_width_um", where, FINGER_UM)
    reference = groups["m8"]["units"]
    for name, ratio in (("m7", "m_diff"), ("m5", "m_inv")):
        if groups[name]["units"] != reference * sized[ratio]:
            raise SizedError(f"groups.{name}.units: {groups[name]['units']} is not {ratio} times the "
                             f"{reference} units of m8")
    drawn = reference * BANK_UNIT_CURRENT
    if abs(conditions["ibias_a"] - drawn) > 1e-6 * drawn:
        raise SizedError(f"conditions.ibias_a: {conditions['ibias_a']!r} A is not the {reference} units of m8 "
                         f"at {BANK_UNIT_CURRENT * 1e6:g} uA")
    for key in ("length_um", "finger_width_um"):
        for name in ("m7", "m5"):
            if groups[name][key] != groups["m8"][key]:
                raise SizedError(f"groups.{name}.{key}: {groups[name][key]!r} differs from m8's "
                                 f"{groups['m8'][key]!r}, and the bank is one array")
    _check_core(sized, groups)
    return sized


CORE_DEVICES = {"m1": PFET, "m2": PFET, "m3": NFET, "m4": NFET, "m6": NFET}
SHARED_ARRAYS = (("m1", "m2"), ("m3", "m4"))


def _check_core(sized, groups):
    for name, device in CORE_DEVICES.items():
        group = _field(groups, name, "groups.", dict)
        where = f"groups.{name}."
        if _field(group, "device", where, str) != device:
            raise SizedError(f"{where}device: {name} is drawn from {device}, got {group['device']!r}")
        _known(group, GROUP_KEYS, where)
        array = GROUP_NETS[name][0]
        _nets(group, name, where)
        units = _field(group, "units", where, int)
        low, high = LIMITS[f"{array}_units"]
        if not low <= units <= high:
            raise SizedError(f"{where}units: {units} lies outside {low} to {high}")
        _even(units, where)
        _dimension(group, "length_um", where, LENGTH_UM)
        _dimension(group, "finger_width_um", where, FINGER_UM)
    for first, second in SHARED_ARRAYS:
        for key in ("length_um", "finger_width_um", "units"):
            if groups[first][key] != groups[second][key]:
                raise SizedError(f"groups.{second}.{key}: {groups[second][key]!r} differs from {first}'s "
                                 f"{groups[first][key]!r}, and the two share one array")

    cc = _field(sized, "cc", "", dict)
    _known(cc, ("device", "unit_side_um", "units", "top", "bottom", "nominal_f", "phase_margin_target_deg"), "cc.")
    if _field(cc, "device", "cc.", str) != "cap_mim_m3_1":
        raise SizedError(f"cc.device: Cc is drawn from cap_mim_m3_1, got {cc['device']!r}")
    units = _field(cc, "units", "cc.", int)
    low, high = LIMITS["cc_units"]
    if not low <= units <= high:
        raise SizedError(f"cc.units: {units} lies outside {low} to {high}")
    side = _field(cc, "unit_side_um", "cc.", float)
    if not tables.MIM_SIDE_FIRST <= side <= tables.MIM_SIDE_LAST:
        raise SizedError(f"cc.unit_side_um: {side!r} lies outside the tables' {tables.MIM_SIDE_FIRST:g} to "
                         f"{tables.MIM_SIDE_LAST:g} um")
    _on_grid(side, "cc.unit_side_um")
    for key, net in (("top", "X"), ("bottom", "OUT")):
        if _field(cc, key, "cc.", str) != net:
            raise SizedError(f"cc.{key}: Cc has its {key} plate on {net}, got {cc[key]!r}")

    rc = _field(sized, "rc", "", dict)
    _known(rc, ("device", "width_um", "length_um", "ends", "nominal_ohm", "sized_at", "times_gm11"), "rc.")
    if _field(rc, "device", "rc.", str) != "res_xhigh_po":
        raise SizedError(f"rc.device: Rc is drawn from res_xhigh_po, got {rc['device']!r}")
    width = _field(rc, "width_um", "rc.", float)
    if width not in RC_WIDTHS:
        raise SizedError(f"rc.width_um: {width!r} is not a kit width ({', '.join(f'{w:g}' for w in RC_WIDTHS)} um)")
    length = _field(rc, "length_um", "rc.", float)
    low, high = tables.XHIGH_PO_LENGTHS[0], tables.XHIGH_PO_LENGTHS[-1]
    if not low <= length <= high:
        raise SizedError(f"rc.length_um: {length!r} lies outside the tables' {low:g} to {high:g} um")
    _on_grid(length, "rc.length_um")
    if rc.get("ends") != ["N1", "X"]:
        raise SizedError(f"rc.ends: Rc joins N1 and X, got {rc.get('ends')!r}")

    # gate and MIM area alone, a floor under the drawn area
    parts = {"cc.units": units * side ** 2}
    for name in GROUP_NETS:
        group = groups[name]
        parts[f"groups.{name}.units"] = group["units"] * 2 * group["finger_width_um"] * group["length_um"]
    area = sum(parts.values())
    if area > AREA_UM2:
        largest = max(parts, key=parts.get)
        raise SizedError(f"{largest}: the gates and Cc alone take {area:.0f} um2, {parts[largest]:.0f} of it here, "
                         f"over the {AREA_UM2:g} um2 of the area row")


# whole flow

def precheck(design):
    """Refuse targets that no sizing can reach, before any table is swept.

    A transistor's gm/ID cannot pass 1/UT, so gm11 stays below I_inv/UT, and
    Cc must be at least CL tan(PM) gm1/gm11 even with C1 = 0 in the
    compensation quadratic, so GBW stays below I_inv/(2 pi UT CL tan(PM)).
    """
    hot = max(design.temperature) + KELVIN
    thermal = BOLTZMANN * hot / 1.602176634e-19
    inverting = design.targets["quiescent_current"] - 2 * design.ibias - BANK_UNIT_CURRENT * 2
    if inverting <= 0:
        raise SizingError("targets.quiescent_current: leaves no current for the amplifier after the bias bank")
    bound = inverting / (2 * math.pi * thermal * design.load * math.tan(math.radians(design.targets["phase_margin"])))
    if design.targets["gbw"] > bound:
        raise SizingError(f"targets.gbw: {design.targets['gbw'] * 1e-6:g} MHz needs more current than "
                          f"targets.quiescent_current allows (at most {bound * 1e-6:.3g} MHz into "
                          f"{design.load * 1e12:g} pF at {design.targets['phase_margin']:g} deg)")


def _sized_at(design, library, progress, jobs, budget):
    best, evaluated = search(design, library, progress=progress, jobs=jobs, budget=budget)
    candidate = Candidate(design, library, best.choice, best.compensation, budget)
    return record(design, candidate, best.table, evaluated)


def size(design, library, progress=None, jobs=None):
    """The sized record at the parasitic budget, or at the plain estimates where the budget alone leaves a row
    unmet that they meet."""
    try:
        found = _sized_at(design, library, progress, jobs, PARASITIC_BUDGET)
    except SizingError:
        found = None
    if found is not None and not found["unmet"]:
        return found
    try:
        plain = _sized_at(design, library, progress, jobs, 1.0)
    except SizingError:
        if found is None:
            raise
        return found
    if found is None or not plain["unmet"]:
        plain["candidates"] += found["candidates"] if found else 0
        return plain
    found["candidates"] += plain["candidates"]
    return found


def report(sized):
    """Lines for the terminal: the sizes, every point, and every row with its worst point."""
    groups = sized["groups"]
    lines = [f"{sized['name']}: m_diff {sized['m_diff']}, m_inv {sized['m_inv']}, "
             f"{sized['candidates']} candidates evaluated"]
    parasitics = sized.get("parasitics")
    if parasitics and parasitics["waits_for_back_annotation"]:
        lines.append(f"  waits for back-annotation before sign-off: sized at the plain wiring estimates, because "
                     f"{parasitics['planned_budget']:g} times them leaves a row unmet")
    for name in ("m1", "m3", "m6", "m7", "m5", "m8"):
        group = groups[name]
        width = group["units"] * 2 * group["finger_width_um"]
        lines.append(f"  {name} {group['device']} {group['units']} units, W/L {width:g}/{group['length_um']:g} um")
    cc, rc = sized["cc"], sized["rc"]
    # a design with no point at 27 C has no nominal passives to show
    cc_nominal = "no nominal value" if cc["nominal_f"] is None else f"{cc['nominal_f'] * 1e12:.2f} pF nominal"
    rc_nominal = "no nominal value" if rc["nominal_ohm"] is None else f"{rc['nominal_ohm']:.0f} ohm nominal"
    lines.append(f"  cc {cc['units']} MIM units of {cc['unit_side_um']:g} um, {cc_nominal}")
    lines.append(f"  rc res_xhigh_po {rc['width_um']:g}/{rc['length_um']:g} um, {rc_nominal}")

    columns = ("dc_gain", "unity_gain_freq", "phase_margin", "output_swing", "quiescent_current", "offset_systematic")
    worst = {row: (sized["rows"][row]["at"], sized["rows"][row]["worst"]) for row in columns}
    lines.append("")
    lines.append(f"  {'point':24s} {'gain dB':>9s} {'ugf MHz':>9s} {'pm deg':>9s} {'swing V':>9s} "
                 f"{'iq uA':>9s} {'vos mV':>9s}")
    for point in sized["points"]:
        label = f"{point['corner']} {point['vdd']:g} V {point['temp']:g} C"
        cells = []
        for row in columns:
            value = point["figures"][row]
            at = worst[row][0]
            mark = "*" if (at["corner"], at["vdd"], at["temp"]) == (point["corner"], point["vdd"], point["temp"]) \
                else " "
            cells.append(f"{value:8.2f}{mark}")
        lines.append(f"  {label:24s} " + " ".join(cells))
    lines.append("  * worst point of the row")
    lines.append("")
    for row, entry in sized["rows"].items():
        at = entry["at"]
        bound = {"min": f">= {entry['limit']:g}", "max": f"<= {entry['limit']:g}",
                 "both": f"within +-{entry['limit']:g}"}[entry["sense"]]
        verdict = "met" if entry["met"] else (f"UNMET (targets.{ROWS[row][0]}), best predicted "
                                              f"{entry['worst']:.3g} {entry['unit']}")
        lines.append(f"  {row:18s} {bound} {entry['unit']:4s} worst {entry['worst']:8.3f} at "
                     f"{at['corner']} {at['vdd']:g} V {at['temp']:g} C  {verdict}")
    return lines
