# ---------------------------------------------------------------------------
# common.py   specification shared by every block
# ---------------------------------------------------------------------------

import importlib.util
import math
import operator
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


KITS = ("ihp-sg13g2",)


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

class SpecError(Exception):
    """A spec or limits file refused, with the dotted name of the field at fault."""

    def __init__(self, field, message, source=None):
        super().__init__(field, message)
        self.field   = field
        self.message = message
        self.source  = source

    def __str__(self):
        text = f"{self.field}: {self.message}"
        if self.source is not None:
            text = f"{self.source}: {text}"
        return text


def _describe(value):
    return f"{type(value).__name__} {value!r}"


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

# Each unit maps to its dimension and the power of ten that takes it to the
# base unit. A power rather than a factor keeps 350 mV at exactly 0.35 V.
UNITS = {
    "A":    ("current",     0),
    "mA":   ("current",    -3),
    "uA":   ("current",    -6),
    "nA":   ("current",    -9),
    "V":    ("voltage",     0),
    "mV":   ("voltage",    -3),
    "uV":   ("voltage",    -6),
    "m":    ("length",      0),
    "mm":   ("length",     -3),
    "um":   ("length",     -6),
    "nm":   ("length",     -9),
    "ohm":  ("resistance",  0),
    "kohm": ("resistance",  3),
    "Mohm": ("resistance",  6),
    "C":    ("temperature", 0),
    "s":    ("time",        0),
    "ms":   ("time",       -3),
    "us":   ("time",       -6),
    "ns":   ("time",       -9),
    "dB":   ("ratio",       0),
    "um2":  ("area",        0),
    "1/V":  ("efficiency",  0),
    "pF":   ("capacitance", -12),
    "fF":   ("capacitance", -15),
    "%":    ("fraction",    -2),
    "deg":  ("angle",        0),
}


def _check_unit(unit, field, dimension=None):
    if not isinstance(unit, str) or unit not in UNITS:
        known = " ".join(UNITS)
        raise SpecError(field, f"unit {unit!r} is not one of {known}")
    if dimension is not None and UNITS[unit][0] != dimension:
        raise SpecError(field, f"unit {unit} is a {UNITS[unit][0]}, but a {dimension} is needed")


def _check_number(value, field, what):
    real = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not real or not math.isfinite(value):
        raise SpecError(field, f"{what} must be a finite number, not {_describe(value)}")


def _check_order(low, high, unit, field):
    if low > high:
        raise SpecError(field, f"min {low:.12g} {unit} is above max {high:.12g} {unit}")


def _to_base(value, unit):
    power = UNITS[unit][1]
    if power >= 0:
        return value * 10**power
    return value / 10**-power


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Quantity:
    """A number with its unit."""

    value: float
    unit:  str

    def check(self, field, dimension=None):
        _check_number(self.value, field, "value")
        _check_unit(self.unit, field, dimension)
        return self

    @property
    def dimension(self):
        _check_unit(self.unit, "unit")
        return UNITS[self.unit][0]

    @property
    def si(self):
        self.check("quantity")
        return _to_base(self.value, self.unit)

    def __str__(self):
        return f"{self.value:.12g} {self.unit}"


@dataclass(frozen=True)
class Range:
    """Least, typical and greatest value of an operating condition."""

    min:  float
    typ:  float
    max:  float
    unit: str

    def check(self, field, dimension=None):
        for name in ("min", "typ", "max"):
            _check_number(getattr(self, name), field, name)
        _check_unit(self.unit, field, dimension)

        _check_order(self.min, self.max, self.unit, field)
        if not self.min <= self.typ <= self.max:
            bounds = f"{self.min:.12g} to {self.max:.12g} {self.unit}"
            raise SpecError(field, f"typ {self.typ:.12g} {self.unit} lies outside {bounds}")
        return self

    @property
    def si(self):
        self.check("range")
        return tuple(_to_base(value, self.unit) for value in (self.min, self.typ, self.max))


@dataclass(frozen=True)
class Target:
    """A design target on one row of the locked limits file."""

    row:  str
    unit: str
    min:  float | None = None
    max:  float | None = None

    def field(self, index=None):
        if isinstance(self.row, str) and self.row:
            return f"targets.{self.row}"
        return f"targets[{index}]"

    def check(self, field):
        if not isinstance(self.row, str) or not self.row:
            raise SpecError(field, f"row must be a non-empty string, not {_describe(self.row)}")
        _check_unit(self.unit, field)

        for name in ("min", "max"):
            if getattr(self, name) is not None:
                _check_number(getattr(self, name), field, name)

        if self.min is None and self.max is None:
            raise SpecError(field, "has neither a min nor a max")
        if self.min is not None and self.max is not None:
            _check_order(self.min, self.max, self.unit, field)
        return self


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def _check_text(value, field):
    if not isinstance(value, str) or not value.strip():
        raise SpecError(field, f"must be a non-empty string, not {_describe(value)}")


