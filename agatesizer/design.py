"""Design file reader: the load, supply and targets a user changes every week."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .limits import BANK_UNIT_CURRENT, BANK_UNITS_LIMIT, CORNERS_LIMIT, LOAD_F, SUPPLY_V, TEMPERATURE_C


class DesignError(Exception):
    """A design file that cannot be used; the message names the key, and the caller names the file."""


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}

# unit symbol -> quantity name
UNITS = {"F": "capacitance", "A": "current", "V": "voltage", "C": "temperature",
         "Hz": "frequency", "deg": "angle", "dB": "ratio", "m": "length"}

QUANTITY = re.compile(r"[ \t]*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)[ \t]*([fpnumkMG]?)(F|A|V|C|Hz|deg|dB|m)[ \t]*",
                      re.ASCII)
NAME = re.compile(r"[a-z][a-z0-9_]{0,63}", re.ASCII)


def parse_quantity(key, text, unit):
    """Return the value of '5 pF' in base units, or stop naming the key."""
    if not isinstance(text, str):
        raise DesignError(f"{key}: expected a value with its unit in {unit}, as in \"5 {unit}\", got {text!r}")
    match = QUANTITY.fullmatch(text)
    if not match:
        raise DesignError(f"{key}: cannot read {text!r} as a number with a unit in {unit}")
    number, prefix, symbol = match.groups()

    if symbol != unit:
        raise DesignError(f"{key}: {text!r} is a {UNITS[symbol]}, expected a {UNITS[unit]} in {unit}")
    if symbol in ("C", "deg", "dB") and prefix:
        raise DesignError(f"{key}: {text!r} takes no prefix")
    value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise DesignError(f"{key}: {text!r} is not a finite value")
    return value


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Design:
    name: str
    path: Path
    load: float
    supply: tuple
    temperature: tuple
    ibias: float
    targets: dict
    corners: tuple

    @property
    def temperatures(self):
        """Every temperature the tables must hold for this design."""
        return tuple(sorted(set(self.temperature) | {corner.temp for corner in self.corners}))


TARGETS = {"gbw": "Hz", "phase_margin": "deg", "dc_gain": "dB", "swing": "V",
           "quiescent_current": "A", "offset_sigma": "V", "offset_systematic": "V"}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("low", "nom", "high")
CORNER_KEYS = {"name", "process", "res", "cap", "vdd", "temp"}


def shown_key(key):
    """A key as typed, quoted when it holds anything but letters, digits and underscores."""
    return key if re.fullmatch(r"\w+", key, re.ASCII) else repr(key)


def _require(table, key, where):
    if key not in table:
        raise DesignError(f"{where}{key}: missing")
    return table[key]


def _table(value, key):
    if not isinstance(value, dict):
        raise DesignError(f"{key}: expected a table, got {value!r}")
    return value


def _range(table, key, unit):
    value = _require(table, key, "")
    if not isinstance(value, list) or len(value) != 2:
        raise DesignError(f"{key}: expected a list of two values in {unit}, lowest first")
    low, high = (parse_quantity(key, item, unit) for item in value)
    if low > high:
        raise DesignError(f"{key}: {value[0]} is above {value[1]}, lowest first")
    return (low, high)


def _within(key, value, bounds, unit, scale=1.0, open_low=False):
    low, high = bounds
    if open_low and not low < value <= high:
        raise DesignError(f"{key}: {value / scale:g} {unit} must lie above {low / scale:g} and at most "
                          f"{high / scale:g} {unit}")
    if not low <= value <= high:
        raise DesignError(f"{key}: {value / scale:g} {unit} lies outside {low / scale:g} to {high / scale:g} {unit}")


def load(path):
    """Read and check a design file; DesignError names the key, or the problem with the file."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"cannot be read ({'no such file' if not path.exists() else 'not a regular file'})")
    try:
        text = path.read_text(encoding="utf-8-sig")
    except OSError as error:
        raise DesignError(f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DesignError("not a TOML file (not UTF-8 text)") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"not a TOML file ({error})") from None
    except (ValueError, RecursionError) as error:
        raise DesignError(f"not a TOML file ({type(error).__name__})") from None

    name = _require(table, "name", "")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise DesignError(f"name: expected a lower-case identifier of at most 64 characters, got {name!r}")

    targets_table = _table(_require(table, "targets", ""), "targets")
    targets = {key: parse_quantity(f"targets.{key}", _require(targets_table, key, "targets."), unit)
               for key, unit in TARGETS.items()}
    unknown = sorted(set(targets_table) - set(TARGETS))
    if unknown:
        raise DesignError(f"targets.{shown_key(unknown[0])}: unknown key")

    unknown = sorted(set(table) - {"name", "load", "supply", "temperature", "ibias", "targets", "corner"})
    if unknown:
        raise DesignError(f"{shown_key(unknown[0])}: unknown key")

    design = Design(
        name=name,
        path=path,
        load=parse_quantity("load", _require(table, "load", ""), "F"),
        supply=_range(table, "supply", "V"),
        temperature=_range(table, "temperature", "C"),
        ibias=parse_quantity("ibias", _require(table, "ibias", ""), "A"),
        targets=targets,
        corners=_corners(table),
    )

    for key, value in (("load", design.load), ("ibias", design.ibias)):
        if value <= 0:
            raise DesignError(f"{key}: {table[key]!r} must lie above zero")
    _within("load", design.load, LOAD_F, "pF", scale=1e-12)
    for index, value in enumerate(design.supply):
        _within(f"supply[{index}]", value, SUPPLY_V, "V", open_low=True)
    for index, value in enumerate(design.temperature):
        _within(f"temperature[{index}]", value, TEMPERATURE_C, "C")
    for key, value in design.targets.items():
        if value <= 0:
            raise DesignError(f"targets.{key}: {targets_table[key]!r} must lie above zero")
    if design.targets["phase_margin"] >= 90:
        raise DesignError(f"targets.phase_margin: {targets_table['phase_margin']!r} must lie below 90 deg")
    for key in ("swing", "offset_sigma", "offset_systematic"):
        if design.targets[key] >= design.supply[0]:
            raise DesignError(f"targets.{key}: {targets_table[key]!r} must lie below the lower supply "
                              f"of {design.supply[0]:g} V")
    for corner in design.corners:
        if not design.supply[0] <= corner.vdd <= design.supply[1]:
            raise DesignError(f"corner.{corner.name}.vdd: {corner.vdd:g} V lies outside the supply range")
        if not design.temperature[0] <= corner.temp <= design.temperature[1]:
            raise DesignError(f"corner.{corner.name}.temp: {corner.temp:g} C lies outside the temperature range")

    # the bank draws Ibias as whole units, and m8 takes an even count of them
    units = design.ibias / BANK_UNIT_CURRENT
    if abs(units - round(units)) > 1e-9 or round(units) < 1:
        raise DesignError(f"ibias: {design.ibias * 1e6:g} uA is not a whole number of "
                          f"{BANK_UNIT_CURRENT * 1e6:g} uA bank units")
    if round(units) % 2:
        raise DesignError(f"ibias: {design.ibias * 1e6:g} uA is {round(units)} bank units for the m8 diode, "
                          "an odd count that cannot be centred in the array")
    if round(units) > BANK_UNITS_LIMIT:
        raise DesignError(f"ibias: {design.ibias * 1e6:g} uA is {round(units)} bank units for the m8 diode, "
                          f"over the {BANK_UNITS_LIMIT} a bank group may have")
    return design


