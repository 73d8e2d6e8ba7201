import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import bench_deck  # noqa: E402
from agatesizer import design, sizing, tables  # noqa: E402
from tolerance import past, within  # noqa: E402

CASES = Path(__file__).parent / "cases"
DESIGN = "designs/miller.toml"
SIZED = "build/miller/sized.json"
BENCH = "benches/loop.sp"
RS = "sw_sky130_fd_pr__res_xhigh_po_rs"

# the fixtures' coefficients, with the body's tc1 at a sheet resistance of 1700 ohm/sq (res low)
FIXTURE_COEFFICIENTS = {("head", "tc1"): -4.3e-4, ("head", "tc2"): -1.3e-5, ("head", "tnom"): 25.0,
                        ("body", "tc1"): -2.32e-3, ("body", "tc2"): 2.7e-6, ("body", "tnom"): 25.0}

# Hand value for w 5.73 um, l 2.7 um at res low and 125 C, from what ngspice printed: one head of 23.246 ohm
# and a total of 829.664 ohm. The heads scale by 1 - 4.3e-4 * 100 - 1.3e-5 * 100^2 = 0.827, so they give
# 38.449 ohm and leave a body of 791.215 ohm. The body's tc1 is -1.47e-3 - 5e-7 * 1700 = -2.32e-3, so it
# scales by 1 - 0.232 + 2.7e-6 * 100^2 = 0.795, to 629.016 ohm.
HAND_HEAD = 23.246
HAND_SIMULATED = 829.664
HAND_SILICON = 38.449 + 629.016
HAND_TOLERANCE = 1e-4

PLAIN_TOLERANCE = 1e-3

# The kit's resistor also holds its parasitic poly capacitance and its voltage coefficient, which a plain
# resistor of the same value leaves out. At ss_rc_low, 2.97 V, 125 C that moved the margin by 0.01 deg.
REPLACEMENT_TOLERANCE = 0.05  # deg

# The loop runs at one point, the one of least silicon margin. The own row phase_margin_silicon in
# signoff/miller.toml holds the margin at all 28 points.
LOOP_POINT = ("ss_rc_low", 2.97, 125.0)

