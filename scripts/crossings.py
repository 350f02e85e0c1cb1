#!/usr/bin/env python3
# =============================================================================
# crossings.py    block benches at the specification's corner crossings
# =============================================================================
"""Usage: python3 scripts/crossings.py [--bench NAME,...] [--crossing NAME,...] [--jobs 1|2]

A full run writes doc/crossings.md, a partial one build/crossings/crossings.md.
Exits 1 when a row is missed, and 2 when an input is wrong, a run gives no
figure, or a crossing disagrees with the locked run of the same point.
"""

import argparse
import itertools
import math
import os
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alyra.sim_results import (                     # noqa: E402
    ResultError, margins, netlists, parse_where, printed_rows, printed_worst,
    read_values, share, worst,
)

CONFIG = "benches/crossings.toml"
LOCKED = "signoff/alyra.toml"
OUTPUT = "build/crossings"
REPORT = "doc/crossings.md"
PARTIAL_REPORT = "build/crossings/crossings.md"
EXTRACTED = "build/extracted/alyra_column.spice"

SUPPLY = (1.08, 1.32)
TEMPERATURE = (-40, 105)
PASSIVES = ("res", "cap", "hbt")
MOST_JOBS = 2
AGREEMENT = 1e-9

# -----------------------------------------------------------------------------
# Blocks and their shortest benches, in datasheet order
# -----------------------------------------------------------------------------

BENCHES = [
    ("bit cell", "read_margin"),
    ("bit cell", "write_margin"),
    ("bit cell", "leakage"),
    ("precharge", "precharge"),
    ("write driver", "write_driver"),
    ("processor sense", "sense_proc"),
    ("datapath sense", "sense_dp"),
    ("predecoder", "predecoder"),
    ("word-line driver", "wordline_driver"),
    ("replica column", "replica"),
    ("row decoder", "row_decoder"),
    ("bit column", "column"),
    ("processor control", "control_proc"),
    ("datapath control", "control_dp"),
]


class InputError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    minimum: float
    maximum: float
    samples: int
    statistic: str
    values: list = field(default_factory=list)
    worst: tuple = None

    @property
    def margin(self):
        return float(margins([self.worst[0]], self.minimum, self.maximum)[0])

    @property
    def share(self):
        return share(self.margin, self.minimum, self.maximum)

    @property
    def limit(self):
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}")
        return " and ".join(words) + (f" {self.unit}" if self.unit else "")


@dataclass
class Run:
    bench: str
    folder: Path
    command: list
    block: str = ""
    crossing: dict = None
    rows: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)
    output: str = ""
    returncode: int = 0
    error: str = ""
    seconds: float = 0.0

    @property
    def missed(self):
        return [row for row in self.rows.values() if row.worst and row.margin < 0]


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def load(path, seen=()):
    """Corners by file, benches, rows and drawn cells of a configuration and its includes."""
    path = (ROOT / path).resolve()
    if path in seen:
        raise InputError(f"{path} is included twice")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    found = {"own": data.get("corner", []), "included": [], "benches": {}, "rows": {}, "drawn": set()}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load(include, (*seen, path))
        found["included"] += inner["own"] + inner["included"]
        found["benches"].update(inner["benches"])
        found["rows"].update(inner["rows"])
        found["drawn"] |= inner["drawn"]
    for bench in data.get("bench", []):
        found["benches"][bench["name"]] = bench
    for spec in data.get("spec", []):
        found["rows"][spec["name"]] = spec
    found["drawn"] |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    if "layout" in data.get("library", {}):
        found["drawn"] |= set(data["library"].get("cells", []))
    return found


def rows_of(config, bench):
    made = []
    for name, spec in config["rows"].items():
        if spec.get("figure", "").rpartition(".")[0] == bench:
            made.append(Row(name, spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                            spec.get("samples", 0), spec.get("statistic", "worst")))
    return made


def passives(corner):
    return tuple(corner.get(part, "typ") for part in PASSIVES)


def point(corner, conditions=None):
    conditions = conditions or {}
    return (corner["process"], *passives(corner),
            round(float(conditions.get("vdd", corner["vdd"])), 6), round(float(conditions.get("temp", corner["temp"])), 6))


def label(crossing):
    return f"{crossing['process']} {crossing['vdd']:.2f} V {crossing['temp']:g} C"


