import json
import re
from collections import Counter

import pytest

from agatesizer import block, netlist, sizing
from tolerance import past, within

SIZED = "tests/cases/sized_bank.json"
REFERENCE_TOLERANCE = 1e-9


@pytest.fixture(scope="module")
def spec():
    return sizing.load_sized(SIZED)


@pytest.fixture(scope="module")
def written(spec, tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    bank = block.bias_bank(spec)
    netlist.write(bank, out / "bias_bank.spice", SIZED)
    netlist.write_bank_parameters(spec, out / "bias_bank.params", SIZED)
    return bank, (out / "bias_bank.spice").read_text().splitlines(), (out / "bias_bank.params").read_text()


def test_no_multiplier_on_any_instance(written):
    _, lines, _ = written
    instances = [line for line in lines if line[:1] in "XxMm"]

    assert instances
    assert not [line for line in instances if re.search(r"\bm\s*=", line, re.IGNORECASE)]


def test_two_device_lines_a_unit(written):
    bank, lines, _ = written
    fingers = Counter(line.split()[0][1:].rsplit("_", 1)[0] for line in lines if line.startswith("X"))

    assert fingers == {group.name: 2 * group.units for group in bank.arrays[0].groups}


def test_port_order(written):
    _, lines, _ = written
    subckt = next(line for line in lines if line.lower().startswith(".subckt"))

    assert subckt.split()[2:] == ["VDD", "VSS", "IBIAS", "ITAIL", "IINV"]


def test_params_match_sized_design(written):
    _, _, params = written
    with open(SIZED) as handle:
        sized = json.load(handle)
    param_line = next(line for line in params.splitlines() if line.startswith(".param "))
    values = dict(item.split("=") for item in param_line.split()[1:])

    assert float(values["i_ref"]) == within(sized["conditions"]["ibias_a"], REFERENCE_TOLERANCE)
    assert int(values["m_diff"]) == sized["m_diff"]
    assert int(values["m_inv"]) == sized["m_inv"]


@pytest.mark.parametrize("direction", [1, -1])
def test_reference_just_past_tolerance(direction):
    with open(SIZED) as handle:
        current = json.load(handle)["conditions"]["ibias_a"]

    assert past(current, REFERENCE_TOLERANCE, direction) != within(current, REFERENCE_TOLERANCE)


# 0.29 um source and drain strips, each shared by two fingers: half of 0.29 x 20 um, and half of the
# strip's whole perimeter 2 x (20 + 0.29) um
HAND_JUNCTIONS = {"ad": 2.9, "as": 2.9, "pd": 20.29, "ps": 20.29}


def _junctions(line):
    return {key: float(value) for key, value in re.findall(r"\b(ad|as|pd|ps)=(\S+)", line)}


def test_every_finger_carries_its_junctions(spec):
    for cell in (block.bias_bank(spec), *block.core_cells(spec)):
        fingers = [line for line in netlist.cell_lines(cell, SIZED) if "_g5v0d10v5 " in line]
        assert len(fingers) == 2 * sum(group.units for item in cell.arrays for group in item.groups), cell.name
        for line in fingers:
            assert _junctions(line) == HAND_JUNCTIONS, (cell.name, line)


@pytest.mark.parametrize("device", ["pfet_g5v0d10v5", "nfet_g5v0d10v5"])
def test_junctions_follow_the_finger(device):
    item = block.Array("bank", device, finger_width=10.0, length=0.5, source="VDD", body="VDD", groups=())
    assert _junctions(netlist.junctions(item)) == {"ad": 1.45, "as": 1.45, "pd": 10.29, "ps": 10.29}