RC_LINE = re.compile(r"^Xrc (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po W=(\S+) L=(\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def passives(passives_at):
    return passives_at


def _kit():
    try:
        return tables._library()
    except tables.TableError as error:
        pytest.fail(f"the SKY130 kit is needed here: {error}")


def _one_line(call, *arguments):
    with pytest.raises(tables.TableError) as caught:
        call(*arguments)
    message = str(caught.value)
    assert "\n" not in message
    return message


# kit file parser

@pytest.mark.parametrize("case", ["xhigh_po_good.spice", "xhigh_po_reversed.spice"])
def test_models_from_either_order(case):
    models = tables.xhigh_po_models(CASES / case)

    assert (models.head_model, models.body_model) == ("reshead", "resbody")
    assert models.head in ("rend1", "rend2")
    assert models.names == [RS]
    assert models.evaluate({RS: 1700.0}) == pytest.approx(FIXTURE_COEFFICIENTS, rel=1e-12)


def test_models_of_the_kit():
    params, files = tables._passive_header(_kit(), "low")
    models = tables._resistor_models(files)

    assert (models.head, models.head_model, models.body_model) == ("rend1", "reshead", "resbody")
    assert models.names == [RS]
    assert models.coefficients["body", "tc1"].text == f"{{-1.47e-3-5e-7*{RS}}}"


@pytest.mark.parametrize("case, message", [
    ("xhigh_po_no_subckt.spice", "no subckt sky130_fd_pr__res_xhigh_po"),
    ("xhigh_po_no_head_model.spice", "no .model reshead for the res_xhigh_po head"),
    ("xhigh_po_garbled.spice", f".model resbody tc1 = {{-1.47e-3-*5e-7*{RS}}}: unexpected '*'"),
])
def test_bad_kit_file(case, message):
    text = _one_line(tables.xhigh_po_models, CASES / case)

    assert text.startswith(str(CASES / case))
    assert message in text


def test_unknown_name():
    models = tables.xhigh_po_models(CASES / "xhigh_po_unknown_name.spice")
    text = _one_line(models.evaluate, {RS: 1700.0})

    assert text.startswith(str(CASES / "xhigh_po_unknown_name.spice"))
    assert f"unknown name {RS}_unknown" in text


def test_unknown_name_fails_the_sweep(tmp_path):
    # ngspice is asked for every name, and one the kit does not define stops the run
    library = _kit()
    models = tables.xhigh_po_models(CASES / "xhigh_po_unknown_name.spice")
    params, files = tables._passive_header(library, "low")
    deck = tables._passive_deck("low", 125.0, params, files, models)
    run = tables._Run("passives", "passives low 125 C", tmp_path / "passives_low_125C_000000000000.npz", deck,
                      "0" * 64, corner="low", temperature=125.0, models=models)
    text = _one_line(tables._execute, run)

    assert f"{RS}_unknown" in text
    assert not run.path.exists()


@pytest.mark.parametrize("expression, value", [
    (f"{{-1.47e-3-5e-7*{RS}}}", -2.32e-3), ("(1 + 2) * 3 / 4", 2.25), ("-(-2)", 2.0), ("+.5e1", 5.0),
    ("2 - 3 - 4", -5.0), ("8 / 4 / 2", 1.0)])
def test_expression(expression, value):
    assert tables.Expression(expression, "case").value({RS: 1700.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("expression", ["{}", "{1 +}", "{(1}", "{1)}", "{1k}", "{exp(2)}", "{2**3}", "{1 ^ 2}",
                                        "{'1'}", "{1 / 0}"])
def test_garbled_expression(expression):
    text = _one_line(lambda: tables.Expression(expression, "case.spice:3: .model m tc1").value({}))

    assert text.startswith(f"case.spice:3: .model m tc1 = {expression}: ")


# printed values

def _printed(run):
    names = [f"i(vr{index})" for index in range(len(tables._resistor_pairs()))]
    names += [f"imag(i(vc{index}))" for index in range(len(tables.MIM_SIDES))]
    names += tables._head_vectors(run.models)
    names += [f"v(tc{index})" for index in range(len(run.models.names))]
    return {name: "1.7e3" if name.startswith("v(tc") else "1e-5" for name in names}


def _stdout(printed):
    return "\n".join(f"{name} = {value}" for name, value in printed.items()) + "\n"


@pytest.fixture
def low_run(tmp_path):
    return tables._passive_run("low", 125.0, tmp_path, _kit(), tables._Digests())


def test_printed_values_read(low_run):
    data = tables._passive_data(low_run, _stdout(_printed(low_run)))

    assert data["head_resistance"] == pytest.approx([1e-5] * len(tables.XHIGH_PO_WIDTHS))
    assert float(data["body_tc1"]) == pytest.approx(-2.32e-3, rel=1e-12)


@pytest.mark.parametrize("name", ["@r.xr15.rend1[resistance]", "v(tc0)"])
def test_printed_value_missing(low_run, name):
    printed = _printed(low_run)
    del printed[name]

    assert f"{name} missing from the ngspice output" in _one_line(tables._passive_data, low_run, _stdout(printed))


def test_printed_value_garbled(low_run):
    printed = _printed(low_run)
    printed["v(tc0)"] = "1.7.3"

    assert "v(tc0) = 1.7.3 is not a number" in _one_line(tables._passive_data, low_run, _stdout(printed))


def test_stored_file_without_coefficient(passives, tmp_path):
    passives(27.0)
    stored = tables._passive_run("nom", 27.0, passives.folder, _kit(), tables._Digests())
    run = tables._passive_run("nom", 27.0, tmp_path, _kit(), tables._Digests())
    with np.load(stored.path, allow_pickle=False) as arrays:
        data = {name: arrays[name] for name in arrays.files if name != "body_tc1"}
    with open(run.path, "wb") as stream:
        np.savez(stream, **data)

    assert "array body_tc1 missing" in _one_line(tables._load, run)


def test_open_passives_reads_what_was_swept(passives):
    swept = passives(125.0)
    opened = tables.open_passives(125.0, passives.folder)

    for corner in tables.CORNERS:
        assert opened.xhigh_po(0.69, 3.9, corner) == swept.xhigh_po(0.69, 3.9, corner)
        assert opened.xhigh_po_coefficients(corner) == swept.xhigh_po_coefficients(corner)


def test_open_passives_never_sweeps(tmp_path):
    text = _one_line(tables.open_passives, 125.0, tmp_path)

    assert "table file missing" in text
    assert list(tmp_path.iterdir()) == []


# silicon against simulated

def test_silicon_by_hand(passives):
    table = passives(125.0)

    assert table.xhigh_po_head(5.73, "low") == within(HAND_HEAD, HAND_TOLERANCE)
    assert table.xhigh_po_simulated(5.73, 2.7, "low") == within(HAND_SIMULATED, HAND_TOLERANCE)
    assert table.xhigh_po(5.73, 2.7, "low") == within(HAND_SILICON, HAND_TOLERANCE)


@pytest.mark.parametrize("direction", [1, -1])
def test_hand_just_past_tolerance(direction):
    assert past(HAND_SILICON, HAND_TOLERANCE, direction) != within(HAND_SILICON, HAND_TOLERANCE)


def _plain_total(table, width, length, corner, folder):
    """The total of plain heads and body at their simulated values, each with its model's coefficients."""
    coefficients = table.xhigh_po_coefficients(corner)
    head = table.xhigh_po_head(width, corner)
    body = (table.xhigh_po_simulated(width, length, corner)
            - 2 * head * tables.temperature_factor(coefficients["head"], table.temperature))
    models = [f".model plain_{role} r tc1 = {tc1:.12g} tc2 = {tc2:.12g} tnom = {tnom:.12g}"
              for role, (tc1, tc2, tnom) in coefficients.items()]
    deck = ["* plain res_xhigh_po", f".temp {table.temperature:g}", *models, "vr r 0 dc 0.01",
            f"rhead1 r a plain_head r = {head:.12g}", f"rbody a b plain_body r = {body:.12g}",
            f"rhead2 b 0 plain_head r = {head:.12g}",
            ".control", "set num_threads=1", "set numdgt=12", "op", "let total = -0.01 / i(vr)", "print total",
            ".endc", ".end"]
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "plain.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-n", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr[-1000:]
    found = re.findall(r"^total = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-1000:]
    return float(found[0])


@pytest.mark.parametrize("temperature", [125.0, -40.0])
@pytest.mark.parametrize("corner", tables.CORNERS)
def test_silicon_against_plain_resistors(passives, tmp_path, temperature, corner):
    table = passives(temperature)
    total = _plain_total(table, 5.73, 2.7, corner, tmp_path)

    assert total == within(table.xhigh_po(5.73, 2.7, corner), PLAIN_TOLERANCE)


@pytest.mark.parametrize("direction", [1, -1])
def test_plain_just_past_tolerance(direction):
    assert past(HAND_SILICON, PLAIN_TOLERANCE, direction) != within(HAND_SILICON, PLAIN_TOLERANCE)


@pytest.mark.parametrize("temperature, sign", [(125.0, -1), (-40.0, 1)])
def test_silicon_moves_away_from_simulated(passives, temperature, sign):
    table = passives(temperature)
    for corner in tables.CORNERS:
        for width in tables.XHIGH_PO_WIDTHS:
            silicon, simulated = table.xhigh_po(width, 2.7, corner), table.xhigh_po_simulated(width, 2.7, corner)
            assert sign * (silicon - simulated) > 0.1 * simulated, (corner, width)


def test_length_inverts_silicon(passives):
    table = passives(125.0)
    resistance = table.xhigh_po(5.73, 2.7, "low")

    assert table.xhigh_po_length(5.73, resistance, "low") == pytest.approx(2.7, abs=1e-9)
    assert table.xhigh_po_length(5.73, table.xhigh_po_simulated(5.73, 2.7, "low"), "low") > 3.0


# loop bench with Rc at its silicon value

class LoopError(Exception):
    pass


def plain_rc(text, resistance):
    """The op-amp netlist with Rc as a plain resistor."""
    found = RC_LINE.findall(text)
    if len(found) != 1:
        raise LoopError(f"miller_opamp.spice: {len(found)} res_xhigh_po lines for Rc, expected one")
    return RC_LINE.sub(lambda match: f"Rrc {match.group(1)} {match.group(2)} {resistance:.9g}", text)


def margin(code, output, figures, where):
    if code != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise LoopError(f"{where}: ngspice failed (exit {code}): {last[0]}")
    if "pm_deg" not in figures:
        raise LoopError(f"{where}: the loop bench printed no pm_deg")
    return figures["pm_deg"]


def short_points(margins, limit):
    return [point for point, value in margins.items() if value < limit]


def replacement_holds(kit, plain):
    return abs(plain - kit) <= REPLACEMENT_TOLERANCE


def with_wiring(text, capacitance):
    """The op-amp netlist with a capacitor from N1 to VSS, for the wiring the top cell will add."""
    if text.count("\n.ends") != 1:
        raise LoopError("miller_opamp.spice: expected one .ends")
    return text.replace("\n.ends", f"\nCwiring N1 VSS {capacitance:.9g}\n.ends")


def _loop_margin(job):
    folder, corner, vdd, temperature, resistance, wiring, where = job
    bench_deck.build(SIZED, folder)
    netlist = folder / "build" / "miller" / "miller_opamp.spice"
    text = netlist.read_text()
    if resistance is not None:
        text = plain_rc(text, resistance)
    if wiring:
        text = with_wiring(text, wiring)
    netlist.write_text(text)
    result = bench_deck.run(BENCH, folder, corner.process, vdd, temperature,
                            passives=None if corner.res == "nom" else corner.res)
    return margin(*result, where)


def _margins(passives, folder, labels, wiring=0.0):
    """The loop margin at LOOP_POINT, with Rc as the kit's resistor or as a plain one of each value."""
    spec = design.load(DESIGN)
    bench_deck.kit_library()
    rc = sizing.load_sized(SIZED)["rc"]
    width, length = rc["width_um"], rc["length_um"]

    name, vdd, temperature = LOOP_POINT
    corners = [corner for corner in spec.corners if corner.name == name]
    assert len(corners) == 1, f"{DESIGN}: no single corner {name}"
    corner = corners[0]
    assert corner.res == corner.cap, f"corner.{corner.name}: the bench moves res and cap together"
    assert vdd in spec.supply and temperature in spec.temperature, f"{DESIGN}: {LOOP_POINT} is not a point of the design"

    points, resistances, jobs = {}, {}, []
    table = passives(temperature)
    point = f"{corner.name} {vdd:g} V {temperature:g} C"
    values = {"kit": None, "simulated": table.xhigh_po_simulated(width, length, corner.res),
              "silicon": table.xhigh_po(width, length, corner.res)}
    points[point] = {label: values[label] for label in labels}
    resistances[point] = (values["simulated"], values["silicon"])
    for label in labels:
        jobs.append((folder / f"run{len(jobs)}", corner, vdd, temperature, values[label], wiring,
                     f"{point}, Rc {label}"))

    # two runs at a time, each in its own folder
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = iter(pool.map(_loop_margin, jobs))
    margins = {point: {label: next(found) for label in values} for point, values in points.items()}

    print(f"\nRc w {width:g} um, l {length:g} um, {wiring * 1e15:g} fF more on N1; margins in deg")
    print(f"{'point':<24} {'Rc sim':>8} {'Rc si':>8} " + " ".join(f"{'PM ' + label[:3]:>8}" for label in labels))
    for point in points:
        print(f"{point:<24} {resistances[point][0]:8.0f} {resistances[point][1]:8.0f} "
              + " ".join(f"{margins[point][label]:8.2f}" for label in labels))
    return spec, margins


def test_margin_with_rc_coefficients(passives, tmp_path):
    spec, margins = _margins(passives, tmp_path, ("kit", "simulated", "silicon"))

    assert [point for point, row in margins.items() if not replacement_holds(row["kit"], row["simulated"])] == []
    assert short_points({point: row["silicon"] for point, row in margins.items()},
                        spec.targets["phase_margin"]) == []


def test_margin_with_wiring_on_n1(passives, tmp_path):
    # the engine sizes with ROUTES["N1"] beside the devices; the schematic has none of it
    spec, margins = _margins(passives, tmp_path, ("simulated", "silicon"), wiring=sizing.ROUTES["N1"])

    for label in ("simulated", "silicon"):
        assert short_points({point: row[label] for point, row in margins.items()},
                            spec.targets["phase_margin"]) == [], label


def test_wiring_goes_before_the_end():
    text = "Xm1 A B C D sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2\n.ends\n"

    assert with_wiring(text, 1e-13).splitlines()[-2:] == ["Cwiring N1 VSS 1e-13", ".ends"]
    with pytest.raises(LoopError, match="one .ends"):
        with_wiring(text + ".ends\n", 1e-13)


def test_plain_rc_replaces_one_line():
    text = "Xm1 A B C D sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2\nXrc N1 X VSS sky130_fd_pr__res_xhigh_po W=5.73 L=2.7\n"

    assert plain_rc(text, 667.465).splitlines() == ["Xm1 A B C D sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2",
                                                    "Rrc N1 X 667.465"]


@pytest.mark.parametrize("text", ["Xm1 A B C D sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2\n",
                                  "Xrc N1 X VSS sky130_fd_pr__res_xhigh_po W=5.73 L=2.7\n" * 2])
def test_plain_rc_needs_exactly_one_line(text):
    with pytest.raises(LoopError, match="res_xhigh_po lines for Rc, expected one"):
        plain_rc(text, 667.465)


@pytest.mark.parametrize("code, output, figures, message", [
    (1, "Error: no such file\n", {"pm_deg": 60.0}, "ngspice failed (exit 1): Error: no such file"),
    (0, "gain_db = 68.9\n", {"gain_db": 68.9}, "printed no pm_deg"),
])
def test_failed_loop_run(code, output, figures, message):
    with pytest.raises(LoopError, match=re.escape(message)):
        margin(code, output, figures, "ss_rc_low 2.97 V 125 C")


@pytest.mark.parametrize("margins", [{"a": 54.99, "b": 55.0}, {"b": 55.0, "a": 54.99}])
def test_short_points_either_order(margins):
    assert short_points(margins, 55.0) == ["a"]


@pytest.mark.parametrize("direction", [1, -1])
def test_replacement_just_past_tolerance(direction):
    assert replacement_holds(59.80, 59.80 + direction * 0.05)
    assert not replacement_holds(59.80, 59.80 + direction * 0.0501)
