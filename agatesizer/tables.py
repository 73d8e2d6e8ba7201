"""Device and passive tables swept in ngspice from the SKY130 models, cached as .npz files."""

import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .block import KIT_DEVICES

REFERENCE_WIDTH = 20.0  # um
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# sweep grid, magnitudes for both devices
VGS_STEP = 0.025
VGS_TOP = 4.0
VDS_STEP = 0.05
VDS_BOTTOM = 0.05
VDS_TOP = 4.0

# noise grid
NOISE_FREQUENCY = 100e3
NOISE_VGS_STEP = 0.1
NOISE_VDS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5, 4.0)

# passives
CORNERS = ("low", "nom", "high")
PASSIVE_SECTION = "tt"
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
XHIGH_PO_LENGTHS = (1.0, 1.5, 2.0, 3.0, 5.0, 7.5, 10.0, 15.0, 20.0, 30.0, 50.0, 75.0, 100.0, 150.0, 200.0)
XHIGH_PO_BIAS = 0.01  # V across each resistor
MIM_SIDE_STEP = 0.5
MIM_SIDE_FIRST = 2.0
MIM_SIDE_LAST = 40.0
MIM_FREQUENCY = 1e6

FORMAT = 6
TOLERANCE = 1e-9
ROOT_STEPS = 60
ROOT_TOLERANCE = 1e-9
ROOT_RESIDUAL = 1e-12


class TableError(Exception):
    pass


def _grid(first, last, step):
    count = int(round((last - first) / step)) + 1
    return np.round(first + step * np.arange(count), 9)


VGS_AXIS = _grid(0.0, VGS_TOP, VGS_STEP)
VDS_AXIS = _grid(VDS_BOTTOM, VDS_TOP, VDS_STEP)
NOISE_VGS_AXIS = _grid(0.0, VGS_TOP, NOISE_VGS_STEP)
NOISE_VDS_AXIS = np.array(NOISE_VDS)
MIM_SIDES = _grid(MIM_SIDE_FIRST, MIM_SIDE_LAST, MIM_SIDE_STEP)

QUANTITIES = ("id_w", "gm_w", "gds_w", "vth", "cgg_w", "cgs_w", "cgd_w", "cdg_w", "cdd_w")
LOG_QUANTITIES = ("id_w", "gm_w", "gds_w")
NOISES = ("thermal_w", "flicker_w")
OPERATING_POINT = ("gm", "gds", "gmbs", "vgs", "vds", "vth", "cgg", "cgs", "cgd", "cdg", "cdd", "cgso", "cgdo", "capbd",
                   "isub")
CURRENT_PARAMETERS = ("isub",)


def _number(value):
    return f"{value:.9g}"


def _label_temperature(temperature):
    return f"{temperature:g}"


# kit

def _library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set, so the SKY130 model library cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"{library}: model library not found")
    return library


def _section(library, name):
    """The .param lines and the included files of one .lib section."""
    lines = library.read_text().splitlines()
    start = re.compile(rf"^\s*\.lib\s+{re.escape(name)}\s*$", re.IGNORECASE)
    end = re.compile(rf"^\s*\.endl\b", re.IGNORECASE)
    begin = next((number for number, line in enumerate(lines) if start.match(line)), None)
    if begin is None:
        raise TableError(f"{library}: no section '.lib {name}'")
    params, includes = [], []
    for number, line in enumerate(lines[begin + 1:], begin + 2):
        if end.match(line):
            break
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".param" or (keyword.startswith("+") and params and params[-1] is not None):
            params.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            includes.append(library.parent / words[1].strip("'\""))
            params.append(None)
        else:
            raise TableError(f"{library}:{number}: unexpected line in section '.lib {name}': {line.strip()}")
    else:
        raise TableError(f"{library}: section '.lib {name}' has no .endl")
    return [line for line in params if line is not None], includes


def _pick(library, section, includes, pattern):
    found = [path for path in includes if re.fullmatch(pattern, path.name)]
    if len(found) != 1:
        raise TableError(f"{library}: section '.lib {section}' includes {len(found)} files named like {pattern}, "
                         f"expected one")
    if not found[0].is_file():
        raise TableError(f"{found[0]}: model file not found")
    return found[0]


def _sibling(path, name):
    sibling = path.parent / name
    if not sibling.is_file():
        raise TableError(f"{sibling}: model file not found")
    return sibling


def _device_header(library, process):
    params, includes = _section(library, process)
    files = [_pick(library, process, includes, pattern) for pattern in (
        r"parameters_fet_\w+\.spice", r"parameters_res_\w+\.spice", r"parameters_cap_\w+\.spice",
        r"models_global\.spice", r"models_fet\.spice")]
    return params, files


def _passive_header(library, corner):
    params, includes = _section(library, PASSIVE_SECTION)
    res = _pick(library, PASSIVE_SECTION, includes, r"parameters_res_\w+\.spice")
    cap = _pick(library, PASSIVE_SECTION, includes, r"parameters_cap_\w+\.spice")
    files = [
        _pick(library, PASSIVE_SECTION, includes, r"parameters_fet_\w+\.spice"),
        _sibling(res, f"parameters_res_{corner}.spice"),
        _sibling(cap, f"parameters_cap_{corner}.spice"),
        _pick(library, PASSIVE_SECTION, includes, r"models_global\.spice"),
        _pick(library, PASSIVE_SECTION, includes, r"models_resistors\.spice"),
        _pick(library, PASSIVE_SECTION, includes, r"models_capacitors\.spice"),
    ]
    return params, files


def _avt(files, device):
    """Pelgrom coefficient of VT in V*um, read from models_global.spice."""
    path = next(path for path in files if path.name == "models_global.spice")
    name = f"sw_mm_vth0_{KIT_DEVICES[device]}"
    match = re.search(rf"^\s*\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.MULTILINE)
    if not match:
        raise TableError(f"{path}: parameter {name} not found")
    try:
        value = float(match.group(1))
    except ValueError:
        raise TableError(f"{path}: parameter {name} = {match.group(1)} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise TableError(f"{path}: parameter {name} = {value:g} is not a positive number")
    return value


class _Digests:
    def __init__(self):
        self._known = {}
        self._lock = threading.Lock()

    def __call__(self, path):
        with self._lock:
            if path not in self._known:
                self._known[path] = hashlib.sha256(path.read_bytes()).hexdigest()
            return self._known[path]


# res_xhigh_po temperature coefficients

XHIGH_PO_SUBCKT = "sky130_fd_pr__res_xhigh_po"
COEFFICIENTS = ("tc1", "tc2", "tnom")
_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)|(?P<name>[A-Za-z_]\w*)"
                    r"|(?P<operator>[-+*/()]))")


