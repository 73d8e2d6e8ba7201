"""Transistor-level ngspice decks of a sized op-amp, for checking the engine's operating point."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from agatesizer import sizing, tables
from agatesizer.block import KIT_DEVICES

GROUPS = ("m1", "m2", "m3", "m4", "m6", "m8", "m7", "m5")
NETS = ("INP", "INN", "OUT", "VDD", "VSS", "IBIAS", "TAIL", "D1", "N1", "ITAIL", "IINV", "X")
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
BENCHES = ("follower", "servo", "loop", "window")
DEFAULT_BENCHES = ("follower", "servo", "loop")
PRINTED = {"follower": ("i_diff_ua", "i_inv_ua", "follower_out_v", "tail_v"),
           "servo": ("vos_mv", "servo_out_v", "held_out_v")}
AC_VECTORS = {"servo": ("v(out_s)", "v(dif_s)"), "loop": ("v(out_l)", "v(inn_l)")}

# servo and loop break
SERVO_GAIN = 1e4
SERVO_SETTLED = 1e-3  # V, OUT from VDD/2
BREAK_INDUCTANCE = 1e6  # H
BREAK_CAPACITANCE = 1e3  # F
AC_START = 0.1  # Hz
AC_STOP = 1e10  # Hz
AC_POINTS = 50  # a decade
GAIN_FREQUENCY = 1.0  # Hz
LOW_PHASE_LIMIT = 5.0  # deg, loop gain phase at AC_START

# gain window: OUT held by the servo at targets this far inside the rails, in these steps
WINDOW_MARGIN = 0.05  # V
WINDOW_STEP = 0.005  # V
WINDOW_TARGETS_LIMIT = 2000
# the gain is read from input steps of a few uV, so the window run converges far tighter than usual
WINDOW_OPTIONS = "option reltol=1e-7 vntol=1e-13 abstol=1e-16"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\s*(error\b|.*\berror:|.*\bfatal\b)", re.IGNORECASE)


class DeckError(Exception):
    """A sized design, point or run the deck cannot use; the message names the key or file."""


def _number(value):
    return f"{value:.9g}"


def _field(table, key, where, kind):
    if not isinstance(table, dict) or key not in table:
        raise DeckError(f"{where}{key}: missing")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeckError(f"{where}{key}: expected a finite number, got {value!r}")
        return float(value)
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise DeckError(f"{where}{key}: expected a whole number, got {value!r}")
    if kind is str and not isinstance(value, str):
        raise DeckError(f"{where}{key}: expected a name, got {value!r}")
    if kind is dict and not isinstance(value, dict):
        raise DeckError(f"{where}{key}: expected a table, got {value!r}")
    if kind is list and not isinstance(value, list):
        raise DeckError(f"{where}{key}: expected a list, got {value!r}")
    return value


def _positive(table, key, where):
    value = _field(table, key, where, float)
    if value <= 0:
        raise DeckError(f"{where}{key}: must be positive, got {value!r}")
    return value


def _net(table, key, where):
    value = _field(table, key, where, str)
    if value not in NETS:
        raise DeckError(f"{where}{key}: net {value!r} is not one of {', '.join(NETS)}")
    return value


# sized design and point

def check_point(point):
    """process, res, cap, vdd and temp of one point of sized.json, checked."""
    process = _field(point, "process", "point.", str)
    if process not in tables.PROCESSES:
        raise DeckError(f"point.process: {process!r} is not one of {', '.join(tables.PROCESSES)}")
    corners = {}
    for key in ("res", "cap"):
        corners[key] = _field(point, key, "point.", str)
        if corners[key] not in tables.CORNERS:
            raise DeckError(f"point.{key}: {corners[key]!r} is not one of {', '.join(tables.CORNERS)}")
    temp = _field(point, "temp", "point.", float)
    if not -273.15 < temp < 1000:
        raise DeckError(f"point.temp: {temp:g} C is outside -273.15 to 1000 C")
    return {"process": process, **corners, "vdd": _positive(point, "vdd", "point."), "temp": temp}


def _groups(sized):
    groups = _field(sized, "groups", "", dict)
    checked = {}
    for name in GROUPS:
        where = f"groups.{name}."
        group = _field(groups, name, "groups.", dict)
        device = _field(group, "device", where, str)
        if device not in KIT_DEVICES:
            raise DeckError(f"{where}device: {device!r} is not one of {', '.join(KIT_DEVICES)}")
        units = _field(group, "units", where, int)
        if units < 1:
            raise DeckError(f"{where}units: must be at least 1, got {units}")
        checked[name] = {
            "model": KIT_DEVICES[device],
            "device": device,
            "length": _positive(group, "length_um", where),
            "finger": _positive(group, "finger_width_um", where),
            "units": units,
            **{key: _net(group, key, where) for key in ("drain", "gate", "source", "body")},
        }
    return checked


def compensation(sized, point, passives):
    """Cc in F and Rc in ohm at a point, from the passive tables the engine reads.

    passives is the tables.Passives of the point's temperature.
    """
    point = check_point(point)
    cc = _field(sized, "cc", "", dict)
    rc = _field(sized, "rc", "", dict)
    units = _field(cc, "units", "cc.", int)
    if units < 1:
        raise DeckError(f"cc.units: must be at least 1, got {units}")
    side = _positive(cc, "unit_side_um", "cc.")
    width = _positive(rc, "width_um", "rc.")
    length = _positive(rc, "length_um", "rc.")
    if abs(passives.temperature - point["temp"]) > 1e-9:
        raise DeckError(f"point.temp: {point['temp']:g} C, but the passive tables are at {passives.temperature:g} C")
    try:
        capacitance = units * passives.mim(side, point["cap"])
    except tables.TableError as error:
        raise DeckError(f"cc.unit_side_um: {error}") from None
    try:
        resistance = passives.xhigh_po(width, length, point["res"])
    except tables.TableError as error:
        raise DeckError(f"rc: {error}") from None
    return capacitance, resistance


# deck

def model_lines(process):
    """Parameters and fet model files of one process section, as the device tables load them."""
    try:
        library = tables._library()
        params, files = tables._device_header(library, process)
    except tables.TableError as error:
        raise DeckError(str(error)) from None
    return [*params, *(f".include {path}" for path in files)]


def _junction(group):
    """ad, as, pd and ps of one finger, as the netlist writer gives them."""
    if abs(group["finger"] - tables.REFERENCE_WIDTH) > 1e-9:
        raise DeckError(f"finger_width_um: {group['finger']:g} um, the tables' junctions are for "
                        f"{tables.REFERENCE_WIDTH:g} um")
    area, perimeter = tables._junction(group["device"], group["length"])
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def opamp_lines(sized, capacitance, resistance, wiring_scale=1.0):
    """The op-amp as one subcircuit, one kit device line a finger, with the engine's wiring times wiring_scale.

    ITAIL and IINV reach TAIL and OUT through 0 V sources so that the bank currents can be read.
    """
    groups = _groups(sized)
    cc = _field(sized, "cc", "", dict)
    rc = _field(sized, "rc", "", dict)
    ends = _field(rc, "ends", "rc.", list)
    if len(ends) != 2:
        raise DeckError(f"rc.ends: expected two nets, got {ends!r}")
    ends = [_net({"ends": end}, "ends", "rc.") for end in ends]

    lines = [f".subckt miller_opamp {' '.join(PORTS)}", "vtail ITAIL TAIL 0", "vinv IINV OUT 0"]
    for name, group in groups.items():
        junction = _junction(group)
        for unit in range(1, group["units"] + 1):
            for finger in "ab":
                lines.append(f"X{name}_{unit}{finger} {group['drain']} {group['gate']} {group['source']} "
                             f"{group['body']} {group['model']} W={group['finger']:g} L={group['length']:g} {junction}")
    lines.append(f"ccomp {_net(cc, 'top', 'cc.')} {_net(cc, 'bottom', 'cc.')} {_number(capacitance)}")
    lines.append(f"rcomp {ends[0]} {ends[1]} {_number(resistance)}")

    # the wiring the engine sizes with, so that both see the same circuit
    units = _field(cc, "units", "cc.", int)
    if units < 1:
        raise DeckError(f"cc.units: must be at least 1, got {units}")
    if isinstance(wiring_scale, bool) or not isinstance(wiring_scale, (int, float)) or not 0 <= wiring_scale <= 10:
        raise DeckError(f"wiring_scale: expected a number from 0 to 10, got {wiring_scale!r}")
    for net, wiring in sizing.wiring(units, wiring_scale).items():
        lines.append(f"cwiring_{net.lower()} {net} VSS {_number(wiring)}")
    lines.append(".ends")
    return lines


def _bench_lines(bench, load, ibias):
    tag = bench[0]
    if bench == "follower":
        lines = ["xf vdd 0 cm out_f out_f ibias_f miller_opamp"]
    elif bench == "servo":
        # only the differential input moves; vhold takes over from the servo before the AC run
        lines = [
            "xs vdd 0 inp_s inn_s out_s ibias_s miller_opamp",
            "einp inp_s cm dif_s 0 0.5",
            "einn inn_s cm dif_s 0 -0.5",
            f"eservo servo_s 0 cm out_s {_number(SERVO_GAIN)}",
            "vhold dif_s servo_s dc 0 ac 1",
        ]
    elif bench == "window":
        # as the servo bench, but the servo holds OUT at the target on target_w
        lines = [
            "xw vdd 0 inp_w inn_w out_w ibias_w miller_opamp",
            "einp_w inp_w cm dif_w 0 0.5",
            "einn_w inn_w cm dif_w 0 -0.5",
            f"eservo_w servo_w 0 target_w out_w {_number(SERVO_GAIN)}",
            "vhold_w dif_w servo_w dc 0 ac 1",
            "vtarget_w target_w 0 dc 0",
        ]
    else:
        lines = [
            "xl vdd 0 cm inn_l out_l ibias_l miller_opamp",
            f"lloop out_l inn_l {_number(BREAK_INDUCTANCE)}",
            f"cloop inn_l ac_l {_number(BREAK_CAPACITANCE)}",
            "vac_l ac_l 0 dc 0 ac 1",
        ]
    return [f"* {bench}", *lines, f"ibias_{tag} ibias_{tag} 0 dc {_number(ibias)}",
            f"cload_{tag} out_{tag} 0 {_number(load)}"]


def window_targets(vdd):
    """OUT targets of the window bench, mid-supply among them, from WINDOW_MARGIN inside each rail."""
    count = int(math.floor((vdd / 2 - WINDOW_MARGIN) / WINDOW_STEP + 1e-9))
    targets = [vdd / 2 + step * WINDOW_STEP for step in range(-count, count + 1)]
    if len(targets) > WINDOW_TARGETS_LIMIT:
        raise DeckError(f"point.vdd: {vdd:g} V needs {len(targets)} window targets, more than {WINDOW_TARGETS_LIMIT}")
    if len(targets) < 3:
        raise DeckError(f"point.vdd: {vdd:g} V leaves no window between the rails")
    return targets


def _window_lines(vdd):
    targets = window_targets(vdd)
    return [
        WINDOW_OPTIONS,
        f"dc vtarget_w {_number(targets[0])} {_number(targets[-1])} {_number(WINDOW_STEP)}",
        "wrdata window.txt v(out_w) v(dif_w)",
    ]


def deck(sized, point, capacitance, resistance, benches=DEFAULT_BENCHES, title="engine operating point",
         wiring_scale=1.0):
    """Deck text of the op-amp at one point, with the chosen benches side by side."""
    point = check_point(point)
    conditions = _field(sized, "conditions", "", dict)
    load = _positive(conditions, "load_f", "conditions.")
    ibias = _positive(conditions, "ibias_a", "conditions.")
    if not benches or any(bench not in BENCHES for bench in benches):
        raise DeckError(f"benches: {benches!r} must name some of {', '.join(BENCHES)}")
    for name, value in (("cc", capacitance), ("rc", resistance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DeckError(f"{name}: expected a positive value, got {value!r}")
    vdd = point["vdd"]

    label = f"{point['process']} res {point['res']} cap {point['cap']} {vdd:g} V {point['temp']:g} C"
    lines = [f"* {title}, {label}, generated by tests/opamp_deck.py", *model_lines(point["process"]),
             f".temp {_number(point['temp'])}", ""]
    lines += opamp_lines(sized, capacitance, resistance, wiring_scale)
    lines += ["", f"vdd vdd 0 dc {_number(vdd)}", f"vcm cm 0 dc {_number(vdd / 2)}"]
    for bench in BENCHES:
        if bench in benches:
            lines += _bench_lines(bench, load, ibias)

    lines += ["", ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames", "op"]
    if "follower" in benches:
        lines += ["let i_diff_ua = i(v.xf.vtail) * 1e6", "let i_inv_ua = i(v.xf.vinv) * 1e6",
                  "let follower_out_v = v(out_f)", "let tail_v = v(xf.tail)",
                  "print " + " ".join(PRINTED["follower"])]
    if "servo" in benches:
        # An LC pair in the servo path left the AC gain numerically noisy from a few Hz up at half the corners,
        # so the servo is replaced by a DC source of the input it found and the loop is opened outright.
        lines += ["let vos_mv = v(dif_s) * 1e3", "let servo_out_v = v(out_s)", "print vos_mv servo_out_v",
                  "let held = v(dif_s)", "alter eservo gain = 0", "alter vhold dc = held", "op",
                  "let held_out_v = v(out_s)", "print held_out_v"]
    analysed = [vector for bench in AC_VECTORS if bench in benches for vector in AC_VECTORS[bench]]
    if analysed:
        lines += [f"ac dec {AC_POINTS} {_number(AC_START)} {_number(AC_STOP)}", "wrdata ac.txt " + " ".join(analysed)]
    if "window" in benches:
        lines += _window_lines(vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write(path, text):
    """Writes through a temporary name, so a failed write leaves no partial deck."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# run and measurement