def check_crossings(crossings, locked):
    if not crossings:
        raise InputError(f"{CONFIG} defines no crossing")
    names, points = set(), set()
    for crossing in crossings:
        name = crossing.get("name", "")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in crossing]
        if missing:
            raise InputError(f"crossing {name or '?'} lacks {', '.join(missing)}")
        if name in names:
            raise InputError(f"crossing {name} is defined twice")
        if crossing["vdd"] not in SUPPLY or crossing["temp"] not in TEMPERATURE:
            raise InputError(f"crossing {name} is not at an end of {SUPPLY} V and {TEMPERATURE} C")
        twins = [corner for corner in locked if corner["process"] == crossing["process"]]
        if twins and passives(twins[0]) != passives(crossing):
            raise InputError(f"crossing {name} sets {passives(crossing)}, the locked {twins[0]['name']} corner {passives(twins[0])}")
        if point(crossing) in points:
            raise InputError(f"crossing {name} repeats another crossing")
        names.add(name)
        points.add(point(crossing))


def check_inputs(config, benches):
    for _, bench in benches:
        entry = config["benches"].get(bench)
        if entry is None:
            raise InputError(f"bench {bench} is in neither {CONFIG} nor {LOCKED}")
        if not (ROOT / entry.get("deck", "")).is_file():
            raise InputError(f"bench {bench}: deck {entry.get('deck')} not found")
        if not rows_of(config, bench):
            raise InputError(f"bench {bench} has no row to judge it")
    if not (ROOT / EXTRACTED).is_file():
        raise InputError(f"{EXTRACTED} not found: run make netlists")
    for command in (["signoff", "help"], ["git", "--version"]):
        try:
            subprocess.run(command, cwd=ROOT, capture_output=True, check=True)
        except (OSError, subprocess.CalledProcessError) as error:
            raise InputError(f"{command[0]} can't run: {error}") from None


def pick(items, names, wanted, kind):
    if not wanted:
        return items
    chosen = wanted.split(",")
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise InputError(f"unknown {kind} {', '.join(unknown)}")
    return [item for item, name in zip(items, names) if name in chosen]


# -----------------------------------------------------------------------------
# Locked points that a crossing repeats
# -----------------------------------------------------------------------------

def repeats(locked_config, bench, crossings):
    """[(row, locked corner, conditions, crossing)] where a locked row runs a crossing's point."""
    corners = {corner["name"]: corner for corner in locked_config["own"] + locked_config["included"]}
    typical = [name for name, corner in corners.items() if corner["process"] == "tt"]
    found = []
    for name, spec in locked_config["rows"].items():
        if spec.get("figure", "").rpartition(".")[0] != bench or spec.get("stretch"):
            continue
        named = spec.get("corners") or (typical[:1] if spec.get("samples") else list(corners))
        at = {key: value if isinstance(value, list) else [value] for key, value in spec.get("at", {}).items()}
        for corner_name in named:
            for values in itertools.product(*at.values()):
                conditions = dict(zip(at, values))
                for crossing in crossings:
                    if point(corners[corner_name], conditions) == point(crossing):
                        found.append((name, corner_name, conditions, crossing))
    return found


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def crossing_run(block, bench, crossing):
    folder = ROOT / OUTPUT / bench / crossing["name"]
    # --at replaces the "at" of the locked cell rows, which would otherwise
    # move those benches back to 1.08 V or to their own temperatures.
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing["name"],
               "--at", f"vdd={crossing['vdd']}", "--at", f"temp={crossing['temp']}",
               "-j", "1", "--out", str(folder.relative_to(ROOT))]
    return Run(bench, folder, command, block, crossing)


def locked_run(bench, corner_names):
    folder = ROOT / OUTPUT / "locked" / bench
    command = ["signoff", "sim", LOCKED, bench, "--corner", ",".join(corner_names),
               "-j", "1", "--out", str(folder.relative_to(ROOT))]
    return Run(bench, folder, command)


def execute(run):
    started = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True, env=environment)
    except OSError as error:
        run.error = f"signoff could not start: {error}"
        return run
    run.seconds = time.monotonic() - started
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "signoff.log").write_text(done.stdout + done.stderr)
    run.output, run.returncode = done.stdout, done.returncode
    if not done.stdout.strip():
        last = (done.stderr.strip() or "no output").splitlines()[-1]
        run.error = f"signoff exited {done.returncode}: {last}"
    return run