class Expression:
    """A model parameter of numbers, names, + - * / and parentheses, read without eval."""

    def __init__(self, text, where):
        self.text = text.strip()
        self.where = where
        self._tokens = self._tokenize(self.text[1:-1] if self.text.startswith("{") and self.text.endswith("}")
                                      else self.text)
        self._position = 0
        self.tree = self._sum()
        if self._position != len(self._tokens):
            self._garbled(f"unexpected {self._tokens[self._position][1]!r}")
        self.names = frozenset(self._names(self.tree))

    def _garbled(self, reason):
        raise TableError(f"{self.where} = {self.text}: {reason}")

    def _tokenize(self, text):
        tokens, position = [], 0
        while text[position:].strip():
            match = _TOKEN.match(text, position)
            if not match:
                self._garbled(f"cannot read {text[position:].strip()!r}")
            kind = match.lastgroup
            tokens.append((kind, match.group(kind)))
            position = match.end()
        if not tokens:
            self._garbled("empty expression")
        return tokens

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            self._garbled("expression ends early")
        self._position += 1
        return token

    def _sum(self):
        tree = self._product()
        while self._peek() in (("operator", "+"), ("operator", "-")):
            tree = (self._take()[1], tree, self._product())
        return tree

    def _product(self):
        tree = self._factor()
        while self._peek() in (("operator", "*"), ("operator", "/")):
            tree = (self._take()[1], tree, self._factor())
        return tree

    def _factor(self):
        kind, text = self._take()
        if kind == "number":
            return ("number", float(text))
        if kind == "name":
            return ("name", text.lower())
        if text in ("+", "-"):
            return ("sign", text, self._factor())
        if text == "(":
            tree = self._sum()
            if self._take() != ("operator", ")"):
                self._garbled("unbalanced parentheses")
            return tree
        self._garbled(f"unexpected {text!r}")

    def _names(self, tree):
        if tree[0] == "name":
            yield tree[1]
        elif tree[0] == "sign":
            yield from self._names(tree[2])
        elif tree[0] != "number":
            yield from self._names(tree[1])
            yield from self._names(tree[2])

    def value(self, values):
        result = self._value(self.tree, values)
        if not math.isfinite(result):
            self._garbled(f"evaluates to {result}")
        return result

    def _value(self, tree, values):
        kind = tree[0]
        if kind == "number":
            return tree[1]
        if kind == "name":
            if tree[1] not in values:
                self._garbled(f"unknown name {tree[1]}")
            return values[tree[1]]
        if kind == "sign":
            value = self._value(tree[2], values)
            return -value if tree[1] == "-" else value
        left, right = self._value(tree[1], values), self._value(tree[2], values)
        if kind == "+":
            return left + right
        if kind == "-":
            return left - right
        if kind == "*":
            return left * right
        if right == 0:
            self._garbled("division by zero")
        return left / right


@dataclass(frozen=True)
class XhighPoModels:
    """The head and body models of res_xhigh_po as the kit file gives them."""
    path: Path
    head: str  # the element whose value ngspice prints for each width
    head_model: str
    body_model: str
    coefficients: dict  # ("head" or "body", "tc1" ...) -> Expression

    @property
    def names(self):
        return sorted(set().union(*(expression.names for expression in self.coefficients.values())))

    def evaluate(self, values):
        return {key: expression.value(values) for key, expression in self.coefficients.items()}


