# =============================================================================
# sim_results.py    readers for signoff sim folders and printouts
# =============================================================================

import csv
import math
import re
from pathlib import Path

import numpy as np


class ResultError(ValueError):
    """A signoff sim result that is missing or can't be read."""


ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<rest>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STATUSES = ("met", "missed", "met on the schematic", "missed on the schematic", "measured", "not measured")
HEADER = re.compile(r"^\* (?P<cell>\w+)(?:, (?P<note>.+))?$")
SUBCKT = re.compile(r"^\.subckt\s+(\w+)", re.IGNORECASE)
KIT_CELL = re.compile(r"^sg13g2_")


# -----------------------------------------------------------------------------
# Printed rows
# -----------------------------------------------------------------------------

def printed_rows(text):
    """{row: (status, rest)} from the 'row NAME, STATUS: ...' lines of signoff sim."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if not match:
            continue
        name, status, rest = match.group("name", "status", "rest")
        if status not in STATUSES:
            raise ResultError(f"row {name}: unknown status {status!r}")
        if name in rows:
            raise ResultError(f"row {name} is printed twice")
        rows[name] = (status, rest)
    return rows


def printed_worst(rest):
    """The worst value that signoff printed for a row, as a number."""
    match = re.match(rf"({NUMBER})(?:\s|$)", rest)
    if not match:
        raise ResultError(f"no worst value in {rest!r}")
    return float(match.group(1))


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------

def read_values(path):
    """{row: [(value, where), ...]} from a spec/values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no values table")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultError(f"{path}: header is not row, where, value")
        values = {}
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise ResultError(f"{path}: row {line['row']} has the value {line['value']!r}") from None
            if not math.isfinite(number):
                raise ResultError(f"{path}: row {line['row']} is not finite")
            values.setdefault(line["row"], []).append((number, line["where"] or ""))
    return values


def parse_where(text):
    """(corner, {condition: number}, statistic, samples) from a values.csv 'where'.

    For example 'ff temp=105 vdd=1.08, 3sigma of 30 samples' gives
    ('ff', {'temp': 105.0, 'vdd': 1.08}, '3sigma', 30).
    """
    point, _, tail = text.partition(", ")
    words = point.split()
    if not words or "=" in words[0]:
        raise ResultError(f"no corner in {text!r}")
    conditions = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(NUMBER, value):
            raise ResultError(f"condition {word!r} not read in {text!r}")
        conditions[name] = float(value)
    statistic, samples = None, None
    if tail:
        match = re.fullmatch(r"(\S+) of (\d+) samples", tail)
        if not match:
            raise ResultError(f"statistic not read in {text!r}")
        statistic, samples = match.group(1), int(match.group(2))
    return words[0], conditions, statistic, samples


# -----------------------------------------------------------------------------
# Worst value against a row's limit
# -----------------------------------------------------------------------------

def margins(values, minimum=None, maximum=None):
    """Distance of each value inside its limits, negative outside."""
    if minimum is None and maximum is None:
        raise ResultError("a row with no limit has no worst value")
    numbers = np.asarray(values, dtype=float)
    found = np.full(numbers.shape, np.inf)
    if minimum is not None:
        found = np.minimum(found, numbers - minimum)
    if maximum is not None:
        found = np.minimum(found, maximum - numbers)
    return found


def worst(pairs, minimum=None, maximum=None):
    """The (value, where) pair with the least margin; the first of a tie."""
    if not pairs:
        raise ResultError("no value to judge")
    found = margins([value for value, _ in pairs], minimum, maximum)
    return pairs[int(np.argmin(found))]


def share(margin, minimum=None, maximum=None):
    """A margin as a fraction of its limit, so rows of other units compare.

    A limit of zero (an error count) leaves the margin as it is.
    """
    bars = [abs(bar) for bar in (minimum, maximum) if bar is not None]
    scale = min(bars) if bars else 0
    return margin / scale if scale else margin


# -----------------------------------------------------------------------------
# Netlists of a run
# -----------------------------------------------------------------------------

def netlists(cells_text, deck_text=""):
    """{cell: 'extracted', 'schematic', 'kit' or 'deck'} for one run's folder.

    cells.spice heads each subcircuit with '* NAME' or '* NAME, extracted by
    Magic'. Levels that the deck defines itself count as 'deck'.
    """
    lines = cells_text.splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise ResultError("cells.spice does not start with its title")
    found = {}
    for number, line in enumerate(lines):
        match = SUBCKT.match(line)
        if not match:
            continue
        cell = match.group(1)
        header = HEADER.match(lines[number - 1]) if number else None
        if not header or header.group("cell") != cell:
            raise ResultError(f"subcircuit {cell} has no heading line")
        note = header.group("note")
        if note and note != "extracted by Magic":
            raise ResultError(f"subcircuit {cell}: unknown heading {note!r}")
        found[cell] = "extracted" if note else "kit" if KIT_CELL.match(cell) else "schematic"
    for line in deck_text.splitlines():
        match = SUBCKT.match(line)
        if match:
            cell = match.group(1)
            if cell in found:
                raise ResultError(f"subcircuit {cell} is defined by the deck and by cells.spice")
            found[cell] = "deck"
    if not found:
        raise ResultError("no subcircuit in the run")
    return found
