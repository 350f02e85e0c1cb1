#!/usr/bin/env python3
# =============================================================================
# plot_access.py    datapath read waveforms for the datasheet
# =============================================================================
"""Usage: plot_access.py RUN_FOLDER OUT.png

RUN_FOLDER is an access bench run (it holds waves.dat).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alyra import sequences as seq  # noqa: E402
from alyra.waves import read_wrdata, signal  # noqa: E402

TRACES = (
    ("dp_clk", "dp_clk"),
    ("xdut.pre_d_b", "pre_d_b"),
    ("xdut.denable", "enable"),
    ("xdut.xcore.rwl5", "rwl5"),
    ("xdut.xcore.rwl6", "rwl6"),
    ("xdut.capture", "capture"),
    ("dp_dout0", "dp_dout0"),
    ("dp_dout1", "dp_dout1"),
)


def run_title(folder):
    """Corner from the deck's first line, netlist from the cells that it simulated."""
    first = (folder / "run.sp").read_text().splitlines()[0]
    if not first.startswith("* run at "):
        raise SystemExit(f"error: {folder / 'run.sp'} does not start with its corner")
    corner = ", ".join(first[len("* run at "):].split(", ")[:3])
    extracted = "alyra_array, extracted" in (folder / "cells.spice").read_text()
    return f"{'extracted core' if extracted else 'schematic'}, {corner}"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[0])
    title = run_title(folder)
    time, waves = read_wrdata(folder / "waves.dat")
    start, stop = seq.edge_time(2) - 1e-9, seq.edge_time(4)
    inside = (time >= start) & (time <= stop)

    figure, axes = plt.subplots(len(TRACES), 1, figsize=(8, 6.5), sharex=True)
    for axis, (name, label) in zip(axes, TRACES):
        axis.plot((time[inside] - seq.edge_time(2)) * 1e9, signal(waves, name)[inside], linewidth=1.2)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time from the dp_clk edge of a read of row 6 (ns)")
    figure.suptitle(f"Datapath reads of rows 6 and 5, {title} (access bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