def _logical_lines(text):
    """SPICE lines with continuations joined, comments dropped, and their first line numbers."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def xhigh_po_models(path, text=None):
    """Head and body models of res_xhigh_po and their tc1, tc2 and tnom, parsed from models_resistors.spice."""
    path = Path(path)
    if text is None:
        try:
            text = path.read_text()
        except OSError as error:
            raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    inside, outside = [], []
    found, depth, current = False, 0, None
    for number, line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            found_here = depth == 1 and len(words) > 1 and words[1].lower() == XHIGH_PO_SUBCKT
            found = found or found_here
            current = inside if found_here else None
            continue
        if keyword == ".ends":
            depth = max(depth - 1, 0)
            current = None
            continue
        if depth == 0:
            outside.append((number, line))
        elif current is not None:
            current.append((number, line))
    if not found:
        raise TableError(f"{path}: no subckt {XHIGH_PO_SUBCKT}")

    resistors = [(number, line.split()) for number, line in inside if line[0].lower() == "r"]
    bodies = [(number, words) for number, words in resistors if "v(" in "".join(words).lower()]
    heads = [(number, words) for number, words in resistors if "v(" not in "".join(words).lower()]
    where = f"{path}: subckt {XHIGH_PO_SUBCKT}"
    if len(bodies) != 1:
        raise TableError(f"{where} has {len(bodies)} resistors whose value depends on a voltage, "
                         f"expected the body alone")
    if len(heads) != 2:
        raise TableError(f"{where} has {len(heads)} plain resistors, expected two heads")
    models = {}
    for role, (number, words) in (("body", bodies[0]), *(("head", head) for head in heads)):
        if len(words) < 4 or "=" in words[3] or words[3].startswith("{"):
            raise TableError(f"{path}:{number}: resistor {words[0]} names no model")
        models.setdefault(role, set()).add(words[3].lower())
    if len(models["head"]) != 1:
        raise TableError(f"{where}: heads {heads[0][1][0]} and {heads[1][1][0]} use different models")
    if len({" ".join(words[3:]).lower() for _, words in heads}) != 1:
        raise TableError(f"{where}: heads {heads[0][1][0]} and {heads[1][1][0]} have different values")

    coefficients = {}
    for role in ("head", "body"):
        (name,) = models[role]
        line = _model_line(path, name, inside) or _model_line(path, name, outside)
        if line is None:
            raise TableError(f"{path}: no .model {name} for the res_xhigh_po {role}")
        number, text = line
        parameters = " ".join(text.split(None, 3)[3:])
        fields = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)", parameters)}
        for key in COEFFICIENTS:
            if key not in fields:
                raise TableError(f"{path}:{number}: .model {name} has no {key}")
            coefficients[role, key] = Expression(fields[key], f"{path}:{number}: .model {name} {key}")
    return XhighPoModels(path, heads[0][1][0].lower(), *(next(iter(models[role])) for role in ("head", "body")),
                         coefficients)


def _model_line(path, name, lines):
    found = [(number, line) for number, line in lines
             if re.match(rf"\.model\s+{re.escape(name)}\s+r\b", line, re.IGNORECASE)]
    if len(found) > 1:
        raise TableError(f"{path}:{found[1][0]}: second .model {name}")
    return found[0] if found else None


def _resistor_models(files):
    return xhigh_po_models(next(path for path in files if path.name == "models_resistors.spice"))


# decks

def _header_lines(title, params, files, temperature):
    return [title, *params, *(f".include {path}" for path in files), f".temp {_number(temperature)}"]


def _junction(device, length):
    """Drain and source junction of one finger of the drawn unit, in um^2 and um, as the netlists carry it."""
    from .layout.array import UNIT_CELLS

    geometry = UNIT_CELLS[device].UnitGeometry(round(REFERENCE_WIDTH * 1000), round(length * 1000))
    area, perimeter = geometry.junction
    return area / 1e6, perimeter / 1e3


def _device_deck(device, process, temperature, params, files):
    model = KIT_DEVICES[device]
    sign = -1 if device.startswith("pfet") else 1
    lines = _header_lines(f"* agatesizer device table {device} {process} {_label_temperature(temperature)} C",
                          params, files, temperature)
    lines += ["vg g 0 dc 0 ac 1", f"vd d 0 dc {_number(sign * VDS_BOTTOM)}"]
    for index, length in enumerate(LENGTHS, 1):
        area, perimeter = _junction(device, length)
        lines.append(f"vm{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 {model} w={_number(REFERENCE_WIDTH)} l={_number(length)} "
                     f"ad={_number(area)} as={_number(area)} pd={_number(perimeter)} ps={_number(perimeter)}")

    # drain currents summed into one output node, one ohm each
    nodes = ["out", *(f"n{index}" for index in range(1, len(LENGTHS))), "0"]
    for index in range(1, len(LENGTHS) + 1):
        lines.append(f"h{index} {nodes[index - 1]} {nodes[index]} vm{index} 1")

    inner = [f"@m.xm{index}.m{model}[{name}]" for index in range(1, len(LENGTHS) + 1) for name in OPERATING_POINT]
    currents = [f"i(vm{index})" for index in range(1, len(LENGTHS) + 1)]
    noises = [f"onoise.m.xm{index}.m{model}.{generator}"
              for index in range(1, len(LENGTHS) + 1) for generator in ("id", "1overf")]
    # ngspice sets its own OpenMP thread count (two unless told) and ignores OMP_NUM_THREADS. Two runs
    # sharing two cores took 260 s each that way, against 1.2 s with one thread.
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set sqrnoise",
        "set numdgt=10",
        "save v(g) v(d) " + " ".join(currents + inner),
        f"dc vg 0 {_number(sign * VGS_TOP)} {_number(sign * VGS_STEP)} "
        f"vd {_number(sign * VDS_BOTTOM)} {_number(sign * VDS_TOP)} {_number(sign * VDS_STEP)}",
        "write dc.raw",
        "destroy all",
    ]
    # the save list above would also hide the noise vectors
    lines += [
        "delete all",
        "foreach vds " + " ".join(_number(sign * value) for value in NOISE_VDS_AXIS),
        "alter vd dc = $vds",
        "foreach vgs " + " ".join(_number(sign * value + 0.0) for value in NOISE_VGS_AXIS),
        "alter vg dc = $vgs",
        f"noise v(out) vg dec 1 {_number(NOISE_FREQUENCY)} {_number(NOISE_FREQUENCY)} 1",
        "echo noise_point $vgs $vds",
        "print " + " ".join(noises),
        "destroy all",
        "end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _passive_deck(corner, temperature, params, files, models=None):
    models = models or _resistor_models(files)
    lines = _header_lines(f"* agatesizer passive table {corner} {_label_temperature(temperature)} C",
                          params, files, temperature)
    lines.append(f"vr r 0 dc {_number(XHIGH_PO_BIAS)}")
    for index, (width, length) in enumerate(_resistor_pairs()):
        lines.append(f"vr{index} r r{index} 0")
        lines.append(f"xr{index} r{index} 0 0 {XHIGH_PO_SUBCKT} w={_number(width)} l={_number(length)}")

    # ngspice evaluates the kit parameters of the tc expressions, one source each
    for index, name in enumerate(models.names):
        lines.append(f"vtc{index} tc{index} 0 dc {{{name}}}")
    lines.append("vc c 0 dc 0 ac 1")
    for index, side in enumerate(MIM_SIDES):
        lines.append(f"vc{index} c c{index} 0")
        lines.append(f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={_number(side)} l={_number(side)}")
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "print " + " ".join(f"i(vr{index})" for index in range(len(_resistor_pairs()))),
        "print " + " ".join(_head_vectors(models)),
        *(["print " + " ".join(f"v(tc{index})" for index in range(len(models.names)))] if models.names else []),
        f"ac lin 1 {_number(MIM_FREQUENCY)} {_number(MIM_FREQUENCY)}",
        "print " + " ".join(f"imag(i(vc{index}))" for index in range(len(MIM_SIDES))),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _resistor_pairs():
    return [(width, length) for width in XHIGH_PO_WIDTHS for length in XHIGH_PO_LENGTHS]


def _head_vectors(models):
    # ngspice prints a head at the model's tnom, without its temperature factor
    return [f"@r.xr{index * len(XHIGH_PO_LENGTHS)}.{models.head}[resistance]"
            for index in range(len(XHIGH_PO_WIDTHS))]


# runs

@dataclass
class _Run:
    kind: str
    label: str
    path: Path
    deck: str
    key: str
    device: str = ""
    process: str = ""
    corner: str = ""
    temperature: float = 27.0
    avt: float = 0.0
    models: object = None


def _key(deck, files, library, digests):
    digest = hashlib.sha256()
    digest.update(f"agatesizer.tables format {FORMAT}\n".encode())
    digest.update(deck.replace(str(library.parent), "<kit>").encode())
    for path in files:
        digest.update(f"{path.relative_to(library.parent)} {digests(path)}\n".encode())
    return digest.hexdigest()


def _temperature(value):
    try:
        temperature = float(value)
    except (TypeError, ValueError):
        raise TableError(f"temperature {value!r} is not a number") from None
    if not math.isfinite(temperature) or not -273.15 < temperature < 1000:
        raise TableError(f"temperature {value!r} C is outside -273.15 to 1000 C")
    return temperature


def _temperatures(values):
    try:
        values = list(values)
    except TypeError:
        raise TableError(f"temperatures {values!r} is not a list of numbers") from None
    if not values:
        raise TableError("temperatures: no temperature given")
    unique = []
    for value in map(_temperature, values):
        if not any(abs(value - known) < TOLERANCE for known in unique):
            unique.append(value)
    return unique


def _device_run(device, process, temperature, folder, library, digests):
    if device not in DEVICES:
        raise TableError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if not isinstance(process, str) or not re.fullmatch(r"\w+", process):
        raise TableError(f"process {process!r} is not a section name")
    temperature = _temperature(temperature)
    params, files = _device_header(library, process)
    deck = _device_deck(device, process, temperature, params, files)
    key = _key(deck, files, library, digests)
    stem = f"{device}_{process}_{_label_temperature(temperature)}C"
    return _Run("device", f"{device} {process} {_label_temperature(temperature)} C", Path(folder) / f"{stem}_{key[:12]}.npz",
                deck, key, device=device, process=process, temperature=temperature, avt=_avt(files, device))


def _passive_run(corner, temperature, folder, library, digests):
    if corner not in CORNERS:
        raise TableError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    temperature = _temperature(temperature)
    params, files = _passive_header(library, corner)
    models = _resistor_models(files)
    deck = _passive_deck(corner, temperature, params, files, models)
    key = _key(deck, files, library, digests)
    stem = f"passives_{corner}_{_label_temperature(temperature)}C"
    return _Run("passives", f"passives {corner} {_label_temperature(temperature)} C", Path(folder) / f"{stem}_{key[:12]}.npz",
                deck, key, corner=corner, temperature=temperature, models=models)


def _ngspice(run, workspace):
    deck = workspace / "table.sp"
    deck.write_text(run.deck)
    try:
        result = subprocess.run(["ngspice", "-n", "-b", deck.name], cwd=workspace, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise TableError(f"{run.label}: ngspice not found on PATH") from None
    lines = [line.strip() for line in (result.stdout + "\n" + result.stderr).splitlines() if line.strip()]
    errors = [line for line in lines if re.match(r"(error\b|.*\berror:|.*\bfatal\b)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        specific = [line for line in errors if "fatal error in ngspice" not in line.lower()]
        messages = [line for line in result.stderr.splitlines()
                    if line.strip() and not re.match(r"\s*(warning|note)\b", line, re.IGNORECASE)]
        reason = specific[0] if specific else " ".join(line.strip() for line in messages[:2]) or "no message"
        raise TableError(f"{run.label}: ngspice failed (exit {result.returncode}): {reason}")
    return result.stdout


def _read_raw(path, label):
    """Vectors of a binary, real ngspice raw file."""
    try:
        data = path.read_bytes()
    except OSError:
        raise TableError(f"{label}: ngspice wrote no {path.name}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{label}: {path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{label}: {path.name} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise TableError(f"{label}: {path.name} holds complex data")
    start = next(index for index, line in enumerate(header) if line.startswith("Variables:")) + 1
    names = [line.split()[1] for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise TableError(f"{label}: {path.name} holds {len(body)} bytes, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {re.sub(r"^v\((@.*)\)$", r"\1", name): values[:, index] for index, name in enumerate(names)}


def _vector(vectors, name, label):
    if name not in vectors:
        raise TableError(f"{label}: vector {name} missing from the ngspice output")
    value = vectors[name]
    if not np.all(np.isfinite(value)):
        raise TableError(f"{label}: vector {name} holds a non-finite value")
    return value


def _substrate_slope(isub):
    """d isub / d VDS along the VDS axis of a (VGS, VDS) grid.

    The impact-ionisation current leaves by the drain terminal, so its slope belongs in the drain conductance
    that the circuit sees; the model's gds leaves it out (a tenth of gds for the nfet at L = 4 um, VDS = 2.8 V).
    It grows near exponentially with VDS, so the slope is taken in log where the current is positive.
    """
    magnitude = np.abs(isub)
    plain = np.gradient(magnitude, VDS_AXIS, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        logs = np.log(np.where(magnitude > 0, magnitude, np.nan))
        slope = magnitude * np.gradient(logs, VDS_AXIS, axis=1)
    return np.where(np.isfinite(slope), slope, plain)


def _device_data(run, workspace, stdout):
    model = KIT_DEVICES[run.device]
    sign = -1.0 if run.device.startswith("pfet") else 1.0
    vectors = _read_raw(workspace / "dc.raw", run.label)
    shape = (len(VDS_AXIS), len(VGS_AXIS))
    size = shape[0] * shape[1]

    def grid(name, scale=1.0):
        value = _vector(vectors, name, run.label)
        if value.size != size:
            raise TableError(f"{run.label}: vector {name} has {value.size} points, expected {size}")
        return (scale * value).reshape(shape).T

    # the sweep must land on the table axes
    gate, drain = grid("v(g)", sign), grid("v(d)", sign)
    if np.max(np.abs(gate - VGS_AXIS[:, None])) > 1e-6 or np.max(np.abs(drain - VDS_AXIS[None, :])) > 1e-6:
        raise TableError(f"{run.label}: the swept voltages do not match the table axes")

    data = {name: np.empty((len(LENGTHS), *shape[::-1])) for name in QUANTITIES}
    for index in range(len(LENGTHS)):
        # ngspice files a current-valued parameter under i(...) in the raw file
        inner = {name: grid(f"i(@m.xm{index + 1}.m{model}[{name}])" if name in CURRENT_PARAMETERS
                            else f"@m.xm{index + 1}.m{model}[{name}]") for name in OPERATING_POINT}
        current = grid(f"i(vm{index + 1})", sign)
        data["id_w"][index] = current

        # The models hold a few ohms of source and drain resistance outside the intrinsic device, so its gm and
        # gds are scaled to the terminals by the drops across them, which the internal vgs and vds give. ngspice
        # reports those of the pfet as magnitudes, as the gate and drain grids are here.
        with np.errstate(divide="ignore", invalid="ignore"):
            source_drop = np.where(current > 0, (gate - inner["vgs"]) / current, 0.0)
            series_drop = np.where(current > 0, (drain - inner["vds"]) / current, 0.0)
        degeneration = 1 + (inner["gm"] + inner["gmbs"]) * source_drop + inner["gds"] * series_drop
        data["gm_w"][index] = inner["gm"] / degeneration
        data["gds_w"][index] = inner["gds"] / degeneration + _substrate_slope(inner["isub"])
        data["vth"][index] = np.abs(inner["vth"])
        # ngspice gives intrinsic transcapacitances, so overlap and junction parts are added here
        data["cgg_w"][index] = inner["cgg"] + inner["cgso"] + inner["cgdo"]
        data["cgs_w"][index] = inner["cgso"] - inner["cgs"]
        data["cgd_w"][index] = inner["cgdo"] - inner["cgd"]
        data["cdg_w"][index] = inner["cgdo"] - inner["cdg"]
        data["cdd_w"][index] = inner["cdd"] + inner["cgdo"] + inner["capbd"]
    for name in QUANTITIES:
        if name != "vth":
            data[name] /= REFERENCE_WIDTH

    thermal, flicker = _noise(stdout, run, model, sign)
    data.update(thermal_w=thermal / REFERENCE_WIDTH, flicker_w=flicker / REFERENCE_WIDTH)
    data.update(lengths=np.array(LENGTHS), vgs=VGS_AXIS, vds=VDS_AXIS, noise_vgs=NOISE_VGS_AXIS,
                noise_vds=NOISE_VDS_AXIS, avt=np.array(run.avt), width=np.array(REFERENCE_WIDTH),
                noise_frequency=np.array(NOISE_FREQUENCY))
    return data


def _noise(stdout, run, model, sign):
    shape = (len(LENGTHS), len(NOISE_VGS_AXIS), len(NOISE_VDS_AXIS))
    values = {"id": np.full(shape, np.nan), "1overf": np.full(shape, np.nan)}
    point = None
    pattern = re.compile(rf"^onoise\.m\.xm(\d+)\.m{re.escape(model)}\.(id|1overf)\s*=\s*(\S+)\s*$")
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["noise_point"] and len(words) == 3:
            gate, drain = sign * float(words[1]), sign * float(words[2])
            column = np.flatnonzero(np.abs(NOISE_VDS_AXIS - drain) < 1e-6)
            row = np.flatnonzero(np.abs(NOISE_VGS_AXIS - gate) < 1e-6)
            if not len(column) or not len(row):
                raise TableError(f"{run.label}: noise point VGS = {gate:g} V, VDS = {drain:g} V is off the grid")
            point = (row[0], column[0])
            continue
        match = pattern.match(line.strip())
        if match:
            if point is None:
                raise TableError(f"{run.label}: noise value printed before its bias point")
            values[match.group(2)][int(match.group(1)) - 1][point] = float(match.group(3))
    for generator, array in values.items():
        if not np.all(np.isfinite(array)):
            missing = int(np.sum(~np.isfinite(array)))
            raise TableError(f"{run.label}: {missing} {generator} noise values missing or non-finite")
    return values["id"], values["1overf"]


def _passive_data(run, stdout):
    printed = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            printed[match.group(1).lower()] = match.group(2)

    def values(names):
        numbers = []
        for name in names:
            if name not in printed:
                raise TableError(f"{run.label}: {name} missing from the ngspice output")
            try:
                numbers.append(float(printed[name]))
            except ValueError:
                raise TableError(f"{run.label}: {name} = {printed[name]} is not a number") from None
        return np.array(numbers)

    pairs = _resistor_pairs()
    currents = values(f"i(vr{index})" for index in range(len(pairs)))
    charges = values(f"imag(i(vc{index}))" for index in range(len(MIM_SIDES)))
    heads = values(_head_vectors(run.models))
    parameters = dict(zip(run.models.names, values(f"v(tc{index})" for index in range(len(run.models.names)))))
    coefficients = run.models.evaluate(parameters)
    resistance = XHIGH_PO_BIAS / currents
    capacitance = charges / (2 * math.pi * MIM_FREQUENCY)
    for name, value in (("resistance", resistance), ("capacitance", capacitance), ("head resistance", heads)):
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise TableError(f"{run.label}: {name} not positive and finite everywhere")
    return {
        "widths": np.array(XHIGH_PO_WIDTHS), "res_lengths": np.array(XHIGH_PO_LENGTHS),
        "resistance": resistance.reshape(len(XHIGH_PO_WIDTHS), len(XHIGH_PO_LENGTHS)),
        "head_resistance": heads,
        **{f"{role}_{key}": np.array(float(value)) for (role, key), value in coefficients.items()},
        "sides": MIM_SIDES, "capacitance": capacitance,
    }


def _execute(run):
    """One ngspice run, written to its cache file; returns the stored arrays."""
    folder = run.path.parent
    folder.mkdir(parents=True, exist_ok=True)
    workspace = Path(tempfile.mkdtemp(prefix=f"run_{run.path.stem}_", dir=folder))
    try:
        stdout = _ngspice(run, workspace)
        data = _device_data(run, workspace, stdout) if run.kind == "device" else _passive_data(run, stdout)
        data.update(_identity(run))
        _write(run.path, data)
    finally:
        shutil.rmtree(workspace, ignore_errors=True)
    for stale in folder.glob(run.path.name[:-len("_123456789abc.npz")] + "_????????????.npz"):
        if stale != run.path:
            stale.unlink(missing_ok=True)
    return data


def _identity(run):
    return {"key": np.array(run.key), "kind": np.array(run.kind), "device": np.array(run.device),
            "process": np.array(run.process), "corner": np.array(run.corner),
            "temperature": np.array(run.temperature)}


def _write(path, data):
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        with open(temporary, "wb") as stream:
            np.savez(stream, **data)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# stored files

def _expected_shapes(kind):
    if kind == "device":
        grid = (len(LENGTHS), len(VGS_AXIS), len(VDS_AXIS))
        noise = (len(LENGTHS), len(NOISE_VGS_AXIS), len(NOISE_VDS_AXIS))
        shapes = {name: grid for name in QUANTITIES}
        shapes.update({name: noise for name in NOISES})
        shapes.update(lengths=(len(LENGTHS),), vgs=VGS_AXIS.shape, vds=VDS_AXIS.shape,
                      noise_vgs=NOISE_VGS_AXIS.shape, noise_vds=NOISE_VDS_AXIS.shape, avt=(), width=(),
                      noise_frequency=())
    else:
        shapes = {"widths": (len(XHIGH_PO_WIDTHS),), "res_lengths": (len(XHIGH_PO_LENGTHS),),
                  "resistance": (len(XHIGH_PO_WIDTHS), len(XHIGH_PO_LENGTHS)),
                  "head_resistance": (len(XHIGH_PO_WIDTHS),), "sides": MIM_SIDES.shape,
                  "capacitance": MIM_SIDES.shape}
        shapes.update({f"{role}_{key}": () for role in ("head", "body") for key in COEFFICIENTS})
    shapes["temperature"] = ()
    return shapes


def _load(run):
    """Arrays of a cache file, checked against the run that should have made it."""
    path = run.path
    if not path.is_file():
        raise TableError(f"{path}: table file missing")
    try:
        with np.load(path, allow_pickle=False) as stored:
            data = {name: stored[name] for name in stored.files}
    except Exception as error:
        raise TableError(f"{path}: cannot be read ({type(error).__name__}: {error})".replace("\n", " ")) from None
    key = data.get("key")
    if key is None or key.shape != () or key.dtype.kind != "U":
        raise TableError(f"{path}: no key stored")
    if str(key) != run.key:
        raise TableError(f"{path}: stored key {str(key)[:12]} does not match the models and sweep ({run.key[:12]})")
    for name, shape in _expected_shapes(run.kind).items():
        if name not in data:
            raise TableError(f"{path}: array {name} missing")
        value = data[name]
        if value.dtype.kind != "f" or value.shape != shape:
            raise TableError(f"{path}: array {name} has shape {value.shape} and type {value.dtype}, expected {shape}")
        if not np.all(np.isfinite(value)):
            raise TableError(f"{path}: array {name} holds a non-finite value")
    axes = {"lengths": LENGTHS, "vgs": VGS_AXIS, "vds": VDS_AXIS, "noise_vgs": NOISE_VGS_AXIS,
            "noise_vds": NOISE_VDS_AXIS} if run.kind == "device" else {
            "widths": XHIGH_PO_WIDTHS, "res_lengths": XHIGH_PO_LENGTHS, "sides": MIM_SIDES}
    for name, axis in axes.items():
        if not np.allclose(data[name], axis, rtol=0, atol=1e-9):
            raise TableError(f"{path}: axis {name} differs from the sweep")
    return data


# lookups

def _cell(axis, value, name, unit, table):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise TableError(f"{table}: {name} = {value!r} is not a number")
    if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
        raise TableError(f"{table}: {name} = {value:g} {unit} is outside the swept {axis[0]:g} to {axis[-1]:g} {unit}")
    value = min(max(float(value), axis[0]), axis[-1])
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def _bilinear(array, row, column):
    """Interpolates a 2-D array; corners of zero weight are left out so that a NaN beside a grid point is harmless."""
    (i, s), (j, t) = row, column
    total = 0.0
    for di, wi in ((0, 1 - s), (1, s)):
        for dj, wj in ((0, 1 - t), (1, t)):
            if wi * wj:
                total += wi * wj * array[i + di, j + dj]
    return total


def _column(array, column):
    j, t = column
    if t == 0:
        return array[..., j]
    if t == 1:
        return array[..., j + 1]
    return (1 - t) * array[..., j] + t * array[..., j + 1]


def _log(array):
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(array > 0, np.log(np.where(array > 0, array, 1.0)), np.nan)


def _hermite(start, end, start_slope, end_slope, t):
    """Cubic Hermite on one cell, slopes per cell width."""
    if t == 0:
        return start
    if t == 1:
        return end
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * start + (t3 - 2 * t2 + t) * start_slope
            + (3 * t2 - 2 * t3) * end + (t3 - t2) * end_slope)


def _slopes(values, axis=-1):
    """Monotone (Fritsch-Carlson) node slopes per grid step along one axis, one-sided at the ends and beside NaN."""
    values = np.moveaxis(values, axis, -1)
    secant = np.diff(values, axis=-1)
    before = np.concatenate([secant[..., :1], secant], axis=-1)
    after = np.concatenate([secant, secant[..., -1:]], axis=-1)
    with np.errstate(divide="ignore", invalid="ignore"):
        harmonic = np.where(before * after > 0, 2 * before * after / (before + after), 0.0)
    slopes = np.where(np.isfinite(before) & np.isfinite(after), harmonic,
                      np.where(np.isfinite(before), before, after))

    # three-point ends, kept to the sign of the end secant
    if secant.shape[-1] > 1:
        for end, near, far in ((0, secant[..., 0], secant[..., 1]), (-1, secant[..., -1], secant[..., -2])):
            three = 1.5 * near - 0.5 * far
            limited = np.where(three * near > 0, three, 0.0)
            limited = np.where((near * far < 0) & (np.abs(limited) > 3 * np.abs(near)), 3 * near, limited)
            slopes[..., end] = np.where(np.isfinite(three), limited, slopes[..., end])
    return np.moveaxis(slopes, -1, axis)


def _node_slope(values, k):
    """The slope of _slopes at node k of a 1-D list, for lists that end only where the table ends."""
    last = len(values) - 1
    if last < 1:
        return math.nan
    if k in (0, last) and last >= 2:
        near = values[1] - values[0] if k == 0 else values[last] - values[last - 1]
        far = values[2] - values[1] if k == 0 else values[last - 1] - values[last - 2]
        three = 1.5 * near - 0.5 * far
        if math.isfinite(three):
            limited = three if three * near > 0 else 0.0
            if near * far < 0 and abs(limited) > 3 * abs(near):
                limited = 3 * near
            return limited
    before = values[k] - values[k - 1] if k > 0 else values[1] - values[0]
    after = values[k + 1] - values[k] if k < last else values[last] - values[last - 1]
    if math.isfinite(before) and math.isfinite(after):
        return 2 * before * after / (before + after) if before * after > 0 else 0.0
    return before if math.isfinite(before) else after


def solve(function, low, high, f_low=None, f_high=None):
    """Root of a function that is negative at low and positive at high, by the Illinois false position.

    ROOT_STEPS evaluations at most; each keeps the root bracketed, and the loop stops once the bracket
    is below ROOT_TOLERANCE of the starting interval.
    """
    f_low = function(low) if f_low is None else f_low
    f_high = function(high) if f_high is None else f_high
    width = high - low
    side = 0
    for _ in range(ROOT_STEPS):
        if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_high == f_low:
            middle = 0.5 * (low + high)
        else:
            middle = low - f_low * (high - low) / (f_high - f_low)
            if not low < middle < high:
                middle = 0.5 * (low + high)
        value = function(middle)
        if abs(value) < ROOT_RESIDUAL:
            return middle
        if not math.isfinite(value):
            high, f_high, side = middle, math.nan, 0
        elif value < 0:
            low, f_low = middle, value
            if side < 0:
                f_high *= 0.5
            side = -1
        else:
            high, f_high = middle, value
            if side > 0:
                f_low *= 0.5
            side = 1
        if high - low < ROOT_TOLERANCE * width:
            break
    return low - f_low * (high - low) / (f_high - f_low) if f_high != f_low and math.isfinite(f_low) \
        and math.isfinite(f_high) else 0.5 * (low + high)


class Point:
    """Operating point per um of width; the noise densities are looked up when asked for."""

    __slots__ = QUANTITIES + ("_noise",)

    def __init__(self, values, noise):
        for name in QUANTITIES:
            setattr(self, name, values[name])
        self._noise = noise

    @property
    def thermal_w(self):
        return self._noise("thermal_w")

    @property
    def flicker_w(self):
        return self._noise("flicker_w")

    @property
    def gm_id(self):
        return self.gm_w / self.id_w

    @property
    def gds_id(self):
        return self.gds_w / self.id_w

    def __repr__(self):
        return "Point(" + ", ".join(f"{name}={getattr(self, name):.4g}" for name in QUANTITIES) + ")"


class DeviceTable:
    """Lookups in one device table.

    We interpolate log id, log gm and log gds as cubic Hermite curves. The slopes of log id are the stored gm/id
    and gds/id, and gm is carried along VDS as gm/id, because both id and gm are near proportional to VDS in
    triode, where a straight line in log between the 50 mV VDS points was up to 6 % off. The other slopes are
    monotone finite differences.
    """

    def __init__(self, data, path=None):
        self.device = str(data["device"])
        self.process = str(data["process"])
        self.temperature = float(data["temperature"])
        self.lengths = tuple(float(length) for length in data["lengths"])
        self.avt = float(data["avt"])
        self.path = path
        self.name = f"{self.device} {self.process} {_label_temperature(self.temperature)} C"
        self._vgs = np.asarray(data["vgs"], dtype=float)
        self._vds = np.asarray(data["vds"], dtype=float)
        self._vgs_step = float(self._vgs[1] - self._vgs[0])
        # grid nodes with VGS = VDS, for the diode's bracket
        rows = [int(np.flatnonzero(np.abs(self._vgs - value) < 1e-6)[0]) if np.any(np.abs(self._vgs - value) < 1e-6)
                else -1 for value in self._vds]
        self._diagonal_columns = np.array([j for j, row in enumerate(rows) if row >= 0])
        self._diagonal_rows = np.array([row for row in rows if row >= 0])
        self._diagonal = self._vds[self._diagonal_columns]
        self._noise_vgs = np.asarray(data["noise_vgs"], dtype=float)
        self._noise_vds = np.asarray(data["noise_vds"], dtype=float)
        self._stacked = tuple(name for name in QUANTITIES if name not in LOG_QUANTITIES)
        self._stack = np.stack([np.asarray(data[name], dtype=float) for name in self._stacked])
        self._noise = {name: np.asarray(data[name], dtype=float) for name in NOISES}
        self._noise_logs = {name: _log(self._noise[name]) for name in NOISES}

        # log values and their slopes along VDS, per VDS step
        log_id, log_gm, log_gds = (_log(np.asarray(data[name], dtype=float)) for name in LOG_QUANTITIES)
        with np.errstate(over="ignore", invalid="ignore"):
            exact = np.exp(log_gds - log_id) * (self._vds[1] - self._vds[0])
        self._along_vds = {
            "id": (log_id, np.where(np.isfinite(exact), exact, _slopes(log_id))),
            "gm_id": (log_gm - log_id, _slopes(log_gm - log_id)),
            "gds": (log_gds, _slopes(log_gds)),
        }
        # values and slopes of the three curves side by side, for one Hermite step over a window
        self._packed = np.stack([np.stack([values for values, _ in self._along_vds.values()], axis=-1),
                                 np.stack([slopes for _, slopes in self._along_vds.values()], axis=-1)], axis=-2)

    def __repr__(self):
        return f"DeviceTable({self.name})"

    def _length(self, length):
        try:
            value = float(length)
        except (TypeError, ValueError):
            raise TableError(f"{self.name}: L = {length!r} is not a number") from None
        for index, known in enumerate(self.lengths):
            if abs(value - known) < 1e-6:
                return index
        raise TableError(f"{self.name}: L = {value:g} um was not swept "
                         f"(lengths {', '.join(f'{known:g}' for known in self.lengths)} um)")

    def _curves(self, index, column, rows=slice(None)):
        """log id, log gm and log gds at one VDS, as lists over the given VGS rows."""
        j, t = column
        block = self._packed[index, rows, j:j + 2]
        curves = _hermite(block[:, 0, 0], block[:, 1, 0], block[:, 0, 1], block[:, 1, 1], t)
        log_id, gm_id, log_gds = curves.T.tolist()
        return {"id": log_id, "gm": [ratio + value for ratio, value in zip(gm_id, log_id)], "gds": log_gds}

    def _window(self, index, vgs, vds):
        """Curves on the rows around one bias point, with the point's row and fraction within them, and its cells."""
        row = _cell(self._vgs, vgs, "VGS", "V", self.name)
        column = _cell(self._vds, vds, "VDS", "V", self.name)
        i, s = row
        low = max(i - 1, 0)
        return self._curves(index, column, slice(low, i + 3)), i - low, s, row, column

    def _log_id(self, curves, i, s):
        curve, gm = curves["id"], curves["gm"]
        secant = curve[i + 1] - curve[i]
        slopes = []
        for k in (i, i + 1):
            ratio = gm[k] - curve[k]
            slopes.append(math.exp(ratio) * self._vgs_step if math.isfinite(ratio) else secant)
        return _hermite(curve[i], curve[i + 1], slopes[0], slopes[1], s)

    def _log_monotone(self, curve, i, s):
        return _hermite(curve[i], curve[i + 1], _node_slope(curve, i), _node_slope(curve, i + 1), s)

    def point(self, length, vgs, vds):
        index = self._length(length)
        curves, k, s, row, column = self._window(index, vgs, vds)
        logs = {"id_w": self._log_id(curves, k, s), "gm_w": self._log_monotone(curves["gm"], k, s),
                "gds_w": self._log_monotone(curves["gds"], k, s)}
        values = {}
        for name, value in logs.items():
            if not math.isfinite(value):
                raise TableError(f"{self.name}: {name} is not positive in the table around "
                                 f"{self._where(index, vgs, vds)}")
            values[name] = math.exp(value)

        (i, s), (j, t) = row, column
        weights = np.array([[(1 - s) * (1 - t), (1 - s) * t], [s * (1 - t), s * t]])
        linear = np.einsum("qab,ab->q", self._stack[:, index, i:i + 2, j:j + 2], weights)
        values.update(zip(self._stacked, linear.tolist()))
        return Point(values, lambda name: self._density(name, index, vgs, vds))

    def _where(self, index, vgs, vds):
        return f"L = {self.lengths[index]:g} um, VGS = {vgs:g} V, VDS = {vds:g} V"

    def _density(self, name, index, vgs, vds):
        row = _cell(self._noise_vgs, vgs, "VGS", "V", self.name)
        column = _cell(self._noise_vds, vds, "VDS", "V", self.name)
        value = _bilinear(self._noise_logs[name][index], row, column)
        if not math.isfinite(value):
            (k, _), (j, _) = row, column
            corners = self._noise[name][index, k:k + 2, j:j + 2]
            raise TableError(f"{self.name}: {name} around {self._where(index, vgs, vds)} has a non-positive "
                             f"density in the table (down to {np.min(corners):.3g} A^2/Hz/um)")
        return math.exp(value)

    def vgs_for_current(self, length, id_w, vds):
        index = self._length(length)
        column = _cell(self._vds, vds, "VDS", "V", self.name)
        target = self._log_target(id_w, "id_w", "A/um")
        curves = self._curves(index, column)
        curve = np.array(curves["id"])
        if not np.any(np.isfinite(curve)):
            raise TableError(f"{self.name}: id_w has no positive value at L = {length:g} um, VDS = {vds:g} V")

        # on the branch above the lowest current, which leaves out the leakage dip of the pfet near VGS = 0
        start = int(np.nanargmin(curve))
        low, high = curve[start:-1], curve[start + 1:]
        found = np.flatnonzero((low <= target) & (target <= high) & (high > low))
        if not len(found):
            top = np.nanmax(curve[start:])
            if target > top:
                raise TableError(f"{self.name}: id_w = {id_w:.4g} A/um is above the swept range "
                                 f"(up to {math.exp(top):.4g} A/um at L = {length:g} um, VDS = {vds:g} V)")
            raise TableError(f"{self.name}: id_w = {id_w:.4g} A/um is below the swept range "
                             f"(down to {math.exp(curve[start]):.4g} A/um at L = {length:g} um, VDS = {vds:g} V)")
        k = start + int(found[0])
        fraction = solve(lambda s: self._log_id(curves, k, s) - target, 0.0, 1.0)
        return float(self._vgs[k] + fraction * self._vgs_step)

    def diode(self, length, id_w):
        index = self._length(length)
        target = self._log_target(id_w, "id_w", "A/um")

        def excess(voltage):
            curves, i, s, _, _ = self._window(index, voltage, voltage)
            return self._log_id(curves, i, s) - target

        # bracket on the grid nodes where VGS = VDS, then solve on the interpolated surface
        samples = self._diagonal
        values = self._along_vds["id"][0][index][self._diagonal_rows, self._diagonal_columns] - target
        found = np.flatnonzero((values[:-1] <= 0) & (values[1:] >= 0))
        if not len(found):
            finite = values[np.isfinite(values)]
            if len(finite) and np.all(finite < 0):
                raise TableError(f"{self.name}: diode id_w = {id_w:.4g} A/um is above the swept range "
                                 f"(up to {math.exp(np.max(finite) + target):.4g} A/um at L = {length:g} um)")
            raise TableError(f"{self.name}: diode id_w = {id_w:.4g} A/um is below the swept range at L = {length:g} um")
        k = int(found[0])
        return solve(excess, float(samples[k]), float(samples[k + 1]), float(values[k]), float(values[k + 1]))

    def at_gm_id(self, length, gm_id, vds):
        index = self._length(length)
        column = _cell(self._vds, vds, "VDS", "V", self.name)
        target = self._log_target(gm_id, "gm_id", "1/V")
        curves = self._curves(index, column)
        curve = np.array(curves["gm"]) - np.array(curves["id"])
        if not np.any(np.isfinite(curve)):
            raise TableError(f"{self.name}: gm_id has no value at L = {length:g} um, VDS = {vds:g} V")

        # The long nfets show a gm/ID hump near VGS = 0.2 V ahead of the weak-inversion plateau, so we take the
        # crossing at the highest VGS, which is the one on the final fall into strong inversion.
        top = float(np.nanmax(curve))
        if target > top:
            raise TableError(f"{self.name}: gm_id = {gm_id:.4g} /V is above the peak of {math.exp(top):.4g} /V "
                             f"at L = {length:g} um, VDS = {vds:g} V")
        high, low = curve[:-1], curve[1:]
        found = np.flatnonzero((high >= target) & (target >= low) & (high > low))
        if not len(found):
            raise TableError(f"{self.name}: gm_id = {gm_id:.4g} /V is below the swept range "
                             f"(down to {math.exp(np.nanmin(curve)):.4g} /V at L = {length:g} um, VDS = {vds:g} V)")
        k = int(found[-1])

        def shortfall(s):
            return target - (self._log_monotone(curves["gm"], k, s) - self._log_id(curves, k, s))

        vgs = float(self._vgs[k] + solve(shortfall, 0.0, 1.0) * self._vgs_step)
        return vgs, self.point(length, vgs, vds)

    def _log_target(self, value, name, unit):
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value) or value <= 0:
            raise TableError(f"{self.name}: {name} = {value!r} {unit} is not a positive number")
        return math.log(value)


