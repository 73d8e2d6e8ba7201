"""The sized design as device groups in unit arrays, read by the netlist and layout writers."""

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


def _array(sized, name, members, source, body):
    groups = tuple(Group(member, sized["groups"][member]["units"], drain=sized["groups"][member]["drain"],
                         gate=sized["groups"][member]["gate"]) for member in members)
    first = sized["groups"][members[0]]
    return Array(name=name, device=first["device"], finger_width=round(first["finger_width_um"], 3),
                 length=round(first["length_um"], 3), source=source, body=body, groups=groups)


def miller_opamp(sized):
    """Pair, load and driver arrays, Cc and Rc, and the bias bank with IINV on OUT, from a checked sized.json."""
    cc, rc = sized["cc"], sized["rc"]
    return Cell(
        "miller_opamp",
        ports=("VDD", "VSS", "INP", "INN", "OUT", "IBIAS"),
        substrate="VSS",
        arrays=(
            _array(sized, "pair", ("m1", "m2"), source="TAIL", body="TAIL"),
            _array(sized, "load", ("m3", "m4"), source="VSS", body="VSS"),
            _array(sized, "driver", ("m6",), source="VSS", body="VSS"),
        ),
        capacitors=(Capacitor("cc", cc["units"], round(cc["unit_side_um"], 3), top=cc["top"], bottom=cc["bottom"]),),
        resistors=(Resistor("rc", round(rc["width_um"], 3), round(rc["length_um"], 3), ends=tuple(rc["ends"]),
                            body="VSS"),),
        instances=(Instance("bank", "bias_bank", ("VDD", "VSS", "IBIAS", "TAIL", "OUT")),),
    )
