"""Predict bench: simulates the op-amp at one corner and holds the sizing engine's figures in sized.json against it."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

SIZED = Path("build/miller/sized.json")
PARAMS = Path("build/miller/miller_opamp.params")
LOOP_BENCH = Path("benches/loop.sp")
NOISE_BENCH = Path("benches/noise.sp")

PREDICTED = ("gain_db", "ugf_mhz", "p2_mhz", "vn_nv")
POSITIVE = ("ugf_mhz", "p2_mhz", "vn_nv")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
               "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"typ": "nom", "nom": "nom", "low": "low", "high": "high"}
VDD_RANGE = (1.0, 5.5)  # V, the thick-oxide devices' rating
TEMP_RANGE = (-55.0, 175.0)  # C
CONDITION_TOLERANCE = 1e-6  # V and C, sized.json against the corner

# open-loop sweep for p2
AC_START_HZ = 10.0
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 50
AC_POINTS = round(math.log10(AC_STOP_HZ / AC_START_HZ)) * AC_POINTS_PER_DECADE + 1
HELD_LIMIT_V = 1e-3  # OUT once the loop is opened, from the follower's OUT
LOAD_STEP = 1.2

# rational fit and the p2 rule
FIT_ORDERS = (7, 8, 9, 10)  # denominator; the numerator is one lower
FIT_ITERATIONS = 30
FIT_SCALE_HZ = 1e8
FIT_ERROR_LIMIT = 1e-3
DOUBLET_SPACING = 0.05
MATCH_LIMIT = 0.5
LOAD_SENSITIVITY_LIMIT = -0.5

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\s*(error\b|.*\berror:|.*\bfatal\b)", re.IGNORECASE)


class PredictError(Exception):
    """An input, run or measurement the bench cannot use; the message names the key, file or step."""


# inputs

def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise PredictError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PredictError(f"{name}: {text!r} is not finite")
    return value


def conditions(environment):
    """The corner, its files and its process, supply and temperature, from signoff's variables."""
    values = {}
    for key in ENVIRONMENT:
        value = environment.get(key, "").strip()
        if not value:
            raise PredictError(f"{key}: not set")
        values[key] = value

    folder = Path(values["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise PredictError(f"SIGNOFF_DIR: {folder} is not a folder")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise PredictError(f"{key}: {values[key]} is not a file")
    process = values["SIGNOFF_PROCESS"]
    if process not in PROCESSES:
        raise PredictError(f"SIGNOFF_PROCESS: {process!r} is not one of {', '.join(PROCESSES)}")
    passives = {}
    for key in ("SIGNOFF_RES", "SIGNOFF_CAP"):
        if values[key] not in PASSIVES:
            raise PredictError(f"{key}: {values[key]!r} is not one of {', '.join(PASSIVES)}")
        passives[key[8:].lower()] = PASSIVES[values[key]]

    vdd = _number(values["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = _number(values["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise PredictError(f"SIGNOFF_VDD: {vdd:g} V lies outside {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise PredictError(f"SIGNOFF_TEMP: {temp:g} C lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    return {"corner": values["SIGNOFF_CORNER"], "process": process, **passives, "vdd": vdd, "temp": temp,
            "folder": folder, "header": Path(values["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(values["SIGNOFF_NETLIST"]).resolve()}


def predictions(path, point):
    """gain_db, ugf_mhz, p2_mhz and vn_nv of the single point of sized.json at the run's corner.

    The point must have been predicted at the process, passives, supply and temperature that
    signoff simulates, or the comparison would be between two different circuits.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise PredictError(f"{path}: not a text file") from None
    try:
        sized = json.loads(text)
    except json.JSONDecodeError as error:
        raise PredictError(f"{path}: not a JSON file ({error.msg} at line {error.lineno})") from None

    points = sized.get("single_points") if isinstance(sized, dict) else None
    if not isinstance(points, list):
        raise PredictError(f"{path}: single_points missing or not a list")
    corner = point["corner"]
    matches = [entry for entry in points if isinstance(entry, dict) and entry.get("corner") == corner]
    if not matches:
        raise PredictError(f"{path}: single_points has no entry for corner {corner}")
    if len(matches) > 1:
        raise PredictError(f"{path}: single_points has {len(matches)} entries for corner {corner}")
    entry = matches[0]
    where = f"{path}: single_points[{corner}]"

    for key in ("process", "res", "cap"):
        if entry.get(key) != point[key]:
            raise PredictError(f"{where}.{key}: predicted at {entry.get(key)!r}, but the run is at {point[key]!r}")
    for key, unit in (("vdd", "V"), ("temp", "C")):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"{where}.{key}: expected a finite number, got {value!r}")
        if abs(value - point[key]) > CONDITION_TOLERANCE:
            raise PredictError(f"{where}.{key}: predicted at {value:g} {unit}, but the run is at {point[key]:g} {unit}")

    figures = entry.get("figures")
    if not isinstance(figures, dict):
        raise PredictError(f"{where}.figures: missing or not a table")
    result = {}
    for key in PREDICTED:
        if key not in figures:
            raise PredictError(f"{where}.figures.{key}: missing")
        value = figures[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"{where}.figures.{key}: expected a finite number, got {value!r}")
        if key in POSITIVE and value <= 0:
            raise PredictError(f"{where}.figures.{key}: must be positive, got {value!r}")
        result[key] = float(value)
    return result


# decks and runs

def _head(title, point):
    return [f"* {title}", f".include {point['header']}", f".temp {point['temp']:.10g}",
            f".param vdd={point['vdd']:.10g}", f".include {point['netlist']}"]


def _checked_threads(text, source):
    lines = [line.strip() for line in text.splitlines()]
    for index, line in enumerate(lines):
        if line.lower() == ".control":
            following = next((other for other in lines[index + 1:] if other), "")
            if following != "set num_threads=1":
                raise PredictError(f"{source}: the .control block does not begin with set num_threads=1")
    return text


def bench_deck(bench, point, root):
    """A bench deck of benches/ with the corner's header, supply, temperature and netlist in place of its title."""
    try:
        text = Path(root, bench).read_text()
    except OSError as error:
        raise PredictError(f"{bench}: cannot be read ({error.strerror})") from None
    if "\n" not in text:
        raise PredictError(f"{bench}: holds no more than a title line")
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(Path(root).resolve()))
    return _checked_threads("\n".join(_head(title.lstrip("* "), point)) + "\n" + body, bench)


def open_loop_deck(point, root):
    """The open-loop gain from INN at the follower's operating point, swept at CL and at LOAD_STEP times CL."""
    lines = _head("predict: open-loop gain of the op-amp at VDD/2", point) + [
        f".include {Path(root, PARAMS).resolve()}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vcm inp 0 {vdd/2}",
        "iref ibias vss {i_ref}",
        "xdut vdd vss inp inn out ibias miller_opamp",
        "cload out vss {c_load}",
        "* efb closes the loop for the operating point; set to zero, it leaves INN at INP plus vdrive",
        "efb fb inp out inp 1",
        "vdrive inn fb dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "* The open loop multiplies the follower's input error by its gain, so its operating point is",
        "* solved tighter than usual (OUT moved 3 mV at ff with the default reltol).",
        "option reltol=1e-6",
        "op",
        "let held_v = v(out)",
        "echo held_v = $&held_v",
        "let step_v = v(out) - v(inp)",
        "alter efb gain = 0",
        "alter vdrive dc = step_v",
        "op",
        "let open_v = v(out)",
        "echo open_v = $&open_v",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "wrdata open_loop.txt v(out) v(inn)",
        f"let heavy_f = @cload[capacitance] * {LOAD_STEP:g}",
        "alter cload capacitance = $&heavy_f",
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "wrdata open_loop_heavy.txt v(out) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    """Runs one deck in folder with ngspice and returns what it printed; a failed run raises."""
    if shutil.which("ngspice") is None:
        raise PredictError("ngspice: not found on PATH")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else output.strip().splitlines()[-1] if output.strip() else "no output"
        raise PredictError(f"{deck}: ngspice failed (exit {result.returncode}): {reason}")
    return result.stdout


def printed(stdout, names, source):
    """name = value lines among what a deck printed; each name exactly once, with a finite number."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise PredictError(f"{source}: {name} printed twice")
        found[name] = _number(match.group(2), f"{source}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PredictError(f"{source}: {', '.join(missing)} not printed")
    return found


def read_sweep(path):
    """Frequency and V(OUT)/V(INN) of a wrdata file of the open-loop deck."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise PredictError(f"{path}: not written by ngspice") from None
    if not lines or lines[0].split() != ["frequency", "v(out)", "v(out)", "v(inn)", "v(inn)"]:
        raise PredictError(f"{path}: header does not list frequency, v(out) and v(inn)")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise PredictError(f"{path}: line {number} is not a row of numbers") from None
        if len(row) != 5 or not all(math.isfinite(value) for value in row):
            raise PredictError(f"{path}: line {number} does not hold five finite numbers")
        rows.append(row)
    if len(rows) != AC_POINTS:
        raise PredictError(f"{path}: {len(rows)} frequencies, expected {AC_POINTS}")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PredictError(f"{path}: frequencies are not positive and rising")
    drive = data[:, 3] + 1j * data[:, 4]
    if np.any(np.abs(drive) == 0):
        raise PredictError(f"{path}: v(inn) is zero, so no gain can be taken")
    return frequency, (data[:, 1] + 1j * data[:, 2]) / drive


# p2 from the open-loop response

def rational_fit(frequency_hz, response, order, iterations=FIT_ITERATIONS):
    """Poles and zeros in Hz (s/2pi) of N(s)/D(s), D of the given order and N one lower, and the fit's error.

    Sanathanan-Koerner iteration: each pass solves the linearised problem N - H D = 0 by least
    squares, weighted by 1/|D| of the pass before, with D(0) = 1. s is scaled by FIT_SCALE_HZ and
    the columns are normalised, which keeps the powers of s near one another in size. The error
    is the largest |fit/H - 1| over the sweep.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    s = 1j * frequency / FIT_SCALE_HZ
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = [s**power for power in range(order)] + [-response * s**power for power in range(1, order + 1)]
        matrix = np.array(columns).T / weight[:, None]
        stacked = np.vstack([matrix.real, matrix.imag])
        target = np.concatenate([(response / weight).real, (response / weight).imag])
        norms = np.linalg.norm(stacked, axis=0)
        if not np.all(np.isfinite(stacked)) or np.any(norms == 0):
            raise PredictError(f"p2 fit: order {order} cannot be set up on this sweep")
        solution = np.linalg.lstsq(stacked / norms, target, rcond=None)[0] / norms
        numerator, denominator = solution[:order], np.concatenate([[1.0], solution[order:]])
        weight = np.abs(np.polyval(denominator[::-1], s))
        if not np.all(np.isfinite(weight)) or np.any(weight == 0):
            raise PredictError(f"p2 fit: order {order} does not converge")
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(fitted / response - 1)))
    return {"order": order, "poles": np.roots(denominator[::-1]) * FIT_SCALE_HZ,
            "zeros": np.roots(numerator[::-1]) * FIT_SCALE_HZ, "error": error}


def fit_pair(frequency, light, heavy):
    """Fits of the two sweeps at the lowest order of FIT_ORDERS that brings both within FIT_ERROR_LIMIT."""
    best = math.inf
    for order in FIT_ORDERS:
        fits = rational_fit(frequency, light, order), rational_fit(frequency, heavy, order)
        worst = max(fit["error"] for fit in fits)
        if worst <= FIT_ERROR_LIMIT:
            return fits
        best = min(best, worst)
    raise PredictError(f"p2 fit: no order from {FIT_ORDERS[0]} to {FIT_ORDERS[-1]} fits the open-loop gain within "
                       f"{FIT_ERROR_LIMIT:g} (best {best:.3g})")


def _stable(fit, band):
    return [pole for pole in fit["poles"] if pole.real < 0 and band[0] <= abs(pole) <= band[1]]


def _matched(light, heavy):
    """Each light pole's partner among the heavy poles, closest pairs first, each heavy pole used once."""
    pairs = sorted((abs(one - other) / abs(one), index, other_index)
                   for index, one in enumerate(light) for other_index, other in enumerate(heavy))
    partner, used = {}, set()
    for _, index, other_index in pairs:
        if index not in partner and other_index not in used:
            partner[index] = heavy[other_index]
            used.add(other_index)
    return partner


def _groups(poles):
    """Indices of the poles as real poles and conjugate pairs."""
    groups, used = [], set()
    for index, pole in enumerate(poles):
        if index in used:
            continue
        used.add(index)
        if pole.imag != 0:
            partner = min((other for other in range(len(poles)) if other not in used),
                          key=lambda other: abs(poles[other] - pole.conjugate()), default=None)
            if partner is not None:
                used.add(partner)
                groups.append((index, partner))
                continue
        groups.append((index,))
    return groups


def second_pole(light, heavy, band=(AC_START_HZ, AC_STOP_HZ), step=LOAD_STEP):
    """p2 in Hz: the pole that follows CL, from fits of the sweeps at CL (light) and at step times CL (heavy).

    A pole within DOUBLET_SPACING of a zero of its own fit is a doublet, which the response hardly
    shows and the fit places poorly, and is passed over. Each pole is matched to one pole of the
    heavy fit, closest pairs first, and its load sensitivity is d ln|p| / d ln CL. A conjugate pair
    counts as one pole whose sensitivity is that of the product of its two roots, because p2 can meet
    another pole and form a pair at CL that is real again at the heavier load. p2 is the pole with
    the most negative sensitivity, which must be LOAD_SENSITIVITY_LIMIT or lower. The table of every
    candidate is returned with it.
    """
    table = []
    poles = _stable(light, band)
    partner = _matched(poles, _stable(heavy, band))
    for members in _groups(poles):
        magnitude = math.prod(abs(poles[index]) for index in members) ** (1 / len(members))
        spacing = min((abs(poles[members[0]] - zero) / abs(poles[members[0]]) for zero in light["zeros"]),
                      default=math.inf)
        if spacing < DOUBLET_SPACING:
            table.append({"pole_hz": magnitude, "doublet": True})
            continue
        if any(index not in partner or abs(partner[index] - poles[index]) > MATCH_LIMIT * abs(poles[index])
               for index in members):
            table.append({"pole_hz": magnitude, "doublet": False, "sensitivity": None})
            continue
        ratio = math.prod(abs(partner[index]) / abs(poles[index]) for index in members)
        table.append({"pole_hz": magnitude, "doublet": False, "pair": len(members) == 2,
                      "sensitivity": math.log(ratio) / math.log(step)})

    scored = [entry for entry in table if entry.get("sensitivity") is not None]
    if not scored:
        raise PredictError("p2: no pole of the open-loop gain could be followed from CL to the heavier load")
    chosen = min(scored, key=lambda entry: entry["sensitivity"])
    if chosen["sensitivity"] > LOAD_SENSITIVITY_LIMIT:
        raise PredictError(f"p2: no pole follows CL (steepest d ln|p|/d ln CL is {chosen['sensitivity']:.2f} at "
                           f"{chosen['pole_hz'] / 1e6:.3g} MHz, limit {LOAD_SENSITIVITY_LIMIT:g})")
    return chosen["pole_hz"], table


def check_held(levels):
    """OUT of the opened loop must sit within HELD_LIMIT_V of the follower's OUT."""
    miss = levels["open_v"] - levels["held_v"]
    if abs(miss) > HELD_LIMIT_V:
        raise PredictError(f"open loop: OUT moved {miss * 1e3:.3g} mV when the loop was opened, more than "
                           f"{HELD_LIMIT_V * 1e3:g} mV, so the sweep is not at the follower's operating point")


def measure_p2(point, root, text=None):
    """p2 in Hz and the record of its fit; text replaces the open-loop deck, for a deck changed by a test."""
    for stale in ("open_loop.txt", "open_loop_heavy.txt"):
        (point["folder"] / stale).unlink(missing_ok=True)
    stdout = run(text or open_loop_deck(point, root), point["folder"], "predict_open_loop")
    check_held(printed(stdout, ("held_v", "open_v"), "predict_open_loop.sp"))
    frequency, light = read_sweep(point["folder"] / "open_loop.txt")
    heavy_frequency, heavy = read_sweep(point["folder"] / "open_loop_heavy.txt")
    if not np.allclose(frequency, heavy_frequency, rtol=1e-9):
        raise PredictError("open loop: the two sweeps have different frequencies")
    # the open-loop gain from INN is inverting
    fits = fit_pair(frequency, -light, -heavy)
    p2, table = second_pole(*fits)
    return p2, {"order": fits[0]["order"], "error": max(fit["error"] for fit in fits), "poles": table}


# comparison

def errors(simulated, predicted):
    """Absolute errors of the simulated figures against the predicted ones."""
    return {
        "gain_err_db": abs(simulated["gain_db"] - predicted["gain_db"]),
        "gbw_err_pct": abs(simulated["ugf_mhz"] / predicted["ugf_mhz"] - 1) * 100,
        "p2_err_pct": abs(simulated["p2_mhz"] / predicted["p2_mhz"] - 1) * 100,
        "noise_err_pct": abs(simulated["vn_nv"] / predicted["vn_nv"] - 1) * 100,
    }


def simulate(point, root):
    loop = printed(run(bench_deck(LOOP_BENCH, point, root), point["folder"], "predict_loop"),
                   ("gain_db", "ugf_mhz"), str(LOOP_BENCH))
    noise = printed(run(bench_deck(NOISE_BENCH, point, root), point["folder"], "predict_noise"),
                    ("vn_nv",), str(NOISE_BENCH))
    p2_hz, record = measure_p2(point, root)
    for name, value in (("ugf_mhz", loop["ugf_mhz"]), ("vn_nv", noise["vn_nv"])):
        if not value > 0:
            raise PredictError(f"{name}: simulated {value!r}, not positive")
    return {"gain_db": loop["gain_db"], "ugf_mhz": loop["ugf_mhz"], "p2_mhz": p2_hz / 1e6,
            "vn_nv": noise["vn_nv"]}, record


def main(environment=os.environ, root="."):
    try:
        point = conditions(environment)
        predicted = predictions(Path(root, SIZED), point)
        simulated, record = simulate(point, root)
        result = errors(simulated, predicted)
        summary = {"corner": point["corner"], "simulated": simulated, "predicted": predicted, "errors": result,
                   "p2_fit": record}
        (point["folder"] / "predict.json").write_text(json.dumps(summary, indent=1) + "\n")
    except PredictError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"predict: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
