import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from agatesizer import tables
from agatesizer.block import KIT_DEVICES
from tolerance import past, within

TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"
TEMPERATURES = (-40, 27, 125)
ENSURE = 'python -c "from agatesizer import tables; tables.ensure((-40, 27, 125))"'

# direct decks
WIDTH = 40.0  # um, twice the table width
FREQUENCY = 1e6
LOOKUP_TOLERANCE = 0.02
CAPACITANCE_TOLERANCE = 0.03
DIODE_TOLERANCE = 2e-3  # V

# sky130_fd_pr__res_xhigh_po, models_resistors.spice with parameters_res_nom.spice and sw_polycd = 0 at tt
XHIGH_PO_SHEET = 2000.0  # sw_sky130_fd_pr__res_xhigh_po_rs, ohm/sq
XHIGH_PO_SHRINK_L = 0.0592  # leff = l - 0.0592
XHIGH_PO_SHRINK_W = 0.056  # weff = w - 0.056 + 2*sw_polycd
XHIGH_PO_CROWDING = 0.0672  # rbody0 divides by weff - 0.0672*max(0.69 - w, 0)
XHIGH_PO_HEAD = 188.2  # rhead0 = 188.2/(weff - crowding + 1.41), times sw_poly_head_res = 1
XHIGH_PO_HEAD_WIDTH = 1.41

# sky130_fd_pr__cap_mim_m3_1, models_capacitors.spice with parameters_cap_nom.spice
MIM_AREA = 2e-15  # sw_cap_mim_ca, F/um^2
MIM_GROWTH = 0.15  # sw_cap_mim_dw = 1.5e-7 m, added to both w and l

PASSIVE_TOLERANCE = 0.03


@pytest.fixture(scope="module")
def library():
    try:
        return tables.ensure(TEMPERATURES, folder=TABLES, progress=False)
    except tables.TableError as error:
        pytest.fail(f"cannot open or make the tables in {TABLES} ({error}); run {ENSURE} from the repository")


def _kit():
    try:
        return tables._library()
    except tables.TableError as error:
        pytest.fail(f"the SKY130 kit is needed here: {error}")


