"""Loop bench with Rc's res_xhigh_po as plain resistors that carry the body's temperature coefficients."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import predict  # noqa: E402
from agatesizer import tables  # noqa: E402

LOOP_BENCH = Path("benches/loop.sp")
TABLES = Path("build/tables")
LOOP_FIGURES = ("gain_db", "ugf_mhz", "pm_deg")
TABLE_TOLERANCE = 1e-3  # rc_silicon_ohm against the passive tables
BIAS = tables.XHIGH_PO_BIAS  # V across the resistor, as the tables sweep it

CELL = tables.XHIGH_PO_SUBCKT
VARIANT = re.compile(rf"{CELL}(?:_(\d+)p(\d+))?", re.IGNORECASE)
PARAMETERS = ("w", "l", "m", "mult")
MODELS = {"head": "loop_silicon_head", "body": "loop_silicon_body"}
WIDTH_TOLERANCE = 1e-6  # um
LENGTHS = (tables.XHIGH_PO_LENGTHS[0], tables.XHIGH_PO_LENGTHS[-1])

# The kit's width variants wrap the base cell as x0, and the base cell's body runs from t1 to t2.
# A kit that names them otherwise gives ngspice an unknown vector, which fails the run.
VARIANT_INNER = ".x0"
BODY_NODES = ("t1", "t2")


class SiliconError(predict.PredictError):
    """A netlist, measurement or table that the bench cannot use; the message names the file or figure."""


@dataclass(frozen=True)
class Instance:
    name: str
    ends: tuple
    substrate: str
    cell: str
    width: float
    length: float
    parameters: str
    first: int  # physical lines first to last - 1
    last: int
    inner: str


# netlist

def _logical_lines(lines):
    """[first, last, text] of each logical line, continuations joined and comments cut off."""
    found = []
    for number, line in enumerate(lines):
        text = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if text.startswith("+"):
            statements = [entry for entry in found if entry[2] and not entry[2].startswith("*")]
            if statements:
                statements[-1][1] = number + 1
                statements[-1][2] += " " + text[1:].strip()
                continue
        found.append([number, number + 1, text])
    return found


def _number(text, where, key):
    try:
        value = float(text)
    except ValueError:
        raise SiliconError(f"{where}: {key}={text} is not a plain number in um") from None
    if not math.isfinite(value):
        raise SiliconError(f"{where}: {key}={text} is not finite")
    return value


def _instance(first, last, line, where):
    words = re.sub(r"\s*=\s*", "=", line).split()
    cells = [index for index, word in enumerate(words) if CELL in word.lower()]
    if (cells != [4] or not words[0].lower().startswith("x")
            or any("=" in word for word in words[:5])):
        raise SiliconError(f"{where}: expected 'Xname r0 r1 sub {CELL}[_<width>] l=<um>', got '{line}'")
    name, ends, substrate, cell = words[0], tuple(words[1:3]), words[3], words[4]
    variant = VARIANT.fullmatch(cell)
    if not variant:
        raise SiliconError(f"{where}: {cell} is not a kit cell of res_xhigh_po")

    values = {}
    for word in words[5:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or not text:
            raise SiliconError(f"{where}: '{word}' is not a parameter of the form name=value")
        if key not in PARAMETERS:
            raise SiliconError(f"{where}: unknown parameter {key} (known: {', '.join(PARAMETERS)})")
        if key in values:
            raise SiliconError(f"{where}: parameter {key} given twice")
        values[key] = _number(text, where, key)

    for key in ("m", "mult"):
        if values.get(key, 1.0) != 1.0:
            raise SiliconError(f"{where}: {key}={values[key]:g}, but only a single resistor can be replaced")
    if "l" not in values:
        raise SiliconError(f"{where}: no l")
    length = values["l"]
    if not LENGTHS[0] <= length <= LENGTHS[1]:
        raise SiliconError(f"{where}: l={length:g} um lies outside the tables' {LENGTHS[0]:g} to {LENGTHS[1]:g} um")

    if variant.group(1) is None:
        if "w" not in values:
            raise SiliconError(f"{where}: no w")
        width = values["w"]
        parameters, inner = f"w={width:.12g} l={length:.12g}", ""
    else:
        width = float(f"{variant.group(1)}.{variant.group(2)}")
        if "w" in values and abs(values["w"] - width) > WIDTH_TOLERANCE:
            raise SiliconError(f"{where}: w={values['w']:g} differs from the {width:g} um of {cell}")
        parameters, inner = f"l={length:.12g}", VARIANT_INNER
    if not any(abs(width - known) <= WIDTH_TOLERANCE for known in tables.XHIGH_PO_WIDTHS):
        raise SiliconError(f"{where}: w={width:g} um is not a kit width "
                           f"({', '.join(f'{known:g}' for known in tables.XHIGH_PO_WIDTHS)} um)")
    return Instance(name, ends, substrate, cell, width, length, parameters, first, last, inner)


def find_instance(text, source):
    """The one res_xhigh_po instance of a netlist; none, several or a garbled line raises."""
    found = []
    for first, last, line in _logical_lines(text.splitlines()):
        if not line or line[0] in "*.":
            continue
        if any(CELL in word.lower() for word in line.split()):
            found.append((first, last, line))
    if len(found) != 1:
        lines = ", ".join(str(first + 1) for first, _, _ in found)
        raise SiliconError(f"{source}: {len(found)} res_xhigh_po instances{f' (lines {lines})' if found else ''}, "
                           f"expected exactly one")
    first, last, line = found[0]
    return _instance(first, last, line, f"{source}:{first + 1}")


def plain_lines(name, ends, values):
    """Heads and body of one res_xhigh_po as plain resistors, the body between nodes NAME_t1 and NAME_t2."""
    stem = name[1:] if name[:1].lower() == "x" else name
    inner = [f"{name}_{node}" for node in BODY_NODES]
    head, body = values["head_ohm"], values["body_ohm"]
    return [f"R{stem}_head1 {ends[0]} {inner[0]} {MODELS['head']} r={head:.12g}",
            f"R{stem}_body {inner[0]} {inner[1]} {MODELS['body']} r={body:.12g}",
            f"R{stem}_head2 {inner[1]} {ends[1]} {MODELS['head']} r={head:.12g}"]


def model_lines(coefficients):
    return [f".model {MODELS[role]} r tc1={tc1:.12g} tc2={tc2:.12g} tnom={tnom:.12g}"
            for role, (tc1, tc2, tnom) in coefficients.items()]


def replace(text, instance, values, coefficients, source):
    """The netlist with the instance's lines replaced by plain resistors, and their models in front."""
    added = plain_lines(instance.name, instance.ends, values)
    taken = {word.lower() for word in re.split(r"[\s=]+", text) if word}
    names = [line.split()[0] for line in added] + [f"{instance.name}_{node}" for node in BODY_NODES] + list(MODELS.values())
    clashes = [name for name in names if name.lower() in taken]
    if clashes:
        raise SiliconError(f"{source}: {', '.join(clashes)} already used, so Rc cannot be replaced")
    lines = text.splitlines()
    lines[instance.first:instance.last] = [f"* {instance.name} ({instance.cell}) as plain resistors", *added]
    return "\n".join(model_lines(coefficients) + lines) + "\n"