def _corners(table):
    entries = _require(table, "corner", "")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise DesignError("corner: expected one or more [[corner]] tables")
    if len(entries) > CORNERS_LIMIT:
        raise DesignError(f"corner: {len(entries)} corners, over the {CORNERS_LIMIT} a design may have")
    corners, names = [], set()
    for index, entry in enumerate(entries):
        name = entry.get("name")
        where = f"corner.{name}." if isinstance(name, str) and NAME.fullmatch(name) else f"corner[{index}]."
        unknown = sorted(set(entry) - CORNER_KEYS)
        if unknown:
            raise DesignError(f"{where}{shown_key(unknown[0])}: unknown key")
        name = _require(entry, "name", where)
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise DesignError(f"{where}name: expected a lower-case identifier, got {name!r}")
        if name in names:
            raise DesignError(f"{where}name: {name} appears twice")
        names.add(name)
        process = _require(entry, "process", where)
        if process not in PROCESSES:
            raise DesignError(f"{where}process: {process!r} is not one of {', '.join(PROCESSES)}")
        passives = {}
        for key in ("res", "cap"):
            value = entry.get(key, "nom")
            if value not in PASSIVE_CORNERS:
                raise DesignError(f"{where}{key}: {value!r} is not one of {', '.join(PASSIVE_CORNERS)}")
            passives[key] = value
        corners.append(Corner(name, process, passives["res"], passives["cap"],
                              parse_quantity(f"{where}vdd", _require(entry, "vdd", where), "V"),
                              parse_quantity(f"{where}temp", _require(entry, "temp", where), "C")))
    return tuple(corners)
