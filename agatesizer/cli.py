"""Command line: agatesizer size, build and conditions."""

import argparse
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

from . import block, conditions, design, layout, netlist, sizing, tables
from .layout.array import LatchUpError, PatternError
from .layout.cells.pfet_g5v0d10v5 import UnitSizeError


def _write_atomic(path, text):
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)


def size(design_path, out_root, tables_folder, jobs=None, report=print):
    spec = design.load(design_path)
    sizing.precheck(spec)
    library = tables.ensure(spec.temperatures, folder=tables_folder, jobs=jobs)
    result = sizing.size(spec, library)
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
    corners = [asdict(corner) for corner in spec.corners]
    for index, (have, want) in enumerate(zip(recorded["corners"] + [None] * len(corners), corners)):
        same = have is not None and all(
            _close(have[key], want[key], 1.0) if key in ("vdd", "temp") else have[key] == want[key] for key in want)
        if not same:
            raise design.DesignError(f"corner.{want['name']}: differs from corner {index + 1} {again}")
    if len(recorded["corners"]) != len(corners):
        raise design.DesignError(f"corner: {len(corners)} corners are not the {len(recorded['corners'])} {again}")


def _close(have, want, scale):
    return abs(have - want) <= 1e-6 * max(abs(want), scale)


def build(design_path, out_root, sized_path=None):
    spec = design.load(design_path)
    out = Path(out_root) / spec.name
    sized_path = Path(sized_path) if sized_path else out / "sized.json"
    sized = sizing.load_sized(sized_path)
    _same_conditions(spec, sized, sized_path)
    bank = block.bias_bank(sized)

    # draw first, so that a pattern that cannot be drawn stops before anything is written
    try:
        drawn, record = layout.draw(bank)
    except LatchUpError as error:
        raise sizing.SizedError(f"{sized_path}: groups.m8.finger_width_um: {error}") from None
    except UnitSizeError as error:
        key = "finger_width_um" if error.dimension == "finger" else "length_um"
        raise sizing.SizedError(f"{sized_path}: groups.m8.{key}: {error}") from None
    except PatternError as error:
        raise sizing.SizedError(f"{sized_path}: groups: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    layout.write(drawn, record, out / f"{bank.name}.gds", out / "placement.json")
    netlist.write(bank, out / f"{bank.name}.spice", sized_path)
    opamp = block.miller_opamp(sized)
    netlist.write(opamp, out / f"{opamp.name}.spice", sized_path)
    netlist.write_opamp_parameters(sized, out / f"{opamp.name}.params", sized_path)
    netlist.write_bank_parameters(sized, out / f"{bank.name}.params", sized_path)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="agatesizer")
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
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        print(f"agatesizer: --jobs: {args.jobs} is not a positive whole number", file=sys.stderr)
        return 2
    try:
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
    except sizing.SizedError as error:
        print(f"agatesizer: {error}", file=sys.stderr)
        return 2
    except (design.DesignError, conditions.ConditionsError, sizing.SizingError, tables.TableError) as error:
        print(f"agatesizer: {args.design}: {error}", file=sys.stderr)
        return 2
    print(f"agatesizer: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