def parse_figures(stdout, names):
    """name = value lines printed by the deck; every name must appear once with a number."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise DeckError(f"ngspice output: {name} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise DeckError(f"ngspice output: {name} = {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise DeckError(f"ngspice output: {name} = {value!r} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"ngspice output: {', '.join(missing)} missing")
    return found


def _numeric_rows(path, lines, width):
    """Rows of a wrdata file below its header, each of width finite numbers."""
    rows = []
    for number, line in enumerate(lines, 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DeckError(f"{path}: line {number} is not a row of numbers") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise DeckError(f"{path}: line {number} has {len(row)} values, expected {width} finite ones")
        rows.append(row)
    return rows


def parse_ac(path, names):
    """Frequency and complex vectors of a wrdata file written with one scale column and vector names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise DeckError(f"{path}: not written by ngspice") from None
    if not lines:
        raise DeckError(f"{path}: empty")
    header = lines[0].split()
    # wrdata names the real and the imaginary column alike
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise DeckError(f"{path}: header {lines[0].strip()!r} does not list frequency and {', '.join(names)}")
    rows = _numeric_rows(path, lines[1:], len(expected))
    if len(rows) < 2:
        raise DeckError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DeckError(f"{path}: frequencies are not positive and rising")
    vectors = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, vectors


