# =============================================================================
# bist_flow.py    self-test controller through the kit's OpenROAD flow
# =============================================================================
"""Usage: python3 -m alyra.bist_flow RUN_FOLDER

Copies the controller and flow/ into RUN_FOLDER, runs the kit's stock
OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) there, times the routed
block at the slow and fast corners with flow/report.tcl, and prints
'name = number' lines. A missing tool or file, a failed flow step or a figure
that can't be read exits non-zero.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .bist import KIT_CLOCK_TO_OUTPUT_NS
from .waves import print_figures

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "alyra_bist"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
FLOW_FILES = ("config.mk", "alyra_bist.sdc", "make_tracks.tcl", "fastroute.tcl",
              "post_cts.tcl", "place_threads.tcl", "report.tcl")
TOOLS = ("make", "openroad", "yosys", "klayout")

SECTION = re.compile(r"== (all|outputs) (setup|hold) (slow|fast)")
SLACK_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
VALUE = re.compile(r"value (\w+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
DRC_VIOLATION = re.compile(r"violation type: \S")
CHECK_SETUP = re.compile(r"Warning: There (is|are) \d+ ")


class FlowError(RuntimeError):
    """A flow that did not finish, or a report that can't be read."""


# -----------------------------------------------------------------------------
# Reading the reports
# -----------------------------------------------------------------------------

def parse_report(text):
    """Slack tables and values printed by flow/report.tcl.

    Returns ({(paths, check, corner): worst slack in ns}, {name: value}).
    Every table of the eight must hold at least one path group, and
    check_setup must have found nothing unconstrained.
    """
    tables, values = {}, {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("== "):
            if line == "== end":
                section = None
                continue
            match = SECTION.fullmatch(line)
            if not match:
                raise FlowError(f"garbled section line: {line[:80]}")
            section = match.groups()
            if section in tables:
                raise FlowError(f"section {' '.join(section)} printed twice")
            tables[section] = []
        elif line.startswith("value "):
            match = VALUE.fullmatch(line)
            if not match:
                raise FlowError(f"garbled value line: {line[:80]}")
            values[match.group(1)] = float(match.group(2))
        elif section and line and not line.startswith(("Group", "---")):
            match = SLACK_ROW.fullmatch(line)
            if not match:
                raise FlowError(f"garbled slack line in {' '.join(section)}: {line[:80]}")
            tables[section].append(float(match.group(2)))
        elif CHECK_SETUP.match(line):
            raise FlowError(f"check_setup: {line[:120]}")

    wanted = [(paths, check, corner) for paths in ("all", "outputs")
              for check in ("setup", "hold") for corner in CORNERS]
    if missing := [" ".join(key) for key in wanted if not tables.get(key)]:
        raise FlowError(f"no slack for {', '.join(missing)}")
    for name in ("clk_period", "macro_setup_ns", "macro_hold_ns", "antenna_nets"):
        if name not in values:
            raise FlowError(f"no value {name}")
    worst = {key: float(np.min(np.array(tables[key]))) for key in wanted}
    return worst, values


def count_drc(text):
    """Violations in a detailed router's DRC report, one per 'violation type'."""
    lines = [line for line in text.splitlines() if line.strip()]
    starts = [line for line in lines if line.startswith("violation type:")]
    if any(not DRC_VIOLATION.match(line) for line in starts):
        raise FlowError("garbled violation line in the DRC report")
    if lines and not lines[0].startswith("violation type:"):
        raise FlowError(f"DRC report does not start with a violation: {lines[0][:80]}")
    return len(starts)


def figures(worst, values, drc_count):
    """The bench's figures: worst over both corners, derates in the SDC.

    An output's launch from its reference register's clock is its hold slack
    plus the macro's hold, or the period less the macro's setup and its setup
    slack.
    """
    setup = np.array([worst[("all", "setup", corner)] for corner in CORNERS])
    hold = np.array([worst[("all", "hold", corner)] for corner in CORNERS])
    antennas = values["antenna_nets"]
    if antennas < 0 or antennas != int(antennas):
        raise FlowError(f"antenna count {antennas} is not a count")
    launch_min = worst[("outputs", "hold", "fast")] + values["macro_hold_ns"]
    launch_max = values["clk_period"] - values["macro_setup_ns"] - worst[("outputs", "setup", "slow")]
    return {
        "violations": drc_count + int(antennas),
        "setup_slack_ns": float(np.min(setup)),
        "hold_slack_ns": float(np.min(hold)),
        "drc_violations": drc_count,
        "antenna_violations": int(antennas),
        "setup_slack_slow_ns": float(setup[0]),
        "setup_slack_fast_ns": float(setup[1]),
        "hold_slack_slow_ns": float(hold[0]),
        "hold_slack_fast_ns": float(hold[1]),
        "output_launch_fast_ns": float(launch_min),
        "output_launch_slow_ns": float(launch_max),
        "bench_launch_ns": KIT_CLOCK_TO_OUTPUT_NS,
    }


# -----------------------------------------------------------------------------
# Running the flow
# -----------------------------------------------------------------------------

def check_setup(run):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    for name in TOOLS:
        if not shutil.which(name):
            raise FlowError(f"{name}: not found on PATH")
    inside = [run.resolve()] + list(run.resolve().parents)
    if ROOT in inside and ROOT / "build" not in inside:
        raise FlowError(f"{run}: the run folder must lie outside the sources, under build/ or elsewhere")
    return Path(flow_home)


def prepare(run):
    run.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, run / name)
    shutil.copy(ROOT / "rtl" / f"{DESIGN}.sv", run / f"{DESIGN}.sv")


def call(command, run, log, env=None):
    with open(run / log, "w") as output:
        done = subprocess.run(command, cwd=run, stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        tail = (run / log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(command[:3])} exited {done.returncode}, see {run / log}:\n" + "\n".join(tail))
    return (run / log).read_text(errors="replace")


def flow_variable(flow_home, run, name):
    text = call(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={run / 'config.mk'}",
                 f"print-{name}"], run, f"print_{name}.log")
    match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
    if not match or not match.group(1).split():
        raise FlowError(f"the flow gives no {name}")
    return match.group(1).strip()


def run_flow(run):
    run = Path(run).resolve()
    flow_home = check_setup(run)
    prepare(run)
    cores = str(os.cpu_count() or 1)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={run / 'config.mk'}",
            f"WORK_HOME={run}", f"NUM_CORES={cores}"]
    call(make, run, "flow.log")

    results = run / "results" / PLATFORM / DESIGN / "base"
    reports = run / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: not written")
    env = dict(os.environ, RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
               BIST_SDC=str(run / "alyra_bist.sdc"),
               SLOW_LIB_FILES=flow_variable(flow_home, run, "SLOW_LIB_FILES"),
               FAST_LIB_FILES=flow_variable(flow_home, run, "FAST_LIB_FILES"))
    text = call(["openroad", "-no_init", "-threads", "1", "-exit", str(run / "report.tcl")],
                run, "report.log", env)
    drc = reports / "final_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"{drc}: not written")
    worst, values = parse_report(text)
    return figures(worst, values, count_drc(drc.read_text(errors="replace")))


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        result = run_flow(argv[0])
    except (FlowError, OSError) as error:
        print(f"error: bist_flow: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* flow time: {time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
