"""The sized design as device groups in unit arrays, read by the netlist and layout writers."""

from dataclasses import dataclass, field

KIT_DEVICES = {
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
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
class Cell:
    name: str
    ports: tuple
    substrate: str
    arrays: tuple = field(default_factory=tuple)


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
