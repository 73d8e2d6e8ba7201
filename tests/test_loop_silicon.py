import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import bench_deck  # noqa: E402
from agatesizer import sizing, tables  # noqa: E402
from test_rc_temperature import plain_rc  # noqa: E402
from tolerance import past  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_silicon.py"
FIXTURE = ROOT / "tests" / "cases" / "sized_2026_12_26.json"
BENCH = ROOT / "benches" / "loop.sp"

spec = importlib.util.spec_from_file_location("loop_silicon", SCRIPT)
loop_silicon = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_silicon)

# a fixed resistor of the tables' value and the bench's three resistors differ only in the kit's
# parasitic poly capacitance and voltage coefficient, which both leave out
MARGIN_TOLERANCE = 0.3  # deg

SCHEMATIC = """* miller_opamp, cut down
.SUBCKT miller_opamp VDD VSS INP INN OUT IBIAS
Xm6_1a OUT N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
* Xrc sets the zero: sky130_fd_pr__res_xhigh_po
XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.69 L=3.9
Xcc_1 OUT X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ENDS miller_opamp
"""

EXTRACTED = """* miller_rc, extracted by Magic
.subckt miller_rc N1 X VSS
X0 N1 X VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.9
Cw0 N1 VSS 7.1732e-16
.ends miller_rc
"""

VALUES = {"head_ohm": 80.5650680596, "body_ohm": 10298.6707558}
COEFFICIENTS = {"head": (-4.3e-4, -1.3e-5, 25.0), "body": (-2.32e-3, 2.7e-6, 25.0)}
MODELS = [".model loop_silicon_head r tc1=-0.00043 tc2=-1.3e-05 tnom=25",
          ".model loop_silicon_body r tc1=-0.00232 tc2=2.7e-06 tnom=25"]


def environment(folder, **changes):
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
              "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "ss_rc_low",
              "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "2.97", "SIGNOFF_TEMP": "125", "SIGNOFF_RES": "low",
              "SIGNOFF_CAP": "low"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def _script(folder, text, **changes):
    (folder / "header.spice").write_text("* ss_rc_low\n")
    (folder / "cells.spice").write_text(text)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(env, **environment(folder, **changes)))
    return result.returncode, result.stdout, result.stderr


# refusals

@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("XRC", "* XRC"), "0 res_xhigh_po instances, expected exactly one"),
    (SCHEMATIC + EXTRACTED, r"2 res_xhigh_po instances (lines 5, 10), expected exactly one"),
    (SCHEMATIC.replace("N1 X VSS SKY130", "N1 X SKY130"), "expected 'Xname r0 r1 sub"),
])
def test_refused_netlist(tmp_path, text, message):
    code, stdout, stderr = _script(tmp_path, text)

    assert code != 0
    assert len(stderr.strip().splitlines()) == 1
    assert stderr.startswith(f"loop_silicon: SIGNOFF_NETLIST {tmp_path / 'cells.spice'}")
    assert message in stderr
    assert stdout == ""


@pytest.mark.parametrize("line, message", [
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.69", "no l"),
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO L=3.9", "no w"),
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.69 L=3.9u", "l=3.9u is not a plain number"),
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.7 L=3.9", "w=0.7 um is not a kit width"),
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.69 L=250", "l=250 um lies outside"),
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.69 L=3.9 MULT=2", "mult=2"),
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.69 L=3.9 L=4", "parameter l given twice"),
    ("XRC N1 X VSS SKY130_FD_PR__RES_XHIGH_PO W=0.69 L=3.9 TC1=0", "unknown parameter tc1"),
    ("X0 N1 X VSS sky130_fd_pr__res_xhigh_po_0p69 w=1.41 l=3.9", "w=1.41 differs from the 0.69 um"),
    ("X0 N1 X VSS sky130_fd_pr__res_xhigh_po_0p7 l=3.9", "w=0.7 um is not a kit width"),
    ("X0 N1 X VSS sky130_fd_pr__res_xhigh_po_big l=3.9", "is not a kit cell of res_xhigh_po"),
    ("R0 N1 X sky130_fd_pr__res_xhigh_po r=1k", "expected 'Xname r0 r1 sub"),
])
def test_garbled_instance(line, message):
    with pytest.raises(loop_silicon.SiliconError, match="^cells.spice:5: ") as caught:
        loop_silicon.find_instance(SCHEMATIC.replace(SCHEMATIC.splitlines()[4], line), "cells.spice")

    assert message in str(caught.value)


def test_missing_variable(tmp_path):
    code, stdout, stderr = _script(tmp_path, SCHEMATIC, SIGNOFF_TEMP=None)

    assert code != 0
    assert stderr.strip() == "loop_silicon: SIGNOFF_TEMP: not set"
    assert stdout == ""


# replacement