def judge(run, config, wanted_rows=None):
    """Fill run.rows from the run's printout and values table; a fault becomes run.error."""
    if run.error:
        return run
    try:
        printed = printed_rows(run.output)
        values = read_values(run.folder / "spec" / "values.csv")
        for row in rows_of(config, run.bench):
            if wanted_rows is not None and row.name not in wanted_rows:
                continue
            if row.name not in printed:
                raise ResultError(f"row {row.name} was not printed")
            status, rest = printed[row.name]
            if status == "not measured" or row.name not in values:
                raise ResultError(f"row {row.name} has no figure: {rest}")
            row.values = values[row.name]
            if run.crossing:
                check_points(row, run.crossing)
            row.worst = worst(row.values, row.minimum, row.maximum)
            if not math.isclose(row.worst[0], printed_worst(rest), rel_tol=1e-6, abs_tol=1e-12):
                raise ResultError(f"row {row.name}: worst {row.worst[0]:.7g} is not the printed {rest}")
            if (row.margin >= 0) != status.startswith("met"):
                raise ResultError(f"row {row.name}: {status} with a margin of {row.margin:.4g}")
            run.rows[row.name] = row
        if run.returncode and not run.missed:
            raise ResultError(f"signoff exited {run.returncode} with every row met")
        if run.crossing:
            read_netlists(run, config)
    except ResultError as error:
        run.error = str(error)
    return run


def check_points(row, crossing):
    for _, where in row.values:
        corner, conditions, statistic, samples = parse_where(where)
        if corner != crossing["name"] or point(crossing, conditions) != point(crossing):
            raise ResultError(f"row {row.name} ran at {where}, not at {label(crossing)}")
        wanted = (row.statistic, row.samples) if row.samples else (None, None)
        if (statistic, samples) != wanted:
            raise ResultError(f"row {row.name} gives {where}, not the row's {wanted[0]} of {wanted[1]} samples")


def read_netlists(run, config):
    folders = sorted(path for path in (run.folder / "spec" / run.bench).glob("*") if path.is_dir())
    if not folders:
        raise ResultError(f"no run folder under {run.folder / 'spec' / run.bench}")
    for folder in folders:
        try:
            cells_text = (folder / "cells.spice").read_text()
            deck_text = (folder / "run.sp").read_text()
        except OSError as error:
            raise ResultError(f"{folder}: {error}") from None
        found = netlists(cells_text, deck_text)
        if run.cells and found != run.cells:
            raise ResultError(f"{folder.name} used other netlists than {folders[0].name}")
        run.cells = found
    flat = [cell for cell in sorted(config["drawn"]) if cell in run.cells and run.cells[cell] != "extracted"]
    if flat:
        raise ResultError(f"{', '.join(flat)} simulated without its extraction")


# -----------------------------------------------------------------------------
# Agreement with the locked runs
# -----------------------------------------------------------------------------

def agreement(matches, locked_runs, crossing_runs):
    """[(row, locked corner, crossing, locked worst, crossing worst)]; a disagreement raises."""
    lines = []
    for bench, found in matches.items():
        reference = locked_runs[bench]
        if reference.error:
            raise ResultError(f"locked run of {bench}: {reference.error}")
        for row_name, corner_name, conditions, crossing in found:
            repeat = crossing_runs.get((bench, crossing["name"]))
            if repeat is None or repeat.error or row_name not in repeat.rows:
                continue
            row = reference.rows[row_name]
            chosen = [(value, where) for value, where in row.values
                      if parse_where(where)[0] == corner_name
                      and all(math.isclose(parse_where(where)[1].get(key, value), value) for key, value in conditions.items())]
            if not chosen:
                raise ResultError(f"locked run of {bench} gave no {row_name} at {corner_name} {conditions}")
            ours = sorted(value for value, _ in repeat.rows[row_name].values)
            theirs = sorted(value for value, _ in chosen)
            if len(ours) != len(theirs) or not all(math.isclose(a, b, rel_tol=AGREEMENT, abs_tol=1e-12) for a, b in zip(ours, theirs)):
                raise ResultError(f"{row_name} at {crossing['name']} gives {ours}, the locked {corner_name} run {theirs}")
            locked_worst = worst(chosen, row.minimum, row.maximum)
            lines.append((repeat.rows[row_name], corner_name, conditions, crossing, locked_worst[0], repeat.rows[row_name].worst[0]))
    return lines


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4 or abs(value) < 1e-3:
        return f"{value:.3e}"
    return f"{value:.4g}"