def _check_choice(value, field, choices):
    _check_text(value, field)
    if value not in choices:
        raise SpecError(field, f"{value!r} is not known, expected one of {', '.join(choices)}")


def _check_count(value, field, least):
    if not isinstance(value, int) or isinstance(value, bool):
        raise SpecError(field, f"must be an int, not {_describe(value)}")
    if value < least:
        raise SpecError(field, f"must be at least {least}, not {value}")


def _check_value(value, field, kind):
    if not isinstance(value, kind):
        raise SpecError(field, f"must be a {kind.__name__}, not {_describe(value)}")


def _check_positive(value, field, dimension):
    _check_value(value, field, Quantity)
    value.check(field, dimension)
    if value.value <= 0:
        raise SpecError(field, f"must be above zero, not {value}")


def _check_targets(targets, field):
    if not isinstance(targets, tuple):
        raise SpecError(field, f"must be a tuple of Target, not {_describe(targets)}")

    seen = set()
    for index, target in enumerate(targets):
        if not isinstance(target, Target):
            raise SpecError(f"{field}[{index}]", f"must be a Target, not {_describe(target)}")
        target.check(target.field(index))
        if target.row in seen:
            raise SpecError(target.field(index), "is given more than once")
        seen.add(target.row)


class _Unset:
    def __repr__(self):
        return "<unset>"


_UNSET = _Unset()


# ---------------------------------------------------------------------------
# Locked limits
# ---------------------------------------------------------------------------