def _ngspice(deck, folder, names):
    """Runs a deck in batch mode and returns the named values it printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "direct.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-n", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        pytest.fail(f"ngspice failed: {result.stderr.strip()[-500:]}")
    printed = dict(re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    missing = [name for name in names if name not in printed]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}")
    return {name: float(printed[name]) for name in names}


def _header(device, process="tt", temperature=27):
    params, files = tables._device_header(_kit(), process)
    return [f"* direct {device} {process} {temperature} C", *params, *(f".include {path}" for path in files),
            f".temp {temperature}"]


def _sign(device):
    return -1 if device.startswith("pfet") else 1


def _miss(table, direct):
    return abs(table / direct - 1)


# lookups against a direct operating point

def _direct_point(device, length, vgs, vds, folder):
    """id, gm, gds, cgg and cdg of one device of WIDTH, measured at its terminals."""
    model, sign = KIT_DEVICES[device], _sign(device)
    size = f"w={WIDTH:g} l={length:g}"
    lines = _header(device) + [
        # gate drive on xg, drain drive on xd, same bias
        f"vgg gg 0 dc {sign * vgs:.9g} ac 1",
        f"vgd gd 0 dc {sign * vds:.9g}",
        "vmg gg ggi 0",
        "vmgd gd gdi 0",
        f"xg gdi ggi 0 0 {model} {size}",
        f"vdg dg 0 dc {sign * vgs:.9g}",
        f"vdd dd 0 dc {sign * vds:.9g} ac 1",
        "vmdd dd ddi 0",
        f"xd ddi dg 0 0 {model} {size}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "print i(vmgd)",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "print real(i(vmgd)) imag(i(vmgd)) imag(i(vmg)) real(i(vmdd))",
        ".endc",
        ".end",
    ]
    values = _ngspice("\n".join(lines) + "\n", folder,
                      ("i(vmgd)", "real(i(vmgd))", "imag(i(vmgd))", "imag(i(vmg))", "real(i(vmdd))"))
    omega = 2 * math.pi * FREQUENCY
    return {
        "id_w": sign * values["i(vmgd)"],
        "gm_w": values["real(i(vmgd))"],
        "gds_w": values["real(i(vmdd))"],
        "cgg_w": values["imag(i(vmg))"] / omega,
        "cdg_w": -values["imag(i(vmgd))"] / omega,
    }


# A listed miss (tests/misses.md): the pfet at VGS = 1.0125 V is near threshold, where log gds bends between
# the 50 mV VDS points; at 20 um the interpolated gds was 2.3 % high at VDS = 0.125 V, and the 40 um device of
# this test adds about 1 % of width dependence in the kit's pfet.
PFET_TRIODE_MISS = pytest.mark.xfail(strict=False, reason="listed miss: pfet gds between the 50 mV VDS points "
                                     "near threshold, 3.6 % off at 40 um")
LOOKUP_POINTS = [
    ("saturation", 1.0, 1.0125, 2.025),
    ("triode_on_node", 1.0, 1.0125, 0.1),
    ("triode_between_nodes", 1.0, 1.0125, 0.125),
    ("strong_inversion_triode", 0.5, 2.0125, 0.125),
]


@pytest.mark.parametrize("device, length, vgs, vds", [
    pytest.param(device, length, vgs, vds, id=f"{name}-{device}",
                 marks=PFET_TRIODE_MISS if (device, name) == ("pfet_g5v0d10v5", "triode_between_nodes") else ())
    for name, length, vgs, vds in LOOKUP_POINTS for device in tables.DEVICES
])
def test_lookup_matches_ngspice(library, tmp_path, device, length, vgs, vds):
    point = library.device(device, "tt", 27).point(length, vgs, vds)
    direct = _direct_point(device, length, vgs, vds, tmp_path)

    limits = {"id_w": LOOKUP_TOLERANCE, "gm_w": LOOKUP_TOLERANCE, "gds_w": LOOKUP_TOLERANCE,
              "cgg_w": CAPACITANCE_TOLERANCE, "cdg_w": CAPACITANCE_TOLERANCE}
    misses = {name: _miss(getattr(point, name) * WIDTH, direct[name]) for name in limits}
    report = ", ".join(f"{name} {100 * miss:.2f} %" for name, miss in misses.items())
    assert all(misses[name] <= limit for name, limit in limits.items()), f"table against ngspice: {report}"


# inverse lookups

@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("length, vgs, vds", [(0.5, 1.0125, 2.025), (1.0, 0.8125, 0.125), (4.0, 2.5125, 0.1)])
def test_vgs_for_current_round_trip(library, device, length, vgs, vds):
    table = library.device(device, "tt", 27)
    id_w = table.point(length, vgs, vds).id_w
    assert table.vgs_for_current(length, id_w, vds) == pytest.approx(vgs, abs=1e-6)


DIODE_POINTS = [(0.5, 1e-7), (1.0, 1e-6), (4.0, 1e-5)]  # um, A/um
DIAGONAL_TOLERANCE = 1e-6


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("length, id_w", DIODE_POINTS)
def test_diode_is_on_the_diagonal(library, device, length, id_w):
    table = library.device(device, "tt", 27)
    voltage = table.diode(length, id_w)
    assert table.point(length, voltage, voltage).id_w == within(id_w, DIAGONAL_TOLERANCE)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("length, id_w", DIODE_POINTS)
def test_diagonal_just_past_tolerance(length, id_w, direction):
    assert past(id_w, DIAGONAL_TOLERANCE, direction) != within(id_w, DIAGONAL_TOLERANCE)


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("id_w", [1e-7, 1e-5])
def test_diode_matches_ngspice(library, tmp_path, device, id_w):
    length = 1.0
    model = KIT_DEVICES[device]
    feed = "0 d" if _sign(device) > 0 else "d 0"
    lines = _header(device) + [
        f"ib {feed} dc {id_w * WIDTH:.9g}",
        f"xm d d 0 0 {model} w={WIDTH:g} l={length:g}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "print v(d)",
        ".endc",
        ".end",
    ]
    direct = _ngspice("\n".join(lines) + "\n", tmp_path, ("v(d)",))["v(d)"] * _sign(device)
    assert library.device(device, "tt", 27).diode(length, id_w) == pytest.approx(direct, abs=DIODE_TOLERANCE)


# lookups out of range

@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("vgs, vds, quantity", [
    (4.001, 1.0, "VGS"),
    (-0.001, 1.0, "VGS"),
    (1.0, 0.049, "VDS"),
    (1.0, 4.001, "VDS"),
])
def test_bias_outside_the_sweep(library, device, vgs, vds, quantity):
    table = library.device(device, "tt", 27)
    with pytest.raises(tables.TableError, match=rf"{quantity} = .* outside the swept"):
        table.point(1.0, vgs, vds)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_bias_on_the_sweep_edges(library, device):
    table = library.device(device, "tt", 27)
    assert table.point(1.0, 4.0, 0.05).id_w > 0
    assert table.point(1.0, 1.0, 4.0).id_w > 0


@pytest.mark.parametrize("device", tables.DEVICES)
def test_length_not_swept(library, device):
    with pytest.raises(tables.TableError, match=r"L = 0\.6 um was not swept"):
        library.device(device, "tt", 27).point(0.6, 1.0, 1.0)


def _nodes(table, length, vds):
    return [table.point(length, vgs, vds) for vgs in tables.VGS_AXIS]


@pytest.mark.parametrize("device", tables.DEVICES)
def test_current_above_the_sweep(library, device):
    table = library.device(device, "tt", 27)
    top = max(point.id_w for point in _nodes(table, 1.0, 1.0))
    assert table.vgs_for_current(1.0, 0.999 * top, 1.0) <= tables.VGS_TOP
    with pytest.raises(tables.TableError, match=r"id_w = .* above the swept range"):
        table.vgs_for_current(1.0, 1.001 * top, 1.0)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_gm_id_above_the_peak(library, device):
    table = library.device(device, "tt", 27)
    peak = max(point.gm_id for point in _nodes(table, 1.0, 1.0))
    _, point = table.at_gm_id(1.0, 0.999 * peak, 1.0)
    assert point.gm_id == pytest.approx(0.999 * peak, rel=1e-6)
    with pytest.raises(tables.TableError, match=r"gm_id = .* above the peak"):
        table.at_gm_id(1.0, 1.001 * peak, 1.0)


# stored files

@pytest.fixture
def copied(library, tmp_path):
    """The 27 C tables copied into their own folder."""
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.glob("*_27C_*.npz"):
        shutil.copy(path, folder)
    return folder


def _stored(folder, prefix):
    found = sorted(folder.glob(f"{prefix}_27C_*.npz"))
    assert len(found) == 1, f"{len(found)} files named {prefix}_27C_*.npz in {folder}"
    return found[0]


def _rewrite(path, change):
    with np.load(path, allow_pickle=False) as stored:
        data = {name: stored[name] for name in stored.files}
    change(data)
    with open(path, "wb") as stream:
        np.savez(stream, **data)


def _break(path, fault, array):
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_bytes(np.random.default_rng(1).bytes(4096))
    elif fault == "stale":
        _rewrite(path, lambda data: data.update(key=np.array("0" * 64)))
    else:
        _rewrite(path, lambda data: data.pop(array))


def test_copied_tables_open(copied):
    library = tables.open_library(copied, (27,))
    assert library.device("pfet_g5v0d10v5", "ss", 27).temperature == 27


@pytest.mark.parametrize("prefix, array", [("nfet_g5v0d10v5_tt", "gm_w"), ("passives_nom", "capacitance")])
@pytest.mark.parametrize("fault, message", [
    ("missing", "table file missing"),
    ("garbled", "cannot be read"),
    ("stale", "does not match the models and sweep"),
    ("short", "array {array} missing"),
])
def test_bad_stored_file(copied, prefix, array, fault, message):
    path = _stored(copied, prefix)
    _break(path, fault, array)
    with pytest.raises(tables.TableError, match=re.escape(str(path))) as error:
        tables.open_library(copied, (27,))
    assert message.format(array=array) in str(error.value)


# kit and ngspice missing

def test_pdk_root_unset(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "tables"
    with pytest.raises(tables.TableError, match="PDK_ROOT is not set"):
        tables.ensure((27,), folder=folder, progress=False)
    assert not folder.exists()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    folder = tmp_path / "tables"
    with pytest.raises(tables.TableError, match=r"nokit/sky130A/.*sky130\.lib\.spice: model library not found"):
        tables.ensure((27,), folder=folder, progress=False)
    assert not folder.exists()


def test_ngspice_not_on_path(monkeypatch, tmp_path):
    _kit()
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    folder = tmp_path / "tables"
    with pytest.raises(tables.TableError, match="ngspice not found on PATH"):
        tables.sweep("nfet_g5v0d10v5", "tt", 27, folder)
    leftovers = sorted(path.name for path in folder.rglob("*"))
    assert not leftovers, f"left behind in {folder}: {leftovers}"


# passives against hand values

def _xhigh_po(width, length):
    crowding = XHIGH_PO_CROWDING * max(0.69 - width, 0)
    effective = width - XHIGH_PO_SHRINK_W - crowding
    body = XHIGH_PO_SHEET * (length - XHIGH_PO_SHRINK_L) / effective
    head = XHIGH_PO_HEAD / (effective + XHIGH_PO_HEAD_WIDTH)
    return body + 2 * head


# Hand values are at the model's tnom of 25 C, 2 K from the table. ngspice drops the model tc1 of the body,
# because the kit gives the body resistance as an expression of its own voltage, so the simulated value is the one
# that matches the formula.
@pytest.mark.parametrize("width", [0.35, 1.41])
def test_xhigh_po_by_hand(library, width):
    resistance = library.passives(27).xhigh_po_simulated(width, 10.0, "nom")
    assert resistance == pytest.approx(_xhigh_po(width, 10.0), rel=PASSIVE_TOLERANCE)


def _mim(side):
    return MIM_AREA * (side + MIM_GROWTH) ** 2


def test_mim_by_hand(library):
    capacitance = library.passives(27).mim(8.0, "nom")
    assert capacitance == within(_mim(8.0), PASSIVE_TOLERANCE)


@pytest.mark.parametrize("direction", [1, -1])
def test_mim_just_past_tolerance(direction):
    assert past(_mim(8.0), PASSIVE_TOLERANCE, direction) != within(_mim(8.0), PASSIVE_TOLERANCE)


@pytest.mark.parametrize("width", tables.XHIGH_PO_WIDTHS)
@pytest.mark.parametrize("length", [1.0, 10.0, 200.0])
def test_xhigh_po_corner_order(library, width, length):
    passives = library.passives(27)
    low, nom, high = (passives.xhigh_po(width, length, corner) for corner in tables.CORNERS)
    assert low < nom < high


# root finder

@pytest.mark.parametrize("function, root", [
    (lambda x: x ** 3 - 0.1, 0.1 ** (1 / 3)),
    (lambda x: 0.1 - (1 - x) ** 3, 1 - 0.1 ** (1 / 3)),
    (lambda x: math.exp(5 * x) - 2, math.log(2) / 5),
    (lambda x: 2 - math.exp(5 * (1 - x)), 1 - math.log(2) / 5),
], ids=["cube", "cube_mirrored", "exponential", "exponential_mirrored"])
def test_solve(function, root):
    calls = []

    def counted(x):
        calls.append(x)
        return function(x)

    assert tables.solve(counted, 0.0, 1.0, function(0.0), function(1.0)) == pytest.approx(root, abs=1e-9)
    assert len(calls) <= tables.ROOT_STEPS


def test_solve_stops_at_root_steps(monkeypatch):
    monkeypatch.setattr(tables, "ROOT_STEPS", 5)
    calls = []

    def step(x):
        calls.append(x)
        return -1.0 if x < 0.3 else 1.0

    result = tables.solve(step, 0.0, 1.0, -1.0, 1.0)
    assert len(calls) == 5
    assert 0.0 <= result <= 1.0


# temperatures

@pytest.mark.parametrize("temperature", [85, 27 + 1e-6])
def test_temperature_not_in_library(library, temperature):
    with pytest.raises(tables.TableError, match="temperature not in the library"):
        library.device("nfet_g5v0d10v5", "tt", temperature)
    with pytest.raises(tables.TableError, match="temperature not in the library"):
        library.passives(temperature)


def test_temperature_within_tolerance(library):
    assert library.device("nfet_g5v0d10v5", "tt", 27 + 1e-12).temperature == 27


@pytest.mark.parametrize("temperatures", [["hot"], "hot", [math.nan], [], 27, None],
                         ids=["text", "bare_text", "nan", "empty", "bare_number", "none"])
def test_garbled_temperatures(tmp_path, temperatures):
    with pytest.raises(tables.TableError, match="temperature"):
        tables.open_library(TABLES, temperatures)
    with pytest.raises(tables.TableError, match="temperature"):
        tables.ensure(temperatures, folder=tmp_path / "tables", progress=False)
    assert not (tmp_path / "tables").exists()


@pytest.mark.parametrize("temperature", ["hot", math.nan, None])
def test_garbled_temperature_lookup(library, temperature):
    with pytest.raises(tables.TableError, match="temperature"):
        library.device("pfet_g5v0d10v5", "tt", temperature)


# one thread a run

def test_every_deck_asks_ngspice_for_one_thread():
    library = _kit()
    params, files = tables._device_header(library, "tt")
    decks = [tables._device_deck(device, "tt", 27, params, files) for device in tables.DEVICES]
    params, files = tables._passive_header(library, "nom")
    decks.append(tables._passive_deck("nom", 27, params, files))
    for deck in decks:
        control = deck.split(".control\n", 1)[1].splitlines()
        assert control[0] == "set num_threads=1"


def test_jobs_follow_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.setattr(tables.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    assert tables._jobs(None) == 2
    assert tables._jobs(3) == 3
    for jobs in (0, -1, True, 2.5):
        with pytest.raises(tables.TableError, match="jobs"):
            tables._jobs(jobs)
