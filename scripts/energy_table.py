#!/usr/bin/env python3
# =============================================================================
# energy_table.py    energy per cycle by block and line, for the datasheet
# =============================================================================
"""Usage: energy_table.py COMMAND_LOG

Reads the figures that a model_power run printed (its command.log under
build/signoff/alyra/spec/model_power/CORNER/) and prints the datasheet's
energy table in markdown.
"""

import re
import sys

# figure key, block, what it holds; in the table's order
ROWS = (
    ("proc_clock",          "processor control", "clock buffer and clock net, 19 register clock pins"),
    ("proc_input_buffers",  "processor control", "input buffers of the address, enable and write-enable pins"),
    ("proc_registers",      "processor control", "address, enable and write-enable registers"),
    ("proc_data_registers", "processor control", "twelve data registers and their din routes"),
    ("proc_write_data",     "processor control", "write_data buffer and its route to the load inputs"),
    ("proc_replica",        "processor control", "replica register and predecoder"),
    ("proc_delay_chain",    "processor control", "window and precharge delay chain"),
    ("proc_window_gates",   "processor control", "window, enable, write, read and precharge gates"),
    ("proc_enable_line",    "processor control", "enable line driver, route and the stack's enable inputs"),
    ("proc_write_line",     "processor control", "write line driver and the write drivers' gates"),
    ("proc_read_line",      "processor control", "read line driver and the sense latches' read gates"),
    ("proc_pre_p_b_line",   "processor control", "pre_p_b line driver and the bitline precharge gates"),
    ("proc_ties",           "processor control", "tie cells"),
    ("proc_control_loads",  "processor control", "rest of the control supply in the stage deck"),
    ("proc_decoder",        "processor stack", "predecoders, word-line drivers and word lines, extracted"),
    ("proc_columns",        "columns, processor port", "bitline precharge, write drivers, cells and sense, extracted"),
    ("dp_clock",            "datapath control", "clock buffer and clock net, 5 register clock pins"),
    ("dp_registers",        "datapath control", "address registers"),
    ("dp_replica",          "datapath control", "replica register and predecoder"),
    ("dp_done_latch",       "datapath control", "done buffer and last-read latch"),
    ("dp_window_gate",      "datapath control", "window gate"),
    ("dp_enable_line",      "datapath control", "enable line driver, route, the stack's and the replica driver's enable inputs"),
    ("dp_delay_cells",      "datapath control", "capture and precharge taps"),
    ("dp_capture_line",     "datapath control", "capture gate, line driver and the output latches' clock inputs"),
    ("dp_pre_d_b_line",     "datapath control", "precharge gates, pre_d_b line driver and the rbl precharge gates"),
    ("dp_ties",             "datapath control", "tie cells"),
    ("dp_control_loads",    "datapath control", "rest of the control supply in the stage deck"),
    ("dp_decoder",          "datapath stack", "predecoders, word-line drivers and read word lines, extracted"),
    ("dp_replica_leaves",   "replica row and column", "replica word line, replica rbl, sense and done, extracted"),
    ("dp_columns",          "columns, datapath port", "rbl precharge, read stacks and datapath sense, extracted"),
)

FIGURE = re.compile(r"^energy_(\w+)_fj = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def figures(text):
    """{key: fJ} of every energy figure printed; a repeated key raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            key = match.group(1)
            if key in found:
                raise ValueError(f"energy_{key}_fj is printed twice")
            found[key] = float(match.group(2))
    return found


def table(found):
    """The markdown rows; every row's figure must be there, and no other."""
    wanted = {key for key, _, _ in ROWS}
    if missing := sorted(wanted - set(found)):
        raise ValueError(f"no figure for {', '.join(missing)}")
    if extra := sorted(set(found) - wanted):
        raise ValueError(f"no row for {', '.join(extra)}")
    total = sum(found.values())
    lines = ["| Block | Cells and lines | fJ a cycle | Share |", "|---|---|---|---|"]
    for key, block, what in ROWS:
        # + 0.0 turns a rounded -0 into 0
        energy, share = round(found[key]) + 0.0, round(100 * found[key] / total, 1) + 0.0
        lines.append(f"| {block} | {what} | {energy:.0f} | {share:.1f}% |")
    lines.append(f"| total | | {total:.0f} | 100% |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as log:
            print(table(figures(log.read())))
    except (OSError, ValueError) as error:
        print(f"energy_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
