"""Command line: agatesizer size, build and conditions."""

import argparse
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

from . import block, conditions, design, layout, netlist, sizing, tables


def _write_atomic(path, text):
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)


def size(design_path, out_root, tables_folder, jobs=None, report=print):
    spec = design.load(design_path)
    _check_outputs(Path(out_root) / spec.name, ("sized.json", "sized.json.part"))
    sizing.precheck(spec)
    library = tables.ensure(spec.temperatures, folder=tables_folder, jobs=jobs)
    result = sizing.size(spec, library, jobs=jobs)
    out = Path(out_root) / spec.name
    out.mkdir(parents=True, exist_ok=True)
    _write_atomic(out / "sized.json", json.dumps(result, indent=1) + "\n")
    for line in sizing.report(result):
        report(line)
    return out / "sized.json", result


# design keys that sized.json records, with its own key, scale and unit
CONDITIONS = (("load", "load_f", 1e-12, "pF"), ("ibias", "ibias_a", 1e-6, "uA"),
              ("supply", "supply_v", 1.0, "V"), ("temperature", "temperature_c", 1.0, "C"))


def _same_conditions(spec, sized, sized_path):
    """Refuse a sized.json that was sized for another design than the design file asks for."""
    again = f"that {sized_path} was sized for; run agatesizer size first"
    if sized["name"] != spec.name:
        raise design.DesignError(f"name: {spec.name} is not the design {sized['name']!r} {again}")
    recorded = sized["conditions"]
    for key, field, scale, unit in CONDITIONS:
        asked = getattr(spec, key)
        asked = asked if isinstance(asked, tuple) else (asked,)
        value = recorded[field]
        value = value if isinstance(value, list) else [value]
        if any(not _close(have, want, scale) for have, want in zip(value, asked)):
            shown = " to ".join(f"{item / scale:g}" for item in asked)
            had = " to ".join(f"{item / scale:g}" for item in value)
            raise design.DesignError(f"{key}: {shown} {unit} is not the {had} {unit} {again}")
    for key, value in spec.targets.items():
        if not _close(recorded["targets"][key], value, value):
            raise design.DesignError(f"targets.{key}: {value:g} is not the {recorded['targets'][key]:g} {again}")
    recorded_corners = {corner["name"]: corner for corner in recorded["corners"]}
    for corner in spec.corners:
        want, have = asdict(corner), recorded_corners.get(corner.name)
        if have is None:
            raise design.DesignError(f"corner.{corner.name}: is not among the corners {again}")
        if not all(_close(have[key], want[key], 1.0) if key in ("vdd", "temp") else have[key] == want[key]
                   for key in want):
            raise design.DesignError(f"corner.{corner.name}: differs from the corner of that name {again}")
    extra = sorted(set(recorded_corners) - {corner.name for corner in spec.corners})
    if extra:
        raise design.DesignError(f"corner: {extra[0]} is among the corners {again}, and not in the design file")


def _close(have, want, scale):
    return abs(have - want) <= 1e-6 * max(abs(want), scale)


CELLS = ("bias_bank", "miller_pair", "miller_load", "miller_driver", "miller_cc", "miller_rc")
OUTPUTS = tuple(f"{cell}.{kind}" for cell in CELLS for kind in ("gds", "spice")) + (
    "placement.json", "miller_opamp.spice", "miller_opamp.params", "bias_bank.params")


