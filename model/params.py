import math
import tomllib
from dataclasses import dataclass


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str
    value: float
    unit: str
    source: str


def parse(text, origin):
    """Parameters of one TOML text: every table is a parameter with value, unit and source."""
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{origin} is not a readable parameter file: {error}") from error
    parameters = {}
    for name, entry in tables.items():
        if not isinstance(entry, dict):
            raise ParameterError(f"{origin}: parameter {name} is not a table with value, unit and source")
        value = _number_or_list(entry.get("value"))
        if value is None:
            raise ParameterError(f"{origin}: parameter {name} has no finite numeric value")
        unit = entry.get("unit")
        source = entry.get("source")
        if not isinstance(unit, str):
            raise ParameterError(f"{origin}: parameter {name} has no unit")
        if not isinstance(source, str) or not source.strip():
            raise ParameterError(f"{origin}: parameter {name} does not name its source")
        unknown = set(entry) - {"value", "unit", "source"}
        if unknown:
            raise ParameterError(f"{origin}: parameter {name} has unknown keys {', '.join(sorted(unknown))}")
        parameters[name] = Parameter(name, value, unit, source)
    return parameters


def _number_or_list(value):
    """A finite number as float, a non-empty list of them as a tuple, else None."""
    def finite(item):
        return not isinstance(item, bool) and isinstance(item, (int, float)) and math.isfinite(item)
    if finite(value):
        return float(value)
    if isinstance(value, list) and value and all(finite(item) for item in value):
        return tuple(float(item) for item in value)
    return None


def load(*paths):
    """Parameters of several files; a name given twice is an error."""
    parameters = {}
    origins = {}
    for path in paths:
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as error:
            raise ParameterError(f"cannot read parameter file {path}: {error}") from error
        for name, parameter in parse(text, path).items():
            if name in parameters:
                raise ParameterError(f"parameter {name} is given in {origins[name]} and in {path}")
            parameters[name] = parameter
            origins[name] = path
    return parameters


def values(parameters, scalars=(), tables=()):
    """{name: value} of the named parameters; a missing one, or a table where a number is
    expected and the other way round, stops the model."""
    missing = [name for name in (*scalars, *tables) if name not in parameters]
    if missing:
        raise ParameterError(f"missing parameter {', '.join(missing)}")
    for name in scalars:
        if not isinstance(parameters[name].value, float):
            raise ParameterError(f"parameter {name} must be a number, not a list")
    for name in tables:
        if not isinstance(parameters[name].value, tuple):
            raise ParameterError(f"parameter {name} must be a list of numbers")
    return {name: parameters[name].value for name in (*scalars, *tables)}


def dump(parameters):
    """TOML text of parameters, in the order given."""
    lines = []
    for parameter in parameters:
        lines.append(f"[{parameter.name}]")
        if isinstance(parameter.value, tuple):
            lines.append("value = [" + ", ".join(repr(float(item)) for item in parameter.value) + "]")
        else:
            lines.append(f"value = {float(parameter.value)!r}")
        lines.append(f"unit = {_quote(parameter.unit)}")
        lines.append(f"source = {_quote(parameter.source)}")
        lines.append("")
    return "\n".join(lines)


def _quote(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'