def temperature_factor(coefficients, temperature):
    """1 + tc1 (T - tnom) + tc2 (T - tnom)^2, as SPICE scales a resistor."""
    tc1, tc2, tnom = coefficients
    step = temperature - tnom
    return 1 + tc1 * step + tc2 * step * step


class Passives:
    def __init__(self, temperature, corners):
        self.temperature = temperature
        self.name = f"passives {_label_temperature(temperature)} C"
        self._resistance = {corner: np.asarray(data["resistance"], dtype=float) for corner, data in corners.items()}
        self._heads = {corner: np.asarray(data["head_resistance"], dtype=float) for corner, data in corners.items()}
        self._coefficients = {corner: {role: tuple(float(data[f"{role}_{key}"]) for key in COEFFICIENTS)
                                       for role in ("head", "body")} for corner, data in corners.items()}
        self._capacitance = {corner: np.asarray(data["capacitance"], dtype=float) for corner, data in corners.items()}
        self._lengths = np.array(XHIGH_PO_LENGTHS)

    def __repr__(self):
        return f"Passives({self.name})"

    def _corner(self, corner, kind):
        if corner not in CORNERS:
            raise TableError(f"{self.name}: {kind} corner {corner!r} is not one of {', '.join(CORNERS)}")
        return corner

    def _width(self, width):
        for index, known in enumerate(XHIGH_PO_WIDTHS):
            if isinstance(width, (int, float)) and abs(width - known) < 1e-6:
                return index
        raise TableError(f"{self.name}: xhigh_po width = {width!r} um is not a kit variant "
                         f"({', '.join(f'{v:g}' for v in XHIGH_PO_WIDTHS)} um)")

    def xhigh_po_coefficients(self, res_corner):
        """tc1, tc2 and tnom of the head and the body models, by "head" and "body"."""
        return dict(self._coefficients[self._corner(res_corner, "res")])

    def xhigh_po_head(self, width, res_corner):
        """One head in ohm as ngspice prints it, at the model's tnom."""
        return float(self._heads[self._corner(res_corner, "res")][self._width(width)])

    def _row(self, width, res_corner, silicon):
        corner = self._corner(res_corner, "res")
        index = self._width(width)
        row = self._resistance[corner][index]
        if not silicon:
            return row

        # ngspice applies the heads' coefficients and drops the body's, because the kit's body is an
        # expression of its own voltage, so we take the heads out and scale what is left
        coefficients = self._coefficients[corner]
        heads = 2 * self._heads[corner][index] * temperature_factor(coefficients["head"], self.temperature)
        body = row - heads
        if np.any(body <= 0):
            raise TableError(f"{self.name}: xhigh_po heads of {heads:.4g} ohm leave no body at w = {width:g} um, "
                             f"res {corner}")
        factor = temperature_factor(coefficients["body"], self.temperature)
        if factor <= 0:
            raise TableError(f"{self.name}: xhigh_po body temperature factor {factor:.4g} at res {corner} "
                             f"is not positive")
        return heads + body * factor

    def _interpolate(self, row, length):
        index, fraction = _cell(self._lengths, length, "xhigh_po length", "um", self.name)
        return float((1 - fraction) * row[index] + fraction * row[index + 1])

    def xhigh_po(self, width, length, res_corner):
        """The resistance in silicon, with the body's temperature coefficients applied."""
        return self._interpolate(self._row(width, res_corner, True), length)

    def xhigh_po_simulated(self, width, length, res_corner):
        """The resistance as ngspice simulates the kit's model, which sign-off sees."""
        return self._interpolate(self._row(width, res_corner, False), length)

    def xhigh_po_length(self, width, resistance, res_corner):
        """The length whose silicon resistance is the given one."""
        row = self._row(width, res_corner, True)
        if not np.all(np.diff(row) > 0):
            raise TableError(f"{self.name}: xhigh_po resistance does not rise with length at w = {width:g} um")
        index, fraction = _cell(row, resistance, "xhigh_po resistance", "ohm", self.name)
        return float((1 - fraction) * self._lengths[index] + fraction * self._lengths[index + 1])

    def mim(self, side, cap_corner):
        values = self._capacitance[self._corner(cap_corner, "cap")]
        if isinstance(side, (int, float)) and math.isfinite(side):
            match = np.flatnonzero(np.abs(MIM_SIDES - side) < 1e-6)
            if len(match):
                return float(values[match[0]])
        raise TableError(f"{self.name}: MIM side = {side!r} um is not on the swept grid "
                         f"({MIM_SIDE_FIRST:g} to {MIM_SIDE_LAST:g} um in {MIM_SIDE_STEP:g} um steps)")


