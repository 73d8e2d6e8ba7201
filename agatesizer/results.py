"""Worst value and margin of every row of a sign-off run, from its values.csv and the specification."""

import argparse
import csv
import math
import os
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
VALUES_LIMIT = 10000  # rows of values.csv; the specification has about 260


class ResultsError(Exception):
    """A specification or values file that cannot be read; the message names the file and key."""


INCLUDES_LIMIT = 4  # files that include one another, as a sign-off configuration includes its limits


def _table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: not a TOML file ({error})") from None


def load_specification(path, depth=0):
    """Rows of a limits file, or of a sign-off configuration with the limits file it includes first: name to
    its about, unit, min, max and stretch flag, in the files' order. Included paths are taken from the
    project's root, as sign-off takes them."""
    table = _table(path)
    specification = {}
    if "include" in table:
        include = table["include"]
        if not isinstance(include, str) or not include:
            raise ResultsError(f"{path}: include: expected a file name, got {include!r}")
        if depth + 1 >= INCLUDES_LIMIT:
            raise ResultsError(f"{path}: include: more than {INCLUDES_LIMIT} files deep")
        specification = load_specification(include, depth + 1)
    rows = table.get("spec", [] if specification else None)
    if not isinstance(rows, list) or not (rows or specification):
        raise ResultsError(f"{path}: spec: no rows")
    for index, row in enumerate(rows):
        where = f"{path}: spec[{index}]"
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise ResultsError(f"{where}.name: missing")
        bounds = {}
        for key in ("min", "max"):
            if key in row:
                value = row[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ResultsError(f"{where}.{key}: expected a finite number, got {value!r}")
                bounds[key] = float(value)
        if not bounds:
            raise ResultsError(f"{where}: row {row['name']} has neither min nor max")
        if row["name"] in specification:
            raise ResultsError(f"{where}.name: {row['name']} twice")
        specification[row["name"]] = {"about": str(row.get("about", "")), "unit": str(row.get("unit", "")),
                                      "stretch": bool(row.get("stretch", False)), **bounds}
    return specification


def load_values(path, specification):
    """Every measured value of values.csv by row, each as (where, value, netlist)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: not a CSV file ({error})") from None
    if not lines or lines[0] != COLUMNS:
        raise ResultsError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(lines) - 1 > VALUES_LIMIT:
        raise ResultsError(f"{path}: {len(lines) - 1} values, more than {VALUES_LIMIT}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise ResultsError(f"{path}: line {number} has {len(line)} fields, expected {len(COLUMNS)}")
        row, where, text, unit, netlist = line
        if row not in specification:
            raise ResultsError(f"{path}: line {number}: row {row!r} is not in the specification")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}: line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}: line {number}: value {text!r} is not finite")
        if unit != specification[row]["unit"]:
            raise ResultsError(f"{path}: line {number}: unit {unit!r}, the specification gives "
                               f"{specification[row]['unit']!r} for {row}")
        values.setdefault(row, []).append((where, value, netlist))
    return values


def margin(value, row):
    """Distance to the nearer bound in the row's unit, positive when met."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def summarise(specification, values):
    """Each row's worst point: the value with the least margin, the first one on a tie."""
    summary = []
    for name, row in specification.items():
        entries = values.get(name, [])
        if not entries:
            summary.append({"row": name, **row, "points": 0})
            continue
        where, value, netlist = min(entries, key=lambda entry: margin(entry[1], row))
        summary.append({"row": name, **row, "points": len(entries), "where": where, "worst": value,
                        "margin": margin(value, row), "netlist": netlist})
    return summary


def _limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"


def render(summary, run, values_path):
    lines = [
        "# Op-amp figures on the schematic",
        "",
        f"Generated by `python -m agatesizer.results` from `{values_path}` of {run}. Do not edit; run it again "
        "after the sign-off run.",
        "",
        "Each row's worst point is the one with the least margin to the specification's limit. The margin is "
        "in the row's unit and positive where the row is met. Stretch rows gate nothing and are marked.",
        "",
        "Every row of the op-amp is taken with both inputs at VDD/2, and the figures hold only there; the mirror "
        "rows take the bias bank alone. The input common-mode range is not a row. In a unity-gain follower at "
        "−40 °C the crossover falls below 5 MHz at sf with the input in the upper half of the output swing, and at "
        "3.63 V the margin falls below 55° at ff with the input in its lower part.",
        "",
        "| Row | Limit | Worst | Margin | Unit | Where | Points | Netlist |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in summary:
        name = entry["row"] + (" (stretch)" if entry["stretch"] else "")
        if not entry["points"]:
            lines.append(f"| {name} | {_limit(entry)} | not measured | | {entry['unit']} | | 0 | |")
            continue
        lines.append(f"| {name} | {_limit(entry)} | {entry['worst']:.5g} | {entry['margin']:.3g} | {entry['unit']} "
                     f"| {entry['where']} | {entry['points']} | {entry['netlist']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agatesizer.results")
    parser.add_argument("limits")
    parser.add_argument("values")
    parser.add_argument("out")
    parser.add_argument("--run", required=True, help="words naming the run that wrote values.csv")
    args = parser.parse_args(argv)
    try:
        specification = load_specification(args.limits)
        text = render(summarise(specification, load_values(args.values, specification)), args.run, args.values)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    temporary = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