def gain_at(frequency, gain, at=GAIN_FREQUENCY):
    """|gain| in dB at one frequency of the sweep."""
    index = np.flatnonzero(np.abs(frequency / at - 1) < 1e-6)
    if not len(index):
        raise DeckError(f"ac sweep: {at:g} Hz is not one of its frequencies")
    magnitude = abs(gain[index[0]])
    if not magnitude > 0:
        raise DeckError(f"ac sweep: gain at {at:g} Hz is zero")
    return 20 * math.log10(magnitude)


def crossover(frequency, gain):
    """Unity-gain frequency in Hz and phase margin in degrees of a loop gain that starts near 0 deg.

    The crossing is interpolated in log frequency and log magnitude. A loop gain that does not start
    above 1 near 0 deg, or does not fall through 1 exactly once, gives no figure.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 2:
        raise DeckError("loop gain: frequency and gain must be equal-length sweeps of at least two points")
    magnitude = np.abs(gain)
    if not np.all(magnitude > 0):
        raise DeckError("loop gain: zero magnitude in the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOW_PHASE_LIMIT:
        raise DeckError(f"loop gain: phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, expected within "
                        f"{LOW_PHASE_LIMIT:g} deg of 0, so the loop is not negative feedback")
    above = magnitude >= 1
    if not above[0]:
        raise DeckError(f"loop gain: below 1 already at {frequency[0]:g} Hz")
    if above[-1]:
        raise DeckError(f"loop gain: still above 1 at {frequency[-1]:g} Hz")
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) != 1:
        raise DeckError(f"loop gain: crosses 1 {len(changes)} times, so the margin is ambiguous")
    k = int(changes[0])
    low, high = np.log(magnitude[k]), np.log(magnitude[k + 1])
    fraction = low / (low - high)
    logs = np.log(frequency[k:k + 2])
    ugf = math.exp(logs[0] + fraction * (logs[1] - logs[0]))
    margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(ugf), float(margin)


def servo_offset(figures, vdd):
    """V(INP) - V(INN) in mV, once the servo and then the held input have kept OUT at VDD/2."""
    for name, what in (("servo_out_v", "servo"), ("held_out_v", "held input")):
        miss = figures[name] - vdd / 2
        if abs(miss) > SERVO_SETTLED:
            raise DeckError(f"{what}: OUT sits {miss * 1e3:.3g} mV from VDD/2, more than "
                            f"{SERVO_SETTLED * 1e3:g} mV, so the offset and gain are not measured")
    return figures["vos_mv"]


def parse_window(path, vdd):
    """OUT and the held input at every window target, from the wrdata file of the window run."""
    path = Path(path)
    count = len(window_targets(vdd))
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise DeckError(f"{path}: not written by ngspice") from None
    if not lines or lines[0].split() != ["v-sweep", "v(out_w)", "v(dif_w)"]:
        raise DeckError(f"{path}: header does not list v-sweep, v(out_w) and v(dif_w)")
    rows = _numeric_rows(path, lines[1:], 3)
    if len(rows) != count:
        raise DeckError(f"{path}: {len(rows)} targets, expected {count}")
    data = np.array(rows)
    return data[:, 1], data[:, 2]


def window_gains(outputs, inputs):
    """Gain at every target but the two ends, by central differences of OUT against the held input."""
    outputs, inputs = np.asarray(outputs, dtype=float), np.asarray(inputs, dtype=float)
    rise = inputs[2:] - inputs[:-2]
    if np.any(rise <= 0):
        raise DeckError("window: the held input does not rise with OUT, so the gain is not positive everywhere")
    return outputs[1:-1], (outputs[2:] - outputs[:-2]) / rise


def gain_window(outputs, gains, vdd):
    """Low and high OUT where the gain has fallen 6 dB from its value at mid-supply.

    Each edge is interpolated linearly between the last target inside and the first outside. A gain
    that holds out to the last target gives no edge.
    """
    middle = len(outputs) // 2
    if len(outputs) != len(gains) or len(outputs) < 3 or abs(outputs[middle] - vdd / 2) > SERVO_SETTLED:
        raise DeckError("window: OUT at the middle target is not mid-supply, so the servo did not settle")
    half = gains[middle] / 2
    edges = []
    for direction in (-1, 1):
        index = middle
        while 0 <= index + direction < len(gains) and gains[index + direction] >= half:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(gains):
            raise DeckError(f"window: the gain stays within 6 dB out to {outputs[index]:.3f} V")
        fraction = (gains[index] - half) / (gains[index] - gains[outside])
        edges.append(outputs[index] + fraction * (outputs[outside] - outputs[index]))
    return edges[0], edges[1]


def run(text, folder, name="engine"):
    """Runs a deck in its own folder and returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice: not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    write(path, text)
    for stale in ("ac.txt", "window.txt"):
        (folder / stale).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-n", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + "\n" + result.stderr
    errors = [line.strip() for line in output.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else "no error line"
        raise DeckError(f"{path}: ngspice failed (exit {result.returncode}): {reason}")
    return result.stdout


def simulate(sized, point, passives, folder, benches=DEFAULT_BENCHES, wiring_scale=1.0):
    """Figures of the op-amp at one point: currents in uA, offset in mV, gain in dB, ugf in MHz, margin in deg."""
    point = check_point(point)
    capacitance, resistance = compensation(sized, point, passives)
    stdout = run(deck(sized, point, capacitance, resistance, benches, wiring_scale=wiring_scale), folder)
    result = {"cc_f": capacitance, "rc_ohm": resistance}

    names = [name for bench in PRINTED if bench in benches for name in PRINTED[bench]]
    figures = parse_figures(stdout, names)
    result.update(figures)
    if "servo" in benches:
        result["vos_mv"] = servo_offset(figures, point["vdd"])

    analysed = [vector for bench in AC_VECTORS if bench in benches for vector in AC_VECTORS[bench]]
    if analysed:
        frequency, vectors = parse_ac(Path(folder) / "ac.txt", analysed)
        if "servo" in benches:
            result["gain_db"] = gain_at(frequency, vectors["v(out_s)"] / vectors["v(dif_s)"])
        if "loop" in benches:
            loop = -vectors["v(out_l)"] / vectors["v(inn_l)"]
            result["loop_gain_db"] = gain_at(frequency, loop)
            ugf, margin = crossover(frequency, loop)
            result.update(ugf_mhz=ugf * 1e-6, pm_deg=margin)
    if "window" in benches:
        outputs, gains = window_gains(*parse_window(Path(folder) / "window.txt", point["vdd"]))
        low, high = gain_window(list(outputs), list(gains), point["vdd"])
        result.update(swing_low_v=low, swing_high_v=high, swing_vpp=high - low)
    return result