class Library:
    def __init__(self, devices, passives, runs=0):
        self._devices = devices
        self._passives = passives
        self.runs = runs

    def _temperature(self, temperature, known, what):
        value = _temperature(temperature)
        for candidate in known:
            if abs(candidate - value) < TOLERANCE:
                return candidate
        raise TableError(f"{what} at {value:g} C: temperature not in the library "
                         f"({', '.join(f'{v:g}' for v in sorted(known))} C)")

    def device(self, device, process, temperature):
        if device not in DEVICES:
            raise TableError(f"device {device!r} is not one of {', '.join(DEVICES)}")
        if process not in PROCESSES:
            raise TableError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
        known = {key[2] for key in self._devices}
        return self._devices[device, process, self._temperature(temperature, known, f"{device} {process}")]

    def passives(self, temperature):
        return self._passives[self._temperature(temperature, set(self._passives), "passives")]


# entry points

def _plan(temperatures, folder):
    library = _library()
    digests = _Digests()
    runs = [_device_run(device, process, temperature, folder, library, digests)
            for device in DEVICES for process in PROCESSES for temperature in temperatures]
    runs += [_passive_run(corner, temperature, folder, library, digests)
             for temperature in temperatures for corner in CORNERS]
    return runs


def _run_all(runs, jobs, progress):
    """Runs every given table in parallel; returns the arrays by run and stops at the first failure."""
    if not runs:
        return {}
    results = {}
    lock = threading.Lock()
    finished = [0]

    def one(run):
        data = _execute(run)
        with lock:
            finished[0] += 1
            if progress:
                print(f"tables: {finished[0]}/{len(runs)} {run.label}", file=sys.stderr, flush=True)
        return data

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, run): run for run in runs}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            wait(futures)
            error = failed[0].exception()
            if isinstance(error, TableError):
                raise error
            raise TableError(f"{futures[failed[0]].label}: {type(error).__name__}: {error}") from error
        for future, run in futures.items():
            results[id(run)] = future.result()
    return results