def build(design_path, out_root, sized_path=None):
    spec = design.load(design_path)
    out = Path(out_root) / spec.name
    sized_path = Path(sized_path) if sized_path is not None else out / "sized.json"
    sized = sizing.load_sized(sized_path)
    _same_conditions(spec, sized, sized_path)
    _check_outputs(out, OUTPUTS)
    cells = (block.bias_bank(sized), *block.core_cells(sized))

    # draw every cell first, so that a pattern that cannot be drawn stops before anything is written
    drawn = []
    for cell in cells:
        try:
            drawn.append((cell, *layout.draw(cell)))
        except layout.DrawError as error:
            raise sizing.SizedError(f"{sized_path}: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    records = []
    for cell, cell_layout, record in drawn:
        gds = out / f"{cell.name}.gds"
        layout.write_gds(cell_layout, gds)
        records.append(dict(record, gds=str(gds)))
        netlist.write(cell, out / f"{cell.name}.spice", sized_path)
    layout.write_placement(records, out / "placement.json")
    opamp = block.miller_opamp(sized)
    netlist.write(opamp, out / f"{opamp.name}.spice", sized_path)
    netlist.write_opamp_parameters(sized, out / f"{opamp.name}.params", sized_path)
    netlist.write_bank_parameters(sized, out / "bias_bank.params", sized_path)
    return out


class UsageError(Exception):
    """A command-line option that cannot be used; the message names the option."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line, as every other refusal
        self.exit(2, f"agatesizer: {message}\n")


def _check_paths(args):
    """Refuse empty paths, control characters, and output folders that are files."""
    for option in ("design", "limits", "out", "sized", "tables"):
        value = getattr(args, option, None)
        name = option if option in ("design", "limits") else f"--{option}"
        if value is None:
            continue
        if value == "":
            raise UsageError(f"{name}: the path is empty")
        if any(ord(character) < 32 or ord(character) == 127 for character in value):
            raise UsageError(f"{name}: {value!r} holds a control character")
    for option in ("out", "tables"):
        value = getattr(args, option, None)
        if value is None:
            continue
        for folder in (Path(value), *Path(value).parents):
            if folder.exists():
                if not folder.is_dir():
                    raise UsageError(f"--{option}: {folder} is not a folder")
                break


def _check_outputs(out, names):
    if out.exists() and not out.is_dir():
        raise UsageError(f"--out: {out} exists and is not a folder")
    for name in names:
        path = out / name
        if path.exists() and not path.is_file():
            raise UsageError(f"--out: {path} exists and is not a file")


def main(argv=None):
    parser = _Parser(prog="agatesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    size_parser = commands.add_parser("size", help="size a design file from the device tables into sized.json")
    size_parser.add_argument("design")
    size_parser.add_argument("--out", default="build")
    size_parser.add_argument("--tables", default="build/tables")
    size_parser.add_argument("--jobs", type=int, default=None)
    build_parser = commands.add_parser("build", help="write netlists, layouts and placement from sized.json")
    build_parser.add_argument("design")
    build_parser.add_argument("--out", default="build")
    build_parser.add_argument("--sized", default=None, help="sized.json to build from (default OUT/NAME/sized.json)")
    conditions_parser = commands.add_parser(
        "conditions", help="check that a design file asks for the load, supply, temperatures and corners of a "
                           "specification")
    conditions_parser.add_argument("design")
    conditions_parser.add_argument("limits")
    args = parser.parse_args(argv)
    try:
        if getattr(args, "jobs", None) is not None and args.jobs < 1:
            raise UsageError(f"--jobs: {args.jobs} is not a positive whole number")
        _check_paths(args)
        if args.command == "conditions":
            problems = conditions.check(design.load(args.design), args.limits)
            for problem in problems:
                print(f"agatesizer: {args.design} against {args.limits}: {problem}", file=sys.stderr)
            if problems:
                print("agatesizer: this specification does not cover the design; sign-off stops here", file=sys.stderr)
                return 1
            print(f"agatesizer: {args.design} asks for the conditions of {args.limits}")
            return 0
        if args.command == "size":
            path, _ = size(args.design, args.out, args.tables, args.jobs)
            print(f"agatesizer: wrote {path}")
            return 0
        out = build(args.design, args.out, args.sized)
    except (sizing.SizedError, conditions.ConditionsError, UsageError) as error:
        print(f"agatesizer: {error}", file=sys.stderr)
        return 2
    except (design.DesignError, sizing.SizingError, tables.TableError) as error:
        print(f"agatesizer: {args.design}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # reads of the design and sized.json are checked above, so this is mostly a write or a table file
        print(f"agatesizer: {error.filename or args.design}: {error.strerror or error}", file=sys.stderr)
        return 2
    print(f"agatesizer: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
