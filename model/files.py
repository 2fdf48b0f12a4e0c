"""Parameter files of the model and the figures that ngspice prints."""

import dataclasses
import json
import math
import re

from .column import ModelError, Parameters

# A .meas line may end with the time at which it was taken (name = value at= time).
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")


def figures(text, needed=()):
    """'name = number' lines of a run. Each needed name must be there exactly once and be a number."""
    found, seen = {}, {}
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error:"):
            raise ModelError(f"simulation reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        seen[name] = seen.get(name, 0) + 1
        try:
            number = float(value)
        except ValueError:
            if name in needed:
                raise ModelError(f"{name} is not a number: {value}") from None
            continue
        if name in needed and not math.isfinite(number):
            raise ModelError(f"{name} is {value}")
        found[name] = number
    twice = [name for name in needed if seen.get(name, 0) > 1]
    if twice:
        raise ModelError("printed more than once: " + ", ".join(twice))
    missing = [name for name in needed if name not in found]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return {name: found[name] for name in needed} if needed else found


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(dataclasses.asdict(parameters), handle, indent=1)
        handle.write("\n")


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return from_dict(data, path)


def from_dict(data, where="parameters"):
    if not isinstance(data, dict):
        raise ModelError(f"{where}: not a table of parameters")
    fields = {field.name: field for field in dataclasses.fields(Parameters)}
    missing = sorted(set(fields) - set(data))
    unknown = sorted(set(data) - set(fields))
    if missing or unknown:
        raise ModelError(f"{where}: missing {missing}, unknown {unknown}")
    values = {}
    for name, value in data.items():
        if name == "corner":
            if not isinstance(value, str) or not value:
                raise ModelError(f"{where}: corner must be a name")
        elif name == "fast":
            if not isinstance(value, bool):
                raise ModelError(f"{where}: fast must be true or false")
        elif name == "full":
            if not isinstance(value, list) or not all(_number(item) for item in value):
                raise ModelError(f"{where}: full must be a list of numbers")
        elif not _number(value):
            raise ModelError(f"{where}: {name} must be a number, not {value!r}")
        values[name] = value
    return Parameters(**values).check()


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