def _jobs(jobs):
    if jobs is None:
        # the cores this process may use, which a cpuset or taskset can make fewer than the machine's
        try:
            return max(len(os.sched_getaffinity(0)), 1)
        except (AttributeError, OSError):
            return os.cpu_count() or 1
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise TableError(f"jobs = {jobs!r} is not a positive whole number")
    return jobs


def _assemble(runs, data, count):
    devices, corners = {}, {}
    for run in runs:
        stored = data[id(run)]
        if run.kind == "device":
            devices[run.device, run.process, run.temperature] = DeviceTable(stored, run.path)
        else:
            corners.setdefault(run.temperature, {})[run.corner] = stored
    passives = {temperature: Passives(temperature, found) for temperature, found in corners.items()}
    return Library(devices, passives, count)


def _stored(runs):
    """Arrays of the runs whose files are current, keyed by id(run), and the runs still to sweep."""
    data, missing = {}, []
    for run in runs:
        try:
            data[id(run)] = _load(run)
        except TableError:
            missing.append(run)
    return data, missing


def ensure(temperatures, folder="build/tables", jobs=None, progress=True):
    """Sweeps whatever is missing or stale and returns the whole library."""
    temperatures = _temperatures(temperatures)
    jobs = _jobs(jobs)
    runs = _plan(temperatures, folder)
    data, missing = _stored(runs)
    data.update(_run_all(missing, jobs, progress))
    return _assemble(runs, data, len(missing))


