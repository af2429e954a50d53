"""Reading what an ngspice run wrote: its raw files, in ASCII and binary, the logical lines of a SPICE text,
and the corner's parameters that signoff hands a post step. The deck writers and the figures of every bench
sit above this module, and it imports none of them."""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def read_raw(text: str) -> dict[str, list[float]]:
    """Vectors of an ngspice ASCII raw file with one plot."""
    if "\nValues:" not in text or "\nVariables:" not in text:
        raise MeasureError("the raw file has no variables or no values")
    header, values = text.split("\nValues:", 1)
    match = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not match or not points:
        raise MeasureError("the raw file does not say how many variables and points it holds")
    count, point_count = int(match.group(1)), int(points.group(1))
    names = []
    for line in header.split("\nVariables:", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3:
            names.append(words[1].lower())
    if len(names) != count:
        raise MeasureError(f"the raw file lists {len(names)} variables, not {count}")
    numbers = values.split()
    if len(numbers) != point_count * (count + 1):
        raise MeasureError(f"the raw file holds {len(numbers)} numbers, not {point_count * (count + 1)}")
    vectors: dict[str, list[float]] = {name: [] for name in names}
    try:
        for point in range(point_count):
            row = numbers[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise MeasureError(f"the raw file's point {row[0]} is out of order")
            for name, number in zip(names, row[1:]):
                vectors[name].append(float(number))
    except ValueError as error:
        raise MeasureError(f"the raw file has a value that is not a number: {error}") from None
    return vectors


def read_binary_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice binary raw file with one real plot."""
    data = path.read_bytes()
    marker = b"\nBinary:\n"
    if marker not in data:
        raise MeasureError(f"{path.name} has no binary values")
    head, values = data.split(marker, 1)
    try:
        header = head.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path.name} has a header that is not text") from None
    flags = re.search(r"^Flags:\s*(.*)$", header, re.MULTILINE)
    if not flags or flags.group(1).split() != ["real"]:
        raise MeasureError(f"{path.name} does not hold one real plot")
    match = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not match or not points or "\nVariables:" not in header:
        raise MeasureError(f"{path.name} does not say how many variables and points it holds")
    count, point_count = int(match.group(1)), int(points.group(1))
    names = []
    for line in header.split("\nVariables:", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3:
            if words[0] != str(len(names)):
                raise MeasureError(f"{path.name} lists variable {words[0]} out of order")
            names.append(words[1].lower())
    if len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path.name} lists {len(names)} variables, not {count} starting with time")
    if point_count < 2 or len(values) != point_count * count * 8:
        raise MeasureError(f"{path.name} holds {len(values)} bytes of values, not {point_count * count * 8}")
    table = np.frombuffer(values, dtype="<f8").reshape(point_count, count)
    if not np.isfinite(table).all():
        raise MeasureError(f"{path.name} holds values that are not finite")
    if (np.diff(table[:, 0]) < 0).any():
        raise MeasureError(f"{path.name} has a time axis that falls")
    return {name: table[:, index] for index, name in enumerate(names)}


def positive_parameter(environment: dict[str, str], name: str) -> float:
    """A positive, finite number that the environment sets under `name`."""
    try:
        value = float(environment[name])
    except KeyError:
        raise MeasureError(f"{name} is not set") from None
    except ValueError:
        raise MeasureError(f"{name} = {environment[name]} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} = {environment[name]} is not positive")
    return value
