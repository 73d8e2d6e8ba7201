"""The sized design as device groups in unit arrays, read by the netlist and layout writers."""

import math
from dataclasses import dataclass, field

KIT_DEVICES = {
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
}
KIT_PASSIVES = {
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
    "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
}


@dataclass(frozen=True)
class Group:
    name: str
    units: int
    drain: str
    gate: str


@dataclass(frozen=True)
class Array:
    name: str
    device: str
    finger_width: float  # um, two fingers a unit
    length: float  # um
    source: str
    body: str
    groups: tuple
    rows: int = 1

    @property
    def unit_width(self):
        return 2 * self.finger_width


@dataclass(frozen=True)
class Capacitor:
    name: str
    units: int
    side: float  # um, square unit
    top: str
    bottom: str


@dataclass(frozen=True)
class Resistor:
    name: str
    width: float  # um, a kit variant
    length: float  # um
    ends: tuple
    body: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    substrate: str
    arrays: tuple = field(default_factory=tuple)
    capacitors: tuple = field(default_factory=tuple)
    resistors: tuple = field(default_factory=tuple)
    instances: tuple = field(default_factory=tuple)


def bias_bank(sized):
    """m8 diode, m7 tail source and m5 output-stage source, from a checked sized.json."""
    drains = {"m8": "IBIAS", "m7": "ITAIL", "m5": "IINV"}
    groups = tuple(Group(name, sized["groups"][name]["units"], drain=drain, gate="IBIAS")
                   for name, drain in drains.items())
    reference = sized["groups"]["m8"]
    bank = Array(
        name="bank",
        device=reference["device"],
        finger_width=round(reference["finger_width_um"], 3),
        length=round(reference["length_um"], 3),
        source="VDD",
        body="VDD",
        groups=groups,
    )
    return Cell("bias_bank", ports=("VDD", "VSS", "IBIAS", "ITAIL", "IINV"), substrate="VSS", arrays=(bank,))


def rows_for(units, finger_width, length, least=1):
    """Rows that make an array of `units` two-finger units closest to square, at least `least`.

    Only divisors of the unit count are taken, so that no hole is left inside
    the grid. The estimate takes a unit pitch of 2 (L + 0.3) um with a dummy at
    each row end, a row height of the finger plus 4 um of tracks, and a dummy
    row top and bottom once there are two rows.
    """
    best = None
    for rows in range(1, units + 1):
        if units % rows or rows < least:
            continue
        width = (units // rows + 2) * 2 * (length + 0.3)
        height = (rows + 2 if rows > 1 else 1) * (finger_width + 4.0)
        spread = abs(math.log(width / height))
        if best is None or spread < best[0]:
            best = (spread, rows)
    return best[1] if best else least


def _array(sized, name, members, source, body, least_rows=1):
    groups = tuple(Group(member, sized["groups"][member]["units"], drain=sized["groups"][member]["drain"],
                         gate=sized["groups"][member]["gate"]) for member in members)
    first = sized["groups"][members[0]]
    finger, length = round(first["finger_width_um"], 3), round(first["length_um"], 3)
    rows = rows_for(sum(group.units for group in groups), finger, length, least_rows)
    return Array(name=name, device=first["device"], finger_width=finger, length=length, source=source, body=body,
                 groups=groups, rows=rows)


def _cc(sized):
    cc = sized["cc"]
    return Capacitor("cc", cc["units"], round(cc["unit_side_um"], 3), top=cc["top"], bottom=cc["bottom"])


def _rc(sized):
    rc = sized["rc"]
    return Resistor("rc", round(rc["width_um"], 3), round(rc["length_um"], 3), ends=tuple(rc["ends"]), body="VSS")


# the matched arrays take two rows at least, so that their centroids coincide in both directions
def pair_array(sized):
    return _array(sized, "pair", ("m1", "m2"), source="TAIL", body="TAIL", least_rows=2)


def load_array(sized):
    return _array(sized, "load", ("m3", "m4"), source="VSS", body="VSS", least_rows=2)


def driver_array(sized):
    return _array(sized, "driver", ("m6",), source="VSS", body="VSS")


def core_cells(sized):
    """The op-amp core's array cells, each with its own ring, from a checked sized.json."""
    return (
        Cell("miller_pair", ports=("INP", "INN", "D1", "N1", "TAIL", "VSS"), substrate="VSS",
             arrays=(pair_array(sized),)),
        Cell("miller_load", ports=("D1", "N1", "VSS"), substrate="VSS", arrays=(load_array(sized),)),
        Cell("miller_driver", ports=("N1", "OUT", "VSS"), substrate="VSS", arrays=(driver_array(sized),)),
        Cell("miller_cc", ports=("OUT", "X", "VSS"), substrate="VSS", capacitors=(_cc(sized),)),
        Cell("miller_rc", ports=("N1", "X", "VSS"), substrate="VSS", resistors=(_rc(sized),)),
    )


def miller_opamp(sized):
    """Pair, load and driver arrays, Cc and Rc, and the bias bank with IINV on OUT, from a checked sized.json."""
    return Cell(
        "miller_opamp",
        ports=("VDD", "VSS", "INP", "INN", "OUT", "IBIAS"),
        substrate="VSS",
        arrays=(pair_array(sized), load_array(sized), driver_array(sized)),
        capacitors=(_cc(sized),),
        resistors=(_rc(sized),),
        instances=(Instance("bank", "bias_bank", ("VDD", "VSS", "IBIAS", "TAIL", "OUT")),),
    )
