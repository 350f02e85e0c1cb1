#!/usr/bin/env python3
# =============================================================================
# access_curves.py    datapath access over supply and temperature
# =============================================================================
"""Usage: python3 scripts/access_curves.py [--corner ss,tt] [--jobs 1|2] [--out CSV]

Runs the access bench (whole macro, extracted column) once for each corner,
supply and temperature, and writes the dp_access_ns of every run to the CSV
(doc/access_curves.csv by default). Exits 2 when a run gives no figure.
"""

import argparse
import itertools
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alyra.sim_results import ResultError, netlists, parse_where, read_values  # noqa: E402

CONFIG = "signoff/alyra.toml"
BENCH = "access"
ROW = "dp_access"
OUTPUT = "build/curves/access"
TABLE = "doc/access_curves.csv"
FIGURE = "doc/access_curves.png"

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 105)
CORNERS = ("ss", "tt")
MOST_JOBS = 2
COLUMNS = ("corner", "vdd_v", "temp_c", "dp_access_ns", "cpu_minutes")
POINT_COMMAND = ("signoff sim {config} {bench} --corner {corner} --at vdd={vdd} --at temp={temp} "
                 "-j 1 --out {folder}")


class InputError(Exception):
    pass


@dataclass
class Run:
    corner: str
    vdd: float
    temp: float
    folder: Path
    command: list
    returncode: int = 0
    cpu_seconds: float = 0.0
    access_ns: float = None
    error: str = ""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def folder_name(corner, vdd, temp):
    return f"{corner}_{vdd:g}V_{temp:g}C"


def make_run(corner, vdd, temp):
    folder = ROOT / OUTPUT / folder_name(corner, vdd, temp)
    words = POINT_COMMAND.format(config=CONFIG, bench=BENCH, corner=corner, vdd=f"{vdd:g}", temp=f"{temp:g}",
                                 folder=folder.relative_to(ROOT)).split()
    return Run(corner, vdd, temp, folder, words)


def execute(run):
    """Run signoff, and take its CPU time, ngspice included, from the kernel's count."""
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    log = run.folder.parent / f"{run.folder.name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(run.command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        run.error = f"signoff could not start: {error}"
        return run
    run.returncode = process.returncode
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    try:
        run.access_ns = read_point(run.folder, run.corner, run.vdd, run.temp)
    except ResultError as error:
        run.error = f"{error} (signoff exited {run.returncode}, see {log.relative_to(ROOT)})"
    return run


# -----------------------------------------------------------------------------
# Reading one run
# -----------------------------------------------------------------------------

def read_point(folder, corner, vdd, temp, row=ROW):
    """dp_access_ns of one run folder, which must hold exactly this point on the extracted column."""
    folder = Path(folder)
    found = read_values(folder / "spec" / "values.csv").get(row, [])
    if len(found) != 1:
        raise ResultError(f"{folder}: {len(found)} values of row {row}, expected one")
    value, where = found[0]
    named, conditions, _, _ = parse_where(where)
    if named != corner or set(conditions) != {"vdd", "temp"}:
        raise ResultError(f"{folder}: row {row} ran at {where!r}, not at corner {corner} with vdd and temp")
    if abs(conditions["vdd"] - vdd) > 1e-9 or abs(conditions["temp"] - temp) > 1e-9:
        raise ResultError(f"{folder}: row {row} ran at {where!r}, not at {vdd:g} V and {temp:g} C")
    if value <= 0:
        raise ResultError(f"{folder}: row {row} gives {value} ns")

    cells = list((folder / "spec" / BENCH).glob("*/cells.spice"))
    if len(cells) != 1:
        raise ResultError(f"{folder}: {len(cells)} {BENCH} runs, expected one")
    if netlists(cells[0].read_text()).get("alyra_array") != "extracted":
        raise ResultError(f"{cells[0]}: alyra_array is not the extracted core")
    return value


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def shell(*words):
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise InputError(f"{' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.rstrip()


def tree_state(outputs):
    """Commit and whether the tree differs from it, leaving out this script's own outputs."""
    commit = shell("git", "rev-parse", "--short", "HEAD")
    changed = [line[3:] for line in shell("git", "status", "--porcelain", "--untracked-files=all").splitlines()]
    changed = [path for path in changed if path not in outputs]
    return commit, (f"uncommitted changes in {', '.join(changed)}" if changed else "clean tree")


def table_text(runs, commit, tree, command):
    lines = [
        f"# Generated by scripts/access_curves.py ({command}) from signoff sim runs at commit {commit}, {tree}. Do not edit.",
        "# Each point is one run of the access bench on the extracted column: "
        + POINT_COMMAND.format(config=CONFIG, bench=BENCH, corner="CORNER", vdd="VDD", temp="TEMP",
                               folder=f"{OUTPUT}/CORNER_VDDV_TEMPC"),
        ",".join(COLUMNS),
    ]
    for run in sorted(runs, key=lambda run: (run.corner, run.temp, run.vdd)):
        lines.append(f"{run.corner},{run.vdd:g},{run.temp:g},{run.access_ns:.4f},{run.cpu_seconds / 60:.2f}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Main job
# -----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="datapath access over supply and temperature")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"simulations at once, 1 to {MOST_JOBS}")
    parser.add_argument("--out", default=TABLE, help="CSV to write")
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= MOST_JOBS:
        raise InputError(f"--jobs takes 1 to {MOST_JOBS}")
    corners = [name for name in options.corner.split(",") if name]
    if not corners:
        raise InputError("no corner given")
    for command in (["signoff", "help"], ["git", "--version"]):
        try:
            subprocess.run(command, cwd=ROOT, capture_output=True, check=True)
        except (OSError, subprocess.CalledProcessError) as error:
            raise InputError(f"{command[0]} can't run: {error}") from None

    target = Path(options.out).resolve()
    outputs = {str(path.relative_to(ROOT)) for path in (target, ROOT / FIGURE) if path.is_relative_to(ROOT)}
    commit, tree = tree_state(outputs)
    command = " ".join(["python3 scripts/access_curves.py", *argv])

    # slowest first, so that two workers end together
    runs = [make_run(corner, vdd, temp) for corner, temp, vdd in itertools.product(corners, TEMPERATURES, SUPPLIES)]
    runs.sort(key=lambda run: (run.corner != "ss", run.vdd))
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for run in pool.map(execute, runs):
            state = f"error {run.error}" if run.error else f"dp_access_ns = {run.access_ns:.4f}"
            print(f"{run.corner} {run.vdd:g} V {run.temp:g} C: {state}, {run.cpu_seconds / 60:.2f} CPU minutes",
                  flush=True)

    cpu = sum(run.cpu_seconds for run in runs)
    print(f"{len(runs)} runs, {cpu / 60:.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time")
    if failed := [run for run in runs if run.error]:
        print(f"error: {len(failed)} of {len(runs)} runs gave no figure, so {options.out} is not written",
              file=sys.stderr)
        return 2
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(table_text(runs, commit, tree, command))
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
