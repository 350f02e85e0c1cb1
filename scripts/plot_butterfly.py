#!/usr/bin/env python3
# =============================================================================
# plot_butterfly.py    read butterfly with its noise margin squares
# =============================================================================
"""Usage: plot_butterfly.py RUN_FOLDER OUT.png

RUN_FOLDER is one read_margin run (it holds butterfly_q.txt and
butterfly_qb.txt). The title names its corner, its sample and its netlist.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alyra import butterfly  # noqa: E402
from alyra.sim_results import ResultError, netlists  # noqa: E402
from alyra.waves import WaveError  # noqa: E402

RUN_LINE = "* run at "


class RunError(ValueError):
    """A read_margin run folder that can't be drawn."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def run_title(folder):
    """Corner from the deck's first line, sample from the folder, netlist from cells.spice."""
    folder = Path(folder)
    try:
        first = (folder / "run.sp").read_text().splitlines()[0]
        cells = netlists((folder / "cells.spice").read_text())
    except (OSError, IndexError, ResultError) as error:
        raise RunError(f"{folder}: run not read: {error}") from None
    if not first.startswith(RUN_LINE):
        raise RunError(f"{folder / 'run.sp'} does not start with its corner")
    if "alyra_cell" not in cells:
        raise RunError(f"{folder / 'cells.spice'} holds no alyra_cell")
    corner = ", ".join(first[len(RUN_LINE):].split(", ")[:3])
    sample = re.search(r"_sample_(\d+)$", folder.name)
    cell = "sample " + sample.group(1) if sample else "nominal cell"
    return f"{cell}, {corner}, {cells['alyra_cell']} cell"


def read_run(folder):
    """((q, qb) with q forced, (q, qb) with qb forced, squares) of one run."""
    folder = Path(folder)
    try:
        forced_q = butterfly.read_curve(folder / butterfly.CURVE_FILES[0])
        forced_qb = butterfly.read_curve(folder / butterfly.CURVE_FILES[1])
        squares = butterfly.squares(forced_q, forced_qb)
    except (WaveError, ValueError) as error:
        raise RunError(f"{folder}: {error}") from None
    return forced_q, forced_qb, squares


def commit_of():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def draw(forced_q, forced_qb, squares, title, out):
    supply = max(forced_q[0].max(), forced_qb[1].max())
    figure, axes = plt.subplots(figsize=(5, 5))
    axes.plot(forced_q[0], forced_q[1], color="#2166ac", linewidth=1.4, label="qb with q forced")
    axes.plot(forced_qb[0], forced_qb[1], color="#d6604d", linewidth=1.4, label="q with qb forced")
    for (q, qb, side), name in zip(squares, ("q low", "q high")):
        if side > 0:
            axes.add_patch(Rectangle((q, qb), side, side, fill=False, edgecolor="#333333", linewidth=1.1))
            axes.text(q + side / 2, qb + side / 2, f"{name}\n{1e3 * side:.1f} mV", ha="center", va="center",
                      fontsize=7)
    axes.set_xlim(0, supply)
    axes.set_ylim(0, supply)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    margin = min(side for *_, side in squares)
    axes.set_title(f"{title}\nnoise margin {1e3 * margin:.1f} mV", fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)
    return margin


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        forced_q, forced_qb, squares = read_run(folder)
        title = f"Read butterfly, rwl open, {run_title(folder)}\nsignoff sim read_margin run at commit {commit_of()}"
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    margin = draw(forced_q, forced_qb, squares, title, argv[1])
    (_, _, q_low), (_, _, q_high) = squares
    print(f"snm_mv = {1e3 * margin:.2f}")
    print(f"lobe_q0_mv = {1e3 * q_low:.2f}")
    print(f"lobe_q1_mv = {1e3 * q_high:.2f}")
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
