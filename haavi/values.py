import csv
import math
import re
from dataclasses import dataclass, field
from os import PathLike
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
CONDITION = re.compile(r"[A-Za-z_][A-Za-z0-9_]*=\S+")


class ValuesError(ValueError):
    pass


@dataclass
class Value:
    text: str
    number: float


@dataclass
class Row:
    name: str
    unit: str
    netlist: str
    corners: dict[str, Value] = field(default_factory=dict)
    samples: dict[int, Value] = field(default_factory=dict)
    conditions: set[str] = field(default_factory=set)
    sample_corners: set[str] = field(default_factory=set)

    def at(self, corner: str) -> list[Value]:
        return [value for where, value in self.corners.items() if where.split()[0] == corner]

    def least(self) -> Value | None:
        return min(self.corners.values(), key=lambda value: value.number, default=None)

    def greatest(self) -> Value | None:
        return max(self.corners.values(), key=lambda value: value.number, default=None)

    def spread(self) -> tuple[Value, Value] | None:
        if not self.samples:
            return None
        values = self.samples.values()
        return (min(values, key=lambda value: value.number),
                max(values, key=lambda value: value.number))


def split_where(text: str, corners) -> tuple[str, int | None, tuple[str, ...]]:
    """Corner, sample number (or None) and the at conditions of a `where` field."""
    words = text.split(" ")
    corner, rest = words[0], words[1:]
    if corner not in corners:
        raise ValueError(f"unknown corner {corner!r}")

    sample = None
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit() or int(rest[1]) < 1:
            raise ValueError("sample without a number")
        sample, rest = int(rest[1]), rest[2:]
    if not all(CONDITION.fullmatch(word) for word in rest):
        raise ValueError(f"unreadable conditions {' '.join(rest)!r}")
    return corner, sample, tuple(rest)


def read_values(path: str | PathLike, corners) -> dict[str, Row]:
    """Rows of a signoff values.csv, by name, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise ValuesError(f"{path}: the header must be {','.join(COLUMNS)}")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{len(fields)} fields")
            name, where, text, unit, netlist = fields
            if not name or netlist not in NETLISTS:
                raise ValueError(f"row {name!r}, netlist {netlist!r}")
            number_value = float(text)
            if not math.isfinite(number_value):
                raise ValueError(f"value {text!r}")
            corner, sample, conditions = split_where(where, corners)

            row = rows.setdefault(name, Row(name, unit, netlist))
            if (unit, netlist) != (row.unit, row.netlist):
                raise ValueError(f"unit {unit!r} and netlist {netlist!r} differ from the "
                                 f"row's earlier lines")
            place = row.samples if sample is not None else row.corners
            key = sample if sample is not None else where
            if key in place:
                raise ValueError(f"{where!r} repeated")
            place[key] = Value(text, number_value)
            if conditions:
                row.conditions.add(" ".join(conditions))
            if sample is not None:
                row.sample_corners.add(corner)
        except ValueError as error:
            raise ValuesError(f"{path}:{number}: cannot read {','.join(fields)!r} ({error})") from None

    if not rows:
        raise ValuesError(f"{path} holds no values")
    return rows
