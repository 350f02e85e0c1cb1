# =============================================================================
# bist.py    self-test controller bench on the timed model
# =============================================================================
"""Usage: python3 -m alyra.bist FOLDER

Compiles benches/bist/alyra_bist_tb.sv with the controller and the timed model
against FOLDER/alyra_params.svh, runs every case in Icarus, and prints
'name = number' lines. The model is model/alyra.sv, or the file that
ALYRA_MODEL names. A missing tool or file, a crash or an unread line exits
non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .waves import print_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bist" / "alyra_bist_tb.sv"
CONTROLLER = ROOT / "rtl" / "alyra_bist.sv"
PARAMS = "alyra_params.svh"

# sg13g2_dfrbp_1 through sg13g2_buf_1 at tt (datasheet section 1.1). The bench
# launches the controller's outputs this late, and the flow script reports the
# routed launch beside it.
KIT_CLOCK_TO_OUTPUT_NS = 0.231

# Edges from the one that samples start to the first with done high.
RUN_CYCLES = 162

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# Each case runs from reset and reports its runs in order: "pass" for a good
# macro, "fail" for a run with an array fault that must be caught.

CASES = {
    "good":                       ("pass", "pass"),
    "reset_mid_run":              ("pass",),
    "stuck_at_0":                 ("fail", "pass"),
    "stuck_at_1":                 ("fail", "pass"),
    "transition_rise":            ("fail", "pass"),
    "transition_fall":            ("fail", "pass"),
    "coupling_rise_sets_above":   ("fail", "pass"),
    "coupling_rise_sets_below":   ("fail", "pass"),
    "coupling_fall_clears_above": ("fail", "pass"),
    "coupling_fall_clears_below": ("fail", "pass"),
    "coupling_rise_inverts":      ("fail", "pass"),
    "row_alias":                  ("fail", "pass"),
}
RESETS = {"reset_mid_run": 2}

RESET_LINE = re.compile(r"reset case=(\S+) idle=([01]) unknown=(\d+)")
RUN_LINE = re.compile(r"run case=(\S+) cycles=(-?\d+) fail=([01xz]) first_fail=(-?\d+) held=([01])")
END_LINE = re.compile(r"end case=(\S+) unknown_outputs=(\d+)")
ERROR_LINE = re.compile(r"^\s*(VVP ERROR|ERROR|FATAL|error|Error|%load)")
PASSED_LINE = re.compile(r"^\S+: \$finish called at \d+|^VCD info:")


class BenchError(RuntimeError):
    """A bench that did not run to its end, or output that can't be read."""


# -----------------------------------------------------------------------------
# Reading a case's output
# -----------------------------------------------------------------------------

def parse_case(name, text):
    """Failures and unknown output bits of one case's output.

    A good-macro run fails unless done comes exactly RUN_CYCLES edges after
    start, fail never rises, and both hold afterwards. A fault run fails
    (the fault is missed) unless done comes on time with fail high and both
    hold. A reset that leaves done, fail, mem_en or mem_we other than 0
    also counts as a failure.
    """
    if name not in CASES:
        raise BenchError(f"{name}: not a case of the bench")
    expected = CASES[name]
    resets, runs, ends = [], [], []

    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or PASSED_LINE.match(line):
            continue
        if ERROR_LINE.match(line):
            raise BenchError(f"{name}: line {number}: {line[:100]}")
        kinds = {"reset": (RESET_LINE, resets), "run": (RUN_LINE, runs), "end": (END_LINE, ends)}
        word = line.split(" ")[0]
        if word not in kinds:
            raise BenchError(f"{name}: line {number}: unread: {line[:100]}")
        pattern, found = kinds[word]
        match = pattern.fullmatch(line)
        if not match:
            raise BenchError(f"{name}: line {number}: garbled: {line[:100]}")
        if match.group(1) != name:
            raise BenchError(f"{name}: line {number}: reports case {match.group(1)}")
        found.append(match.groups()[1:])

    if len(ends) != 1:
        raise BenchError(f"{name}: {len(ends)} end lines, the bench did not finish once")
    if len(resets) != RESETS.get(name, 1):
        raise BenchError(f"{name}: {len(resets)} reset lines, expected {RESETS.get(name, 1)}")
    if len(runs) != len(expected):
        raise BenchError(f"{name}: {len(runs)} runs, expected {len(expected)}")

    cycles = np.array([int(run[0]) for run in runs])
    fail = np.array([run[1] for run in runs])
    first_fail = np.array([int(run[2]) for run in runs])
    held = np.array([run[3] == "1" for run in runs])
    good = np.array([kind == "pass" for kind in expected])

    on_time = (cycles == RUN_CYCLES) & held
    passed = on_time & (fail == "0") & (first_fail < 0)
    caught = on_time & (fail == "1")
    missed = np.where(good, ~passed, ~caught)
    bad_resets = sum(idle != "1" for idle, _ in resets)

    return {
        "failures": int(np.count_nonzero(missed)) + bad_resets,
        "unknown_outputs": int(ends[0][0]),
        "fault_runs": int(np.count_nonzero(~good)),
        "faults_caught": int(np.count_nonzero(~good & caught)),
        "missed": [int(index) for index in np.flatnonzero(missed)],
    }


def combine(results):
    """The bench's figures from every case's result."""
    if set(results) != set(CASES):
        missing = sorted(set(CASES) - set(results))
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    table = np.array([[result[key] for key in ("failures", "unknown_outputs", "fault_runs", "faults_caught")]
                      for result in results.values()])
    failures, unknown, fault_runs, caught = table.sum(axis=0)
    return {
        "failures": int(failures),
        "unknown_outputs": int(unknown),
        "faults": int(fault_runs),
        "faults_caught": int(caught),
        "run_cycles": RUN_CYCLES,
    }


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name}: not found on PATH")
    return path


def model_path():
    path = Path(os.environ.get("ALYRA_MODEL", ROOT / "model" / "alyra.sv"))
    if not path.is_file():
        raise BenchError(f"{path}: no model")
    return path


def compile_bench(folder, work):
    params = Path(folder) / PARAMS
    if not params.is_file():
        raise BenchError(f"{params}: no parameter file")
    for path in (BENCH, CONTROLLER):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    executable = Path(work) / "alyra_bist_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(Path(folder).resolve()),
               f"-DKIT_CLOCK_TO_OUTPUT_NS={KIT_CLOCK_TO_OUTPUT_NS}",
               "-s", "alyra_bist_tb", "-o", str(executable),
               str(model_path()), str(CONTROLLER), str(BENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not executable.is_file():
        raise BenchError(f"iverilog exited {done.returncode}: {(done.stderr or done.stdout).strip()[:2000]}")
    for line in (done.stdout + done.stderr).splitlines():
        print(f"* iverilog: {line}")
    return executable


def run_case(executable, name):
    command = [tool("vvp"), "-n", str(executable), f"+case={name}"]
    done = subprocess.run(command, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        print(f"* {line}")
    if done.returncode:
        raise BenchError(f"{name}: vvp exited {done.returncode}: {done.stderr.strip()[:2000]}")
    if done.stderr.strip():
        raise BenchError(f"{name}: vvp wrote to stderr: {done.stderr.strip()[:2000]}")
    return parse_case(name, done.stdout)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory(prefix="alyra_bist_") as work:
            executable = compile_bench(argv[0], work)
            results = {name: run_case(executable, name) for name in CASES}
        for name, result in results.items():
            for index in result["missed"]:
                print(f"* miss: case {name} run {index + 1} expected {CASES[name][index]}")
        figures = combine(results)
    except (BenchError, OSError) as error:
        print(f"error: bist: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