def statistic_words(row):
    if not row.samples:
        return ""
    if row.statistic == "3sigma":
        return f", mean - 3 sigma of {row.samples} samples" if row.minimum is not None else f", mean + 3 sigma of {row.samples} samples"
    return f", {row.statistic} of {row.samples} samples"


def netlist_words(cells):
    kinds = {}
    for cell, kind in sorted(cells.items()):
        if cell.startswith("alyra_"):
            kinds.setdefault(kind, []).append(cell)
    words = []
    for kind, text in (("extracted", "extracted"), ("schematic", "schematic"), ("deck", "SPICE")):
        if kind in kinds:
            words.append(f"{', '.join(kinds[kind])} {text}")
    if any(kind == "kit" for kind in cells.values()):
        words.append("kit cells")
    return ", ".join(words)


def is_count(row):
    """An error count or a 0/1 flag: whole-number limits and whole-number values."""
    numbers = [bar for bar in (row.minimum, row.maximum) if bar is not None] + [value for value, _ in row.values or [row.worst]]
    return all(float(number).is_integer() for number in numbers)


def block_worst(found):
    """The (run, row) of least margin as a share of its limit; counts only when missed or alone."""
    def key(pair):
        row = pair[1]
        return (row.margin >= 0 and is_count(row), row.share)
    if not found:
        raise ResultError("no row to pick a worst from")
    return min(found, key=key)


