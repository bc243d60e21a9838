import math
import typing
from dataclasses import dataclass, fields, is_dataclass
from pathlib import Path

from . import kit, yamlfile


class SpecError(ValueError):
    pass


PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Unit:
    name: str
    low: float
    high: float
    low_included: bool = False

    def holds(self, value):
        above = self.low <= value if self.low_included else self.low < value
        return above and value <= self.high

    def __str__(self):
        opening = "[" if self.low_included else "("
        return f"{opening}{self.low:g}, {self.high:g}] {self.name}"


# The unit is the last word of the key, and a key without one is a fraction.
# The bounds are wide on purpose. They only catch a value written in another
# unit, such as a droop of 180 meant as mV or a length of 0.35e-6 in metres.
UNITS = {
    "v": Unit("V", 0.0, 5.0),
    "a": Unit("A", 0.0, 1.0),
    "s": Unit("s", 0.0, 1e-3),
    "f": Unit("F", 0.0, 1e-6),
    "c": Unit("degrees Celsius", -55.0, 175.0, low_included=True),
    "um": Unit("um", 1e-3, 1e4, low_included=True),
    "um2": Unit("um2", 1e-6, 1e8, low_included=True),
}
FRACTION = Unit("as a fraction", 0.0, 1.0)


@dataclass(frozen=True)
class Corners:
    process: tuple[str, ...]
    temperature_c: tuple[float, ...]


@dataclass(frozen=True)
class Supply:
    vin_min_v: float
    vin_max_v: float


@dataclass(frozen=True)
class Output:
    vout_v: float
    load_capacitance_f: float
    deadzone_low_v: float
    deadzone_high_v: float


@dataclass(frozen=True)
class Load:
    min_a: float
    max_a: float


@dataclass(frozen=True)
class LoadStep:
    low_a: float
    high_a: float
    edge_s: float
    droop_max_v: float
    recovery_max_s: float


@dataclass(frozen=True)
class Quiescent:
    max_a: float
    at_load_a: float


@dataclass(frozen=True)
class Ripple:
    max_v: float
    at_load_a: tuple[float, ...]


@dataclass(frozen=True)
class LimitCycle:
    free_from_a: float
    free_to_a: float


@dataclass(frozen=True)
class Mismatch:
    samples: int
    passing_min: int
    vin_v: float
    process: str
    dc_error_max_v: float


@dataclass(frozen=True)
class PowerDevice:
    model: str
    length_min_um: float


@dataclass(frozen=True)
class Coupling:
    efficiency_min: float
    capacitor_model: str


@dataclass(frozen=True)
class Prediction:
    agreement_max: float


@dataclass(frozen=True)
class Stretch:
    area_max_um2: float
    efficiency_min: float
    efficiency_from_load_a: float


@dataclass(frozen=True)
class CornerPoint:
    process: str
    temperature_c: float
    vin_v: float


@dataclass(frozen=True)
class Spec:
    block: str
    kit: str
    corners: Corners
    supply: Supply
    output: Output
    load: Load
    load_step: LoadStep
    quiescent: Quiescent
    ripple: Ripple
    limit_cycle: LimitCycle
    mismatch: Mismatch
    power_device: PowerDevice
    coupling: Coupling
    prediction: Prediction
    stretch: Stretch

    @property
    def corner_points(self):
        """Every process corner and temperature at the lowest and the highest VIN."""
        inputs = sorted({self.supply.vin_min_v, self.supply.vin_max_v})
        return tuple(
            CornerPoint(process, temperature, vin)
            for process in self.corners.process
            for temperature in self.corners.temperature_c
            for vin in inputs
        )


ORDERED = (
    ("supply.vin_min_v", "supply.vin_max_v"),
    ("load.min_a", "load.max_a"),
    ("output.deadzone_low_v", "output.deadzone_high_v"),
    ("load_step.low_a", "load_step.high_a"),
    ("limit_cycle.free_from_a", "limit_cycle.free_to_a"),
    ("mismatch.passing_min", "mismatch.samples"),
)

# Keys that name a point inside the range of two other keys, each range with its unit and its points. A list key
# stands for each of its entries.
POINTS = (
    ("supply.vin_min_v", "supply.vin_max_v", "V", ("mismatch.vin_v",)),
    ("load.min_a", "load.max_a", "A", (
        "load_step.low_a", "load_step.high_a", "quiescent.at_load_a", "ripple.at_load_a",
        "limit_cycle.free_from_a", "limit_cycle.free_to_a", "stretch.efficiency_from_load_a",
    )),
)

# Voltages that must lie strictly below another, each with the reason.
BELOW = (
    ("output.vout_v", "supply.vin_min_v", "an LDO cannot regulate above its input"),
    ("output.deadzone_high_v", "supply.vin_min_v", "VOUT cannot reach a deadzone bound at or above its input"),
    ("load_step.droop_max_v", "output.vout_v", "a droop of that size takes VOUT to ground"),
)