def load_limits(path):
    """Read a locked limits file and check the shape of its rows."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
        document = tomllib.loads(text)
    except OSError as error:
        raise SpecError("limits", f"cannot read {path} ({error.strerror or error})") from error
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError("limits", f"{path} is not valid TOML ({error})") from error

    kit = document.get("kit")
    if kit is not None and not isinstance(kit, str):
        raise SpecError("limits", f"{path} gives kit as {_describe(kit)}")

    rows = document.get("spec")
    if not isinstance(rows, list) or not rows:
        raise SpecError("limits", f"{path} has no [[spec]] rows")

    seen = set()
    for index, row in enumerate(rows):
        where = f"{path} row {index + 1}"
        if not isinstance(row, dict):
            raise SpecError("limits", f"{where} is not a table")

        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise SpecError("limits", f"{where} has no name")
        if name in seen:
            raise SpecError("limits", f"{where} repeats the row {name}")
        seen.add(name)

        if row.get("unit") not in UNITS:
            raise SpecError("limits", f"{where} ({name}) has unknown unit {row.get('unit')!r}")
        for bound in ("min", "max"):
            value = row.get(bound)
            if value is not None:
                _check_number(value, "limits", f"{where} ({name}) {bound}")

    return document


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS  = ("typ", "bcs", "wcs")


CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "params"}


def load_corners(limits):
    """The locked corners of a loaded limits document, as sizing conditions."""
    from seawall.core import Condition

    rows = limits.get("corner") if isinstance(limits, dict) else None
    if not isinstance(rows, list) or not rows:
        raise SpecError("limits", "has no [[corner]] rows")
    corners, seen = [], set()
    for index, row in enumerate(rows):
        where = f"corner {index + 1}"
        if not isinstance(row, dict):
            raise SpecError("limits", f"{where} is not a table")
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise SpecError("limits", f"{where} has no name")
        where = f"{where} ({name})"
        if name in seen:
            raise SpecError("limits", f"{where} repeats the name of an earlier corner")
        seen.add(name)
        unknown = sorted(set(row) - CORNER_KEYS)
        if unknown:
            raise SpecError("limits", f"{where} has unknown keys {' '.join(unknown)}")
        if row.get("process") not in PROCESSES:
            raise SpecError("limits", f"{where} has process {row.get('process')!r}, not one of {' '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            _check_number(row.get(key), "limits", f"{where} {key}")
        sections = {}
        for key in ("res", "cap"):
            sections[key] = row.get(key, "typ")
            if sections[key] not in SECTIONS:
                raise SpecError("limits", f"{where} has {key} {sections[key]!r}, not one of {' '.join(SECTIONS)}")
        corners.append(Condition(name, row["process"], float(row["temp"]), float(row["vdd"]), **sections))
    return corners


def check_corners(spec, corners):
    """Every corner inside the supply and temperature ranges of the spec."""
    low_v, _, high_v = spec.supply.si
    low_t, _, high_t = spec.temperature.si
    for corner in corners:
        if not low_v <= corner.vdd <= high_v:
            raise SpecError("supply", f"corner {corner.name} runs at {corner.vdd:g} V, outside {spec.supply.min:g} V "
                                      f"to {spec.supply.max:g} V")
        if not low_t <= corner.temperature <= high_t:
            raise SpecError("temperature", f"corner {corner.name} runs at {corner.temperature:g} C, outside "
                                           f"{spec.temperature.min:g} C to {spec.temperature.max:g} C")


# bound, wording, test for a target past the locked value
LOOSER = (
    ("min", "below", operator.lt),
    ("max", "above", operator.gt),
)


def check_targets(spec, limits):
    """Refuse a spec whose kit or targets are looser than a loaded limits document."""
    locked_kit = limits.get("kit")
    if locked_kit is not None and spec.kit != locked_kit:
        raise SpecError("kit", f"{spec.kit!r} differs from the locked kit {locked_kit!r}")

    rows = {row["name"]: row for row in limits["spec"]}
    for target in spec.targets:
        field = target.field()
        row = rows.get(target.row)
        if row is None:
            raise SpecError(field, f"names no row of the locked limits ({', '.join(rows)})")

        unit = row["unit"]
        if target.unit != unit:
            raise SpecError(field, f"unit {target.unit} differs from the locked unit {unit}")

        for bound, side, past in LOOSER:
            locked = row.get(bound)
            if locked is None:
                continue

            value = getattr(target, bound)
            if value is None:
                problem = f"drops the locked {bound} of {locked:.12g} {unit}"
            elif past(value, locked):
                problem = f"{bound} {value:.12g} {unit} is {side} the locked {locked:.12g} {unit}"
            else:
                continue
            raise SpecError(field, f"{problem}, so it is looser than the locked row")


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def _run_module(path):
    stem = re.sub(r"\W", "_", path.stem)
    name = f"seawall_spec_{stem}"
    module_spec = importlib.util.spec_from_file_location(name, path)
    if module_spec is None or module_spec.loader is None:
        raise SpecError("spec", f"{path} cannot be imported as a Python module")
    module = importlib.util.module_from_spec(module_spec)

    # Register the module only while it runs. Dataclasses defined in a spec look
    # their module up in sys.modules, and a loaded spec should leave no trace.
    previous = sys.modules.get(name)
    sys.modules[name] = module
    try:
        module_spec.loader.exec_module(module)
    except SpecError as error:
        if error.source is None:
            error.source = path
        raise
    except Exception as error:
        raise SpecError("spec", f"{path} raised {type(error).__name__}: {error}") from error
    finally:
        if previous is None:
            sys.modules.pop(name, None)
        else:
            sys.modules[name] = previous
    return module


def load_design(path, limits=None):
    """The spec of a module and the locked corners it is sized for."""
    spec, document, limits = _load(path, limits)
    try:
        corners = load_corners(document)
        check_corners(spec, corners)
    except SpecError as error:
        error.source = limits
        raise
    return spec, corners


def load_spec(path, limits=None):
    """Import a spec module, take its SPEC and hold it against the locked limits."""
    return _load(path, limits)[0]


def _load(path, limits):
    # Read the block classes here, since seawall.spec imports this module before them.
    from seawall.spec import BLOCK_SPECS

    path = Path(path)
    if not path.is_file():
        raise SpecError("spec", f"{path} is not a file")

    module = _run_module(path)
    if not hasattr(module, "SPEC"):
        raise SpecError("SPEC", "is not defined at module level", source=path)
    spec = module.SPEC
    if not isinstance(spec, BLOCK_SPECS):
        kinds = " or ".join(kind.__name__ for kind in BLOCK_SPECS)
        raise SpecError("SPEC", f"must be a {kinds}, not {type(spec).__name__}", source=path)

    if limits is None:
        limits = Path("signoff") / f"{spec.name}.limits.toml"
    document = load_limits(limits)

    try:
        check_targets(spec, document)
    except SpecError as error:
        error.source = path
        raise
    return spec, document, limits
