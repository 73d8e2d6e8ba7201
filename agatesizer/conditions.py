"""Holds a design file to the conditions of the specification it is signed off against."""

import re
import tomllib
from pathlib import Path

LOAD = re.compile(r"\bCL\s*=\s*(\d+(?:\.\d+)?)\s*pF")


# a design may round its ranges; anything further off is another design
SUPPLY_TOLERANCE = 1e-3
TEMPERATURE_TOLERANCE = 0.1


class ConditionsError(Exception):
    pass


def _values(at, key):
    value = at.get(key, [])
    return value if isinstance(value, list) else [value]


def _specification(path):
    path = Path(path)
    if not path.is_file():
        raise ConditionsError(f"{path}: cannot be read ({'no such file' if not path.exists() else 'not a regular file'})")
    try:
        text = path.read_text()
        table = tomllib.loads(text)
    except OSError as error:
        raise ConditionsError(f"{path}: cannot be read ({error.strerror})") from None
    except (UnicodeDecodeError, ValueError, RecursionError) as error:
        raise ConditionsError(f"{path}: not a TOML file ({type(error).__name__})") from None

    loads = {float(value) * 1e-12 for value in LOAD.findall(text)}
    if len(loads) != 1:
        found = ", ".join(f"{value * 1e12:g} pF" for value in sorted(loads)) or "none"
        raise ConditionsError(f"{path}: expected one load written as 'CL = N pF', found {found}")

    supplies, temperatures = set(), set()
    rows = table.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise ConditionsError(f"{path}: spec: expected [[spec]] tables")
    for row in rows:
        if row.get("stretch"):
            continue
        at = row.get("at", {})
        if not isinstance(at, dict):
            raise ConditionsError(f"{path}: spec.{row.get('name', '?')}.at: expected a table")
        for key, found in (("vdd", supplies), ("temp", temperatures)):
            values = _values(at, key)
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
                raise ConditionsError(f"{path}: spec.{row.get('name', '?')}.at.{key}: expected numbers")
            found.update(values)
    if not supplies or not temperatures:
        raise ConditionsError(f"{path}: no binding row gives its supply and temperature points")

    corners = {}
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConditionsError(f"{path}: corner: expected [[corner]] tables")
    for entry in entries:
        try:
            corners[entry["name"]] = (entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"),
                                      float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ConditionsError(f"{path}: a [[corner]] lacks its name, process, vdd or temp") from None
    if not corners:
        raise ConditionsError(f"{path}: no [[corner]] is given")
    return loads.pop(), (min(supplies), max(supplies)), (min(temperatures), max(temperatures)), corners


def check(design, limits_path):
    """Return the differences between the design file and the specification; empty when they agree."""
    load, supply, temperature, corners = _specification(limits_path)
    problems = []
    if abs(design.load - load) > 1e-6 * load:
        problems.append(f"load: the design is for {design.load * 1e12:g} pF, the specification for {load * 1e12:g} pF")
    if any(abs(a - b) > SUPPLY_TOLERANCE for a, b in zip(design.supply, supply)):
        problems.append(f"supply: the design covers {design.supply[0]:g} to {design.supply[1]:g} V, "
                        f"the specification {supply[0]:g} to {supply[1]:g} V")
    if any(abs(a - b) > TEMPERATURE_TOLERANCE for a, b in zip(design.temperature, temperature)):
        problems.append(f"temperature: the design covers {design.temperature[0]:g} to {design.temperature[1]:g} C, "
                        f"the specification {temperature[0]:g} to {temperature[1]:g} C")

    own = {corner.name: corner for corner in design.corners}
    for name in sorted(set(corners) - set(own)):
        problems.append(f"corner.{name}: the specification has this corner and the design does not")
    for name in sorted(set(own) - set(corners)):
        problems.append(f"corner.{name}: the design has this corner and the specification does not")
    for name in sorted(set(own) & set(corners)):
        process, res, cap, vdd, temp = corners[name]
        corner = own[name]
        if (corner.process, corner.res, corner.cap) != (process, res, cap):
            problems.append(f"corner.{name}: the design has {corner.process} with res {corner.res} and cap "
                            f"{corner.cap}, the specification {process} with res {res} and cap {cap}")
        if abs(corner.vdd - vdd) > SUPPLY_TOLERANCE or abs(corner.temp - temp) > TEMPERATURE_TOLERANCE:
            problems.append(f"corner.{name}: the design takes it at {corner.vdd:g} V and {corner.temp:g} C, "
                            f"the specification at {vdd:g} V and {temp:g} C")
    return problems
