# =============================================================================
# waves.py    ngspice wrdata reader and waveform measures
# =============================================================================

import math
import re
import resource
import subprocess
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that can't be measured."""


class MissingWaveFile(WaveError, FileNotFoundError):
    """A waveform file that the bench did not write."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_table(path, minimum_rows=2):
    """The header names and the number table of a wrdata file written with
    wr_singlescale and wr_vecnames. The scale is the first column.
    """
    path = Path(path)
    if not path.is_file():
        raise MissingWaveFile(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2:
        raise WaveError(f"{path}: no header line of vector names (wr_vecnames unset?)")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated signal names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable number in {line.strip()[:60]!r}") from None
    if len(rows) < minimum_rows:
        raise WaveError(f"{path}: {len(rows)} rows, fewer than {minimum_rows}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    return names, table


def columns(path, wanted, minimum_rows=2):
    """The named columns of a wrdata file, in the order asked for."""
    names, table = read_table(path, minimum_rows)
    if absent := [name for name in wanted if name not in names]:
        raise WaveError(f"{path}: no column {', '.join(absent)} in its header")
    return [table[:, names.index(name)] for name in wanted]


def read_wrdata(path):
    """Read a transient wrdata file.

    Returns (time, {name: values}), names in lower case without v( ).
    """
    names, table = read_table(path)
    if names[0].lower() != "time":
        raise WaveError(f"{path}: the first column is {names[0]}, not time")
    plain = [_plain(name) for name in names[1:]]
    if len(set(plain)) != len(plain):
        raise WaveError(f"{path}: repeated signal names")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: table[:, column + 1] for column, name in enumerate(plain)}


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def signal(waves, name):
    """One signal of a read_wrdata table; a missing one raises."""
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"signal {name} is not in the waveform file") from None


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def value_at(time, values, when):
    """Linear interpolation of values at the time when, inside the run."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"sample time {when:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))


def crossings(time, values, level, edge):
    """Times at which values cross level, rising ('rise') or falling ('fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, edge, start, stop=math.inf):
    """The first crossing in [start, stop), or None."""
    found = crossings(time, values, level, edge)
    found = found[(found >= start) & (found < stop)]
    return float(found[0]) if len(found) else None


def peak(time, values, start, stop):
    """The highest value in [start, stop], end points interpolated."""
    if stop <= start:
        raise WaveError(f"empty window {start:.4g} to {stop:.4g} s")
    inside = values[(time > start) & (time < stop)]
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return float(max(np.max(inside, initial=-math.inf), *ends))


def logic_level(voltage, vdd):
    """1, 0, or None for a voltage between 30% and 70% of vdd."""
    if voltage >= 0.7 * vdd:
        return 1
    if voltage <= 0.3 * vdd:
        return 0
    return None


def print_figures(figures):
    """Each figure as 'name = value', the form that signoff reads."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

FAILED_RUN = re.compile(r"(?im)^\s*error\b|simulation interrupted|timestep too small|doAnalyses")


def run_ngspice(folder):
    """Runs folder/run.sp in batch mode and reads its waves.dat. Returns the
    run's CPU seconds and the waveforms; a failed run raises."""
    folder = Path(folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise WaveError("ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
    if done.returncode or FAILED_RUN.search((folder / "run.log").read_text(errors="replace")):
        raise WaveError(f"ngspice failed in {folder}: see run.log")
    return seconds, read_wrdata(folder / "waves.dat")
