"""Bench decks of benches/ run in plain ngspice, with the kit's combined library in place of sign-off's header."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agatesizer import block, netlist, sizing

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")


def kit_library():
    if not shutil.which("ngspice"):
        pytest.fail("the bench tests need ngspice on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("the bench tests need PDK_ROOT set to the kit's root")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def build(sized_path, folder):
    """Netlists and parameters of a sized design under folder/build/miller, as `make build` writes them."""
    sized = sizing.load_sized(sized_path)
    built = Path(folder) / "build" / "miller"
    built.mkdir(parents=True, exist_ok=True)
    bank, opamp = block.bias_bank(sized), block.miller_opamp(sized)
    netlist.write(bank, built / "bias_bank.spice", sized_path)
    netlist.write_bank_parameters(sized, built / "bias_bank.params", sized_path)
    netlist.write(opamp, built / "miller_opamp.spice", sized_path)
    netlist.write_opamp_parameters(sized, built / "miller_opamp.params", sized_path)
    return sized


def models(library, process, passives=None):
    """The kit library's section for process, with its resistors and capacitors moved to passives ("low" or "high")."""
    if passives is None:
        return [f".lib {library} {process}"]
    if passives not in PASSIVES:
        raise ValueError(f"passives {passives!r} is not one of {', '.join(PASSIVES)}")
    text = library.read_text()
    match = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{library}: no section {process}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if words[:1] != [".include"]:
            lines.append(line)
            continue
        name = (words[1].replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                .replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}"))
        path = library.parent / name
        if not path.is_file():
            raise ValueError(f"{library}: section {process} names {name}, which the kit does not have")
        lines.append(f".include {path}")
    return lines


def run(bench, folder, process="tt", vdd=3.3, temp=27.0, text=None, passives=None):
    """Run one bench deck at one point on the netlists that build() wrote into folder.

    Returns ngspice's exit code, what it printed and the figures. text replaces the deck's own
    text, for a deck changed by a test. passives moves the resistors and capacitors to their low
    or high corner, as sign-off's corners pair them with a process.
    """
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    library = kit_library()
    folder = Path(folder)
    built = folder / "build" / "miller"
    cells = [built / "bias_bank.spice", built / "miller_opamp.spice"]

    deck_text = Path(bench).read_text() if text is None else text
    title, body = deck_text.replace("$ROOT", str(folder)).split("\n", 1)
    header = [title, *models(library, process, passives), f".param vdd={vdd:g}", f".temp {temp:g}",
              *(f".include {Path(cell).resolve()}" for cell in cells)]
    deck = folder / Path(bench).name
    deck.write_text("\n".join(header) + "\n" + body)

    # the kit's HSPICE compatibility mode, as sign-off runs ngspice; it changes how dc sweeps converge
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, result.stdout + result.stderr, figures