def passive_words(crossing):
    kinds = dict(zip(PASSIVES, passives(crossing)))
    if len(set(kinds.values())) == 1:
        value = next(iter(kinds.values()))
        return "typical" if value == "typ" else f"res, cap and hbt {value}"
    return ", ".join(f"{part} {value}" for part, value in kinds.items())


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def report(runs, crossings, matches, agreed, facts):
    by_key = {(run.bench, run.crossing["name"]): run for run in runs}
    benches = list(dict.fromkeys((run.block, run.bench) for run in runs))
    errors = [run for run in runs if run.error]
    missed = [(run, row) for run in runs for row in run.missed]

    lines = [
        "# ALYRA corner crossings",
        "",
        "ALYRA is specified from 1.08 V to 1.32 V and from -40 C to 105 C. The locked corners hold each "
        "process at one end of those ranges (ss and sf cold at 1.08 V, fs hot at 1.08 V, ff cold at 1.32 V), "
        "so the shortest bench of every block is also run once at the other ends that the ranges allow. "
        "These runs are made outside CI by `make crossings`, and their limits are the rows of "
        f"{CONFIG} and {LOCKED}.",
        "",
        "## 1. Crossings",
        "",
        "The crossings below are simulated with the passives of the locked corner of the same process.",
        "",
        "| Crossing | Process | vdd | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for crossing in crossings:
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']:.2f} V | {crossing['temp']:g} C | "
                     f"{passive_words(crossing)} |")

    lines += [
        "",
        "## 2. Run",
        "",
        "Every figure in this file comes from the one run described below. Each bench ran as "
        f"`signoff sim {CONFIG} BENCH --corner CROSSING --at vdd=V --at temp=T -j 1`, with at most "
        f"{facts['jobs']} simulations at once and one thread each.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| commit | {facts['commit']} |",
        f"| tree | {facts['tree']} |",
        f"| command | `{facts['command']}` |",
        f"| date | {facts['date']} |",
        f"| signoff sim runs | {facts['runs']} ({facts['simulations']} simulations) |",
        f"| processor time | {facts['cpu'] / 60:.1f} core-minutes, user and system, of these signoff runs and their ngspice |",
        f"| wall time | {facts['wall'] / 60:.1f} minutes |",
        f"| column extraction | {EXTRACTED} |",
        "",
        "The netlists of each bench are listed below. Leaves are the xschem netlists in build/xschem, and "
        "every bench that instantiates a drawn cell (alyra_cell, alyra_column, alyra_replica_row or "
        "alyra_replica_column) gets its extraction through signoff. "
        "The script fails a run in which a drawn cell is simulated from its schematic.",
        "",
        "| Bench | Netlists |",
        "|---|---|",
    ]
    for block, bench in benches:
        seen = [by_key[(bench, crossing["name"])] for crossing in crossings if (bench, crossing["name"]) in by_key]
        cells = next((run for run in seen if run.cells), None)
        lines.append(f"| {bench} | {netlist_words(cells.cells) if cells else 'not read'} |")

    lines += [
        "",
        "## 3. Figures",
        "",
        "The table gives the worst value of every row at every crossing, in the row's unit. A row with "
        "samples gives its statistic over the row's own mismatch samples and seeds.",
        "",
        "| Block | Row | Limit | " + " | ".join(label(crossing) for crossing in crossings) + " |",
        "|---|---|---|" + "---|" * len(crossings),
    ]
    for block, bench in benches:
        names = list(dict.fromkeys(name for crossing in crossings
                                   for name in getattr(by_key.get((bench, crossing["name"])), "rows", {})))
        for name in names:
            first = next(by_key[(bench, crossing["name"])].rows[name] for crossing in crossings
                         if name in getattr(by_key.get((bench, crossing["name"])), "rows", {}))
            cells = []
            for crossing in crossings:
                run = by_key.get((bench, crossing["name"]))
                if run is None:
                    cells.append("not run")
                elif run.error or name not in run.rows:
                    cells.append("no figure")
                else:
                    row = run.rows[name]
                    cells.append(number(row.worst[0]) + (" missed" if row.margin < 0 else ""))
            lines.append(f"| {block} | {name}{statistic_words(first)} | {first.limit} | " + " | ".join(cells) + " |")
        failed = [by_key[(bench, crossing["name"])] for crossing in crossings
                  if (bench, crossing["name"]) in by_key and by_key[(bench, crossing["name"])].error]
        if failed and not names:
            lines.append(f"| {block} | {bench} | | " + " | ".join("no figure" for _ in crossings) + " |")

    lines += [
        "",
        "## 4. Worst case of each block",
        "",
        "The worst case of a block is the row and crossing with the least margin as a share of the row's "
        "limit. An error count or a pass flag is taken only where it is missed or where the block has no "
        "other row.",
        "",
        "| Block | Row | Crossing | Value | Limit | Margin |",
        "|---|---|---|---|---|---|",
    ]
    for block in dict.fromkeys(block for block, _ in benches):
        found = [(run, row) for run in runs if run.block == block for row in run.rows.values()]
        if not found:
            lines.append(f"| {block} | no figure | | | | |")
            continue
        run, row = block_worst(found)
        lines.append(f"| {block} | {row.name} | {run.crossing['name']} | {number(row.worst[0])} | {row.limit} | "
                     f"{with_unit(number(row.margin), row.unit)} |")

    lines += [
        "",
        "## 5. Agreement with the locked runs",
        "",
    ]
    if agreed:
        lines += [
            "Where a crossing is a point that a locked row of signoff/alyra.toml already runs, that row was run "
            f"again at its own corners (`signoff sim {LOCKED} BENCH --corner NAMES -j 1`) in the same "
            f"invocation. Each crossing's values equal the locked run's to a relative {AGREEMENT:g}, and the script "
            "fails where they do not."
            + (" The cell rows give mean - 3 sigma over their 30 samples in both."
               if any(row.samples for row, *_ in agreed) else ""),
            "",
            "| Row | Crossing | Locked run | Locked figure | Crossing figure |",
            "|---|---|---|---|---|",
        ]
        for row, corner_name, conditions, crossing, theirs, ours in agreed:
            where = f"{corner_name} corner at {crossing['vdd']:.2f} V and {crossing['temp']:g} C"
            if conditions:
                where += " (its row's " + ", ".join(f"{key} = {value:g}" for key, value in conditions.items()) + ")"
            lines.append(f"| {row.name} | {crossing['name']} | {where} | {with_unit(f'{theirs:.7g}', row.unit)} | "
                         f"{with_unit(f'{ours:.7g}', row.unit)} |")
    else:
        lines.append("No crossing of this run repeats a point of a locked row.")

    lines += [
        "",
        "## 6. Misses and failed runs",
        "",
    ]
    if not missed and not errors and facts.get("agreement_error") is None:
        lines.append("Every block meets every row at every crossing.")
    for run, row in missed:
        lines.append(f"- {row.name} is missed at {run.crossing['name']} ({label(run.crossing)}): "
                     f"{number(row.worst[0])} {row.unit} against {row.limit}.".replace("  ", " "))
    for run in errors:
        lines.append(f"- {run.bench} at {run.crossing['name']} gave no figure: {run.error.replace('|', '/')}")
    if facts.get("agreement_error"):
        lines.append(f"- Agreement with the locked runs failed: {facts['agreement_error']}")
    lines.append("")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Main job