def load(path):
    path = Path(path)
    try:
        data = yamlfile.load(path)
    except yamlfile.YamlError as error:
        raise SpecError(str(error)) from error
    if not isinstance(data, dict):
        raise SpecError(f"{path}: the specification must be a table of sections")

    spec = _table(Spec, data, "", path)
    _check(spec, path)
    return spec


def _error(path, key, message):
    return SpecError(f"{path}: {key}: {message}")


def _table(cls, data, key, path):
    names = [field.name for field in fields(cls)]
    for name in data:
        if name not in names:
            raise _error(path, _dotted(key, name), "unknown key")

    values = {}
    for field in fields(cls):
        name = _dotted(key, field.name)
        if field.name not in data:
            raise _error(path, name, "missing")
        values[field.name] = _value(field.type, data[field.name], name, _unit(field.name), path)
    return cls(**values)


def _dotted(key, name):
    return f"{key}.{name}" if key else str(name)


def _unit(name):
    return UNITS.get(name.rsplit("_", 1)[-1], FRACTION)


def _value(kind, value, key, unit, path):
    if is_dataclass(kind):
        if not isinstance(value, dict):
            raise _error(path, key, f"must be a table of keys, not {value!r}")
        return _table(kind, value, key, path)

    if typing.get_origin(kind) is tuple:
        if not isinstance(value, list):
            raise _error(path, key, f"must be a list, not {value!r}")
        if not value:
            raise _error(path, key, "must not be empty")
        item = typing.get_args(kind)[0]
        return tuple(_value(item, entry, f"{key}[{index}]", unit, path) for index, entry in enumerate(value))

    if kind is str:
        if not isinstance(value, str) or not value.strip():
            raise _error(path, key, f"must be a name, not {value!r}")
        return value

    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise _error(path, key, f"must be a whole number, not {value!r}")
        if value < 1:
            raise _error(path, key, f"must be at least 1, not {value}")
        return value

    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise _error(path, key, f"must be a number, not {value!r}")
    if not math.isfinite(value):
        raise _error(path, key, f"must be finite, not {value}")
    if not unit.holds(value):
        raise _error(path, key, f"{value:g} is outside {unit} and is probably in another unit")
    return float(value)


def _get(spec, key):
    value = spec
    for name in key.split("."):
        value = getattr(value, name)
    return value


def _check(spec, path):
    if spec.kit != kit.KIT:
        raise _error(path, "kit", f"{spec.kit!r} is not supported, only {kit.KIT}")

    # corner lists
    for key in ("corners.process", "corners.temperature_c"):
        values = _get(spec, key)
        for index, value in enumerate(values):
            if value in values[:index]:
                raise _error(path, f"{key}[{index}]", f"{value!r} is listed twice")
    names = {f"corners.process[{index}]": name for index, name in enumerate(spec.corners.process)}
    names["mismatch.process"] = spec.mismatch.process
    for key, name in names.items():
        if name not in PROCESS_CORNERS:
            raise _error(path, key, f"unknown corner {name!r}, not one of {', '.join(PROCESS_CORNERS)}")

    # ranges
    for low_key, high_key in ORDERED:
        low, high = _get(spec, low_key), _get(spec, high_key)
        if low > high:
            raise _error(path, low_key, f"{low:g} is above {high_key} {high:g}")

    # points inside a range
    for low_key, high_key, unit, keys in POINTS:
        low, high = _get(spec, low_key), _get(spec, high_key)
        for key, value in _points(spec, keys):
            if not low <= value <= high:
                raise _error(
                    path, key,
                    f"{value:g} {unit} is outside {low_key} to {high_key}, {low:g} to {high:g} {unit}",
                )

    # output against deadzone
    vout = spec.output.vout_v
    if not spec.output.deadzone_low_v < vout:
        raise _error(path, "output.deadzone_low_v", f"{spec.output.deadzone_low_v:g} must be below output.vout_v {vout:g}")
    if not vout < spec.output.deadzone_high_v:
        raise _error(path, "output.deadzone_high_v", f"{spec.output.deadzone_high_v:g} must be above output.vout_v {vout:g}")

    # voltages below another
    for key, limit_key, reason in BELOW:
        value, limit = _get(spec, key), _get(spec, limit_key)
        if value >= limit:
            raise _error(path, key, f"{value:g} is not below {limit_key} {limit:g}, and {reason}")


def _points(spec, keys):
    for key in keys:
        value = _get(spec, key)
        if isinstance(value, tuple):
            yield from ((f"{key}[{index}]", entry) for index, entry in enumerate(value))
        else:
            yield key, value