def test_schematic_replaced():
    instance = loop_silicon.find_instance(SCHEMATIC, "cells.spice")
    lines = loop_silicon.replace(SCHEMATIC, instance, VALUES, COEFFICIENTS, "cells.spice").splitlines()

    assert (instance.cell, instance.width, instance.length, instance.inner) == ("SKY130_FD_PR__RES_XHIGH_PO", 0.69,
                                                                               3.9, "")
    assert lines[:2] == MODELS
    assert lines[2:] == [*SCHEMATIC.splitlines()[:4], "* XRC (SKY130_FD_PR__RES_XHIGH_PO) as plain resistors",
                         "RRC_head1 N1 XRC_t1 loop_silicon_head r=80.5650680596",
                         "RRC_body XRC_t1 XRC_t2 loop_silicon_body r=10298.6707558",
                         "RRC_head2 XRC_t2 X loop_silicon_head r=80.5650680596", *SCHEMATIC.splitlines()[5:]]


def test_extracted_replaced():
    instance = loop_silicon.find_instance(EXTRACTED, "cells.spice")
    lines = loop_silicon.replace(EXTRACTED, instance, VALUES, COEFFICIENTS, "cells.spice").splitlines()

    assert (instance.width, instance.length, instance.parameters, instance.inner) == (0.69, 3.9, "l=3.9", ".x0")
    assert lines == [*MODELS, *EXTRACTED.splitlines()[:2], "* X0 (sky130_fd_pr__res_xhigh_po_0p69) as plain resistors",
                     "R0_head1 N1 X0_t1 loop_silicon_head r=80.5650680596",
                     "R0_body X0_t1 X0_t2 loop_silicon_body r=10298.6707558",
                     "R0_head2 X0_t2 X loop_silicon_head r=80.5650680596", *EXTRACTED.splitlines()[3:]]


def test_continued_line_replaced_whole():
    text = EXTRACTED.replace("_0p69 l=3.9", "_0p69\n+ l = 3.9")
    instance = loop_silicon.find_instance(text, "cells.spice")
    lines = loop_silicon.replace(text, instance, VALUES, COEFFICIENTS, "cells.spice").splitlines()

    assert instance.length == 3.9
    assert not any("xhigh_po" in line or line.startswith("+") for line in lines if not line.startswith("*"))


def test_taken_node_refused():
    text = EXTRACTED.replace("Cw0 N1 VSS", "Cw0 X0_t1 VSS")
    instance = loop_silicon.find_instance(text, "cells.spice")

    with pytest.raises(loop_silicon.SiliconError, match="X0_t1 already used"):
        loop_silicon.replace(text, instance, VALUES, COEFFICIENTS, "cells.spice")


# against the tables

@pytest.mark.parametrize("direction", [1, -1])
def test_tables_tolerance(direction):
    expected = 8320.7
    loop_silicon.check_tables(expected * (1 + direction * 0.95 * loop_silicon.TABLE_TOLERANCE), expected)
    with pytest.raises(loop_silicon.SiliconError, match="rc_silicon_ohm: .* limit 0.1 %"):
        loop_silicon.check_tables(past(expected, loop_silicon.TABLE_TOLERANCE, direction), expected)


# the method against a fixed resistor of the tables' silicon value, in ngspice

def test_margin_against_fixed_resistor(tmp_path, monkeypatch, capsys):
    library = bench_deck.kit_library()
    root = tmp_path / "root"
    bench_deck.build(FIXTURE, root)
    (root / "benches").mkdir()
    (root / "benches" / "loop.sp").write_text(BENCH.read_text())
    (root / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    rc = sizing.load_sized(FIXTURE)["rc"]
    built = root / "build" / "miller"

    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("\n".join(["* ss_rc_low", *bench_deck.models(library, "ss", "low"),
                                                 ".temp 125", ".param vdd=2.97"]) + "\n")
    (run / "cells.spice").write_text((built / "bias_bank.spice").read_text() + (built / "miller_opamp.spice").read_text())
    (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(run))
    code = loop_silicon.main(environment(run), root)
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = dict(line.split(" = ") for line in output.out.splitlines())

    try:
        silicon = tables.open_passives(125.0, ROOT / "build" / "tables").xhigh_po(rc["width_um"], rc["length_um"], "low")
    except tables.TableError as error:
        pytest.fail(f"passive tables: {error}")
    fixed = tmp_path / "fixed"
    bench_deck.build(FIXTURE, fixed)
    netlist = fixed / "build" / "miller" / "miller_opamp.spice"
    netlist.write_text(plain_rc(netlist.read_text(), silicon))
    result = bench_deck.run(BENCH, fixed, "ss", 2.97, 125.0, passives="low")
    assert result[0] == 0 and "pm_deg" in result[2], result[1][-1000:]

    print(f"\npm_deg {figures['pm_deg']} with the bench, {result[2]['pm_deg']:.6g} with a fixed {silicon:.6g} ohm")
    assert float(figures["rc_silicon_ohm"]) == pytest.approx(silicon, rel=1e-5)
    assert abs(float(figures["pm_deg"]) - result[2]["pm_deg"]) <= MARGIN_TOLERANCE