# measurements

def coefficients_at(models, parameters):
    """tc1, tc2 and tnom by "head" and "body", with the kit's parameters as ngspice evaluated them."""
    values = models.evaluate(parameters)
    result = {}
    for role in ("head", "body"):
        result[role] = tuple(values[role, key] for key in tables.COEFFICIENTS)
        if not all(math.isfinite(value) for value in result[role]):
            raise SiliconError(f"{models.path}: {role} coefficients {result[role]} are not finite")
    return result


def kit_deck(point, instance, models):
    """The kit's instance alone at the point, 10 mV across it, with the kit parameters of the coefficients."""
    path = f"xkit{instance.inner}"
    lines = [f"* loop_silicon: {instance.cell} as the kit gives it", f".include {point['header']}",
             f".temp {point['temp']:.10g}", f"vkit kit 0 dc {BIAS:g}",
             f"xkit kit 0 0 {instance.cell} {instance.parameters}"]
    lines += [f"vparameter{index} parameter{index} 0 dc {{{name}}}" for index, name in enumerate(models.names)]
    # ngspice prints a head at its model's tnom, and the body keeps its tnom value at every
    # temperature, because ngspice drops the coefficients of a body whose value is an expression
    lines += [".control", "set num_threads=1", "set numdgt=12", "op",
              f"let rc_simulated_ohm = {BIAS:g} / -i(vkit)",
              f"let head_ohm = @r.{path}.{models.head}[resistance]",
              f"let body_ohm = (v({path}.{BODY_NODES[0]}) - v({path}.{BODY_NODES[1]})) / -i(vkit)",
              "print rc_simulated_ohm head_ohm body_ohm"]
    for index in range(len(models.names)):
        lines += [f"let parameter{index} = v(parameter{index})", f"print parameter{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def plain_deck(point, values, coefficients):
    lines = ["* loop_silicon: Rc as plain resistors", f".include {point['header']}", f".temp {point['temp']:.10g}",
             *model_lines(coefficients), f"vplain plain 0 dc {BIAS:g}",
             *plain_lines("xplain", ("plain", "0"), values),
             ".control", "set num_threads=1", "set numdgt=12", "op",
             f"let rc_silicon_ohm = {BIAS:g} / -i(vplain)", "print rc_silicon_ohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _positive(values, source):
    for name, value in values.items():
        if not value > 0:
            raise SiliconError(f"{source}: {name} = {value:g}, not positive")
    return values


def measure_kit(point, instance, models):
    names = ["rc_simulated_ohm", "head_ohm", "body_ohm"]
    kit_names = [f"parameter{index}" for index in range(len(models.names))]
    found = predict.printed(predict.run(kit_deck(point, instance, models), point["folder"], "loop_silicon_kit"),
                            names + kit_names, "loop_silicon_kit.sp")
    values = _positive({name: found[name] for name in names}, "loop_silicon_kit.sp")
    parameters = {name: found[kit] for name, kit in zip(models.names, kit_names)}
    return values, parameters


def measure_plain(point, values, coefficients):
    stdout = predict.run(plain_deck(point, values, coefficients), point["folder"], "loop_silicon_plain")
    return _positive(predict.printed(stdout, ("rc_silicon_ohm",), "loop_silicon_plain.sp"),
                     "loop_silicon_plain.sp")["rc_silicon_ohm"]


def check_tables(silicon, expected):
    """rc_silicon_ohm must agree with the passive tables' silicon value within TABLE_TOLERANCE."""
    if not abs(silicon / expected - 1) <= TABLE_TOLERANCE:
        raise SiliconError(f"rc_silicon_ohm: {silicon:.7g} ohm in ngspice against {expected:.7g} ohm in the passive "
                           f"tables ({(silicon / expected - 1) * 100:+.3f} %, limit {TABLE_TOLERANCE * 100:g} %)")


# run

def simulate(point, root):
    source = f"SIGNOFF_NETLIST {point['netlist']}"
    try:
        text = point["netlist"].read_text()
    except UnicodeDecodeError:
        raise SiliconError(f"{source}: not a text file") from None
    instance = find_instance(text, source)
    models = tables._resistor_models(tables._passive_header(tables._library(), point["res"])[1])

    kit, parameters = measure_kit(point, instance, models)
    coefficients = coefficients_at(models, parameters)
    silicon = measure_plain(point, kit, coefficients)
    expected = tables.open_passives(point["temp"], Path(root, TABLES)).xhigh_po(instance.width, instance.length,
                                                                                point["res"])
    check_tables(silicon, expected)

    netlist = point["folder"] / "loop_silicon.spice"
    netlist.write_text(replace(text, instance, kit, coefficients, source))
    deck = predict.bench_deck(LOOP_BENCH, {**point, "netlist": netlist}, root)
    loop = predict.printed(predict.run(deck, point["folder"], "loop_silicon_loop"), LOOP_FIGURES, str(LOOP_BENCH))

    summary = {"corner": point["corner"], "instance": instance.name, "cell": instance.cell, "width_um": instance.width,
               "length_um": instance.length, **kit, "coefficients": coefficients, "rc_silicon_ohm": silicon,
               "rc_tables_ohm": expected, **loop}
    (point["folder"] / "loop_silicon.json").write_text(json.dumps(summary, indent=1) + "\n")
    return {**loop, "rc_simulated_ohm": kit["rc_simulated_ohm"], "rc_silicon_ohm": silicon}


def main(environment=os.environ, root="."):
    try:
        point = predict.conditions(environment)
        figures = simulate(point, root)
    except (predict.PredictError, tables.TableError) as error:
        print(f"loop_silicon: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"loop_silicon: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