def open_library(folder, temperatures):
    """The library from existing files; a missing, unreadable or stale file raises TableError."""
    runs = _plan(_temperatures(temperatures), folder)
    return _assemble(runs, {id(run): _load(run) for run in runs}, 0)


def sweep(device, process, temperature, folder="build/tables", progress=False):
    """One device table, swept only if its file is missing or stale."""
    run = _device_run(device, process, temperature, folder, _library(), _Digests())
    try:
        return DeviceTable(_load(run), run.path)
    except TableError:
        data = _run_all([run], 1, progress)[id(run)]
        return DeviceTable(data, run.path)


def sweep_passives(temperature, folder="build/tables", progress=False):
    """The passives at one temperature, swept only where a file is missing or stale."""
    library, digests = _library(), _Digests()
    runs = [_passive_run(corner, temperature, folder, library, digests) for corner in CORNERS]
    data, missing = _stored(runs)
    data.update(_run_all(missing, len(missing) or 1, progress))
    return Passives(runs[0].temperature, {run.corner: data[id(run)] for run in runs})


def open_passives(temperature, folder="build/tables"):
    """The passives at one temperature from existing files; a missing, unreadable or stale file raises TableError."""
    library, digests = _library(), _Digests()
    runs = [_passive_run(corner, temperature, folder, library, digests) for corner in CORNERS]
    return Passives(runs[0].temperature, {run.corner: _load(run) for run in runs})