# -----------------------------------------------------------------------------

def shell(*words):
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise InputError(f"{' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.rstrip()


def simulations(run):
    folder = run.folder / "spec" / run.bench
    return sum(1 for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else 0


def main(argv):
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"simulations at once, 1 to {MOST_JOBS}")
    parser.add_argument("--bench", default="", help="these benches, with commas between them")
    parser.add_argument("--crossing", default="", help="these crossings, with commas between them")
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= MOST_JOBS:
        raise InputError(f"--jobs takes 1 to {MOST_JOBS}")

    config, locked_config = load(CONFIG), load(LOCKED)
    crossings = config["own"]
    check_crossings(crossings, config["included"])
    crossings = pick(crossings, [crossing["name"] for crossing in crossings], options.crossing, "crossing")
    benches = pick(BENCHES, [bench for _, bench in BENCHES], options.bench, "bench")
    check_inputs(config, benches)
    partial = bool(options.bench or options.crossing)

    commit = shell("git", "rev-parse", "--short", "HEAD")
    changed = [line[3:] for line in shell("git", "status", "--porcelain", "--untracked-files=all").splitlines()]
    tree = f"uncommitted changes in {', '.join(changed)}" if changed else "clean, no uncommitted changes"
    facts = {"commit": commit, "tree": tree, "jobs": options.jobs, "date": shell("date", "-u"),
             "command": " ".join(["python3 scripts/crossings.py", *argv])}

    runs = [crossing_run(block, bench, crossing) for block, bench in benches for crossing in crossings]
    matches = {bench: found for _, bench in benches if (found := repeats(locked_config, bench, crossings))}
    locked_runs = {bench: locked_run(bench, sorted({corner for _, corner, _, _ in found})) for bench, found in matches.items()}

    # longest benches first, so that two workers end together
    every = sorted(runs + list(locked_runs.values()),
                   key=lambda run: -float(config["benches"][run.bench].get("minutes", 1)))
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for run in pool.map(execute, every):
            if run.crossing:
                judge(run, config)
                state = "error" if run.error else "missed" if run.missed else "met"
                print(f"{run.bench} {run.crossing['name']}: {state} {run.error}".rstrip(), flush=True)
            else:
                judge(run, locked_config, {name for name, *_ in matches[run.bench]})
                print(f"{run.bench} locked: {'error ' + run.error if run.error else 'read'}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    facts |= {"wall": time.monotonic() - started, "cpu": usage.ru_utime + usage.ru_stime,
              "runs": len(every), "simulations": sum(simulations(run) for run in every)}

    agreed, facts["agreement_error"] = [], None
    try:
        agreed = agreement(matches, locked_runs, {(run.bench, run.crossing["name"]): run for run in runs})
    except ResultError as error:
        facts["agreement_error"] = str(error)

    target = ROOT / (PARTIAL_REPORT if partial else REPORT)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(report(runs, crossings, matches, agreed, facts))

    errors = sum(bool(run.error) for run in runs)
    missed = sum(bool(run.missed) for run in runs)
    print(f"{len(runs)} crossing runs: {errors} gave no figure, {missed} missed a row; "
          f"{len(agreed)} locked points agree; {target.relative_to(ROOT)} written")
    print(f"{facts['cpu'] / 60:.1f} core-minutes, {facts['wall'] / 60:.1f} minutes of wall time")
    if errors or facts["agreement_error"]:
        if facts["agreement_error"]:
            print(f"error: {facts['agreement_error']}", file=sys.stderr)
        return 2
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
