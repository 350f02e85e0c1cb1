#!/usr/bin/env python3
# =============================================================================
# corner_table.py    every row's figure at each corner, for the datasheet
# =============================================================================
"""Usage: corner_table.py VALUES_CSV [LIMITS_TOML ...]

Reads the spec/values.csv of a `signoff run` and prints a Markdown table with
one line for each row and one column for each corner. A row with a mean - 3
sigma statistic has two values at each point, and the worse against its limit
is shown. Exits non-zero on a missing file, an unknown row or a garbled line.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


def read_limits(paths):
    """Row name to (bound, limit, unit), from the [[spec]] entries of each file."""
    limits = {}
    for path in paths:
        try:
            config = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        for spec in config.get("spec", []):
            bound = "max" if "max" in spec else "min" if "min" in spec else None
            if bound is None:
                raise TableError(f"{path}: row {spec.get('name')} has no max or min")
            limits[spec["name"]] = (bound, float(spec[bound]), spec.get("unit", ""))
    return limits


def split_where(where):
    """'ff temp=105 vdd=1.08, 3sigma of 30 samples' to ('ff', 'temp=105 vdd=1.08')."""
    point = where.split(",")[0].strip()
    corner, _, rest = point.partition(" ")
    if corner not in CORNERS:
        raise TableError(f"unknown corner in {where!r}")
    return corner, rest.strip()


def read_values(path, limits):
    """Row to corner to point to its worst value against the limit, in file order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TableError(f"{path}: not a signoff values table")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(line)} fields")
        row, where, value = line[0], line[1], line[2]
        if row not in limits:
            raise TableError(f"{path}:{number}: row {row} has no limit")
        try:
            figure = float(value)
        except ValueError as error:
            raise TableError(f"{path}:{number}: value {value!r}") from error
        if not math.isfinite(figure):
            raise TableError(f"{path}:{number}: value {value!r} is not finite")
        corner, point = split_where(where)
        points = table.setdefault(row, {}).setdefault(corner, {})
        worse = max if limits[row][0] == "max" else min
        points[point] = worse(points[point], figure) if point in points else figure
    if not table:
        raise TableError(f"{path}: no values")
    return table


def label(point):
    """'temp=-40 vdd=0.96' to '0.96 V, -40 C'; 1.08 V, the margin rows' own supply, is left out."""
    parts = dict(item.split("=", 1) for item in point.split())
    words = []
    if "vdd" in parts and parts["vdd"] != "1.08":
        words.append(f"{parts['vdd']} V")
    if "temp" in parts:
        words.append(f"{parts['temp']} C")
    return ", ".join(words)


def cell(points):
    if not points:
        return ""
    shown = [f"{value:.4g}" + (f" ({label(point)})" if label(point) else "") for point, value in points.items()]
    return " / ".join(shown)


def markdown(table, limits):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, corners in table.items():
        bound, limit, unit = limits[row]
        text = f"{'at most' if bound == 'max' else 'at least'} {limit:g}" + (f" {unit}" if unit else "")
        lines.append(f"| {row} | {text} | " + " | ".join(cell(corners.get(name, {})) for name in CORNERS) + " |")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    limit_files = argv[1:] or ["signoff/alyra.limits.toml", "signoff/alyra.toml"]
    try:
        limits = read_limits(limit_files)
        print(markdown(read_values(argv[0], limits), limits))
    except TableError as error:
        print(f"corner_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
