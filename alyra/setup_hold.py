# =============================================================================
# setup_hold.py    input setup and hold at the macro pins
# =============================================================================
"""Usage: python3 -m alyra.setup_hold [STEPS]

Command bench, run in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
benches/blocks/setup_hold.sp records the register clocks of both control
blocks over one period and a kit register's launch.
benches/blocks/setup_hold_probes.sp then replays that period at each of its
edges to kit registers wired as each input class's register, and the pin
offset of each side of each class is bisected STEPS times (default 5). Prints
'name = number' lines in ns; a run that fails or can't be read exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .checks import supply_level as supply
from .waves import WaveError, crossings, print_figures, run_ngspice, signal, value_at

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks" / "setup_hold.sp"
PROBES = ROOT / "benches" / "blocks" / "setup_hold_probes.sp"

# Input classes, their port clock pin and the nodes that show what was taken.
# The proc_en register is wired as an address register, so proc_addr stands for it.
CLASSES = {
    "proc_addr": ("proc_clk", {"q": "data"}),
    "proc_din":  ("proc_clk", {"q": "data"}),
    "proc_we":   ("proc_clk", {"q": "data", "scan": "scan_enable"}),
    "dp_addr":   ("dp_clk",   {"q": "data"}),
}
SIDES = ("setup", "hold")

# Pin offsets in ns from the clock edge, safe end first. A limit beyond the other
# end is reported one step short of it, which only overstates it.
BRACKET = {"setup": (-0.6, 0.1), "hold": (0.35, -0.1)}
STEPS = 5

RECORDED = (("xproc.clk", "proc_ck"), ("xdp.clk", "dp_ck"), ("proc_clk", "proc_clk"), ("dp_clk", "dp_clk"))
LAUNCHES = (("proc_clk", "launch_proc"), ("dp_clk", "launch_dp"))

# The pin's level before each probe edge and after it, as the probes' sources
# move it. It holds still over the second edge.
LEVELS = ((0, 1), (1, 1), (1, 0), (0, 1), (1, 0))

SETTLED = 0.1
PUSHOUT = 1.1
WINDOW = 1.2e-9

# The replay starts this long before the first edge, where the clocks are low.
REPLAY_LEAD = 0.3e-9

# A pin's move for an edge is looked for from EARLY before it to LATE after it.
# With the brackets' ends and the 1.5 ns period, the moves for the neighbouring
# edges stay outside.
EARLY = 0.8e-9
LATE = 0.55e-9


# -----------------------------------------------------------------------------
# Reading one run
# -----------------------------------------------------------------------------

def deck_param(text, name):
    """A '.param NAME = NUMBER' of a deck, as written."""
    found = re.findall(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(-?[\d.]+)\s*$", text)
    if len(found) != 1:
        raise WaveError(f"the deck holds {len(found)} lines '.param {name} = NUMBER', not one")
    return float(found[0])


def level(voltage, vdd):
    """1 or 0 within SETTLED of a rail, else None."""
    if voltage >= (1 - SETTLED) * vdd:
        return 1
    if voltage <= SETTLED * vdd:
        return 0
    return None


def clock_edges(time, values, nominal, vdd):
    """The one rising crossing of vdd/2 near each nominal edge time."""
    rises = crossings(time, values, vdd / 2, "rise")
    edges = []
    for when in nominal:
        near = rises[(rises > when - EARLY) & (rises < when + LATE)]
        if len(near) != 1:
            raise WaveError(f"the clock rises {len(near)} times near {when * 1e9:.4g} ns, not once")
        edges.append(float(near[0]))
    return edges


def pin_offset(time, values, edge, direction, vdd):
    """The pin's one crossing of vdd/2 around the clock edge, less the edge."""
    found = {way: crossings(time, values, vdd / 2, way) for way in ("rise", "fall")}
    near = {way: times[(times > edge - EARLY) & (times < edge + LATE)] for way, times in found.items()}
    if len(near["rise"]) + len(near["fall"]) != 1 or len(near[direction]) != 1:
        raise WaveError(f"the pin does not {direction} exactly once around the edge at {edge * 1e9:.4g} ns")
    return float(near[direction][0] - edge)


def response(time, values, edge, vdd):
    """(level before, level after, delay) of a register output at a clock edge.

    The delay is that of the last crossing of vdd/2 within WINDOW, or None if the
    output kept its level without moving SETTLED off its rail. Returns None for an
    output that is between levels, or that glitched.
    """
    stop = edge + WINDOW
    if stop > time[-1]:
        raise WaveError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    before = level(value_at(time, values, edge), vdd)
    after = level(value_at(time, values, stop), vdd)
    if before is None or after is None:
        return None
    if before == after:
        inside = values[(time > edge) & (time < stop)]
        moved = float(np.max(np.abs(inside - before * vdd), initial=0))
        return (before, after, None) if moved < SETTLED * vdd else None
    way = "rise" if after else "fall"
    moves = crossings(time, values, vdd / 2, way)
    moves = moves[(moves > edge) & (moves < stop)]
    return before, after, float(moves[-1] - edge)


def wanted_level(kind, side, before, old, new):
    """The level a register must reach when it acts on the pin's new level
    (setup side) or on its old one (hold side).

    A data register takes the pin. A scan enable toggles its register, whose scan
    input is its own Q_N, when high and keeps it when low.
    """
    taken = new if side == "setup" else old
    if kind == "data":
        return taken
    if kind == "scan_enable":
        return 1 - before if taken else before
    raise ValueError(f"unknown register kind {kind!r}")


def judge(time, waves, name, side, edges, references=None):
    """Whether the probe for one side of one class met its side at every edge.

    Returns (passed, pin offsets in s at the edges where the pin moves, delays
    of the register transitions). With references, every transition must be
    within PUSHOUT of the delay that the same transition had at the safe end.
    """
    clock, observers = CLASSES[name]
    vdd = supply(waves)
    probe = f"{name}_{side}"
    pin = signal(waves, f"pin_{probe}")
    if len(edges[clock]) != len(LEVELS):
        raise WaveError(f"{len(edges[clock])} clock edges, not {len(LEVELS)}")
    offsets = [pin_offset(time, pin, edge, "rise" if new else "fall", vdd)
               for edge, (old, new) in zip(edges[clock], LEVELS) if old != new]
    passed, delays = True, {}
    for node, kind in observers.items():
        values = signal(waves, f"{node}_{probe}")
        for index, (edge, (old, new)) in enumerate(zip(edges[clock], LEVELS)):
            seen = response(time, values, edge, vdd)
            if seen is None or seen[1] != wanted_level(kind, side, seen[0], old, new):
                passed = False
                continue
            if seen[2] is None:
                continue
            delays[node, index] = seen[2]
            if references is not None:
                reference = references.get((node, index))
                if reference is None or seen[2] > PUSHOUT * reference:
                    passed = False
    return passed, offsets, delays


def launch_times(time, waves, nominal):
    """Clock pin to launched pin of each kit register, at both edges, in s.

    Each launch must move its pin once after each edge, once in each direction.
    """
    vdd = supply(waves)
    found = []
    for clock, pin in LAUNCHES:
        edges = clock_edges(time, signal(waves, clock), nominal, vdd)
        values = signal(waves, pin)
        ways = set()
        for edge in edges:
            moves = {way: crossings(time, values, vdd / 2, way) for way in ("rise", "fall")}
            after = {way: times[(times > edge) & (times < edge + WINDOW)] for way, times in moves.items()}
            if len(after["rise"]) + len(after["fall"]) != 1:
                raise WaveError(f"{pin} does not move once after the {clock} edge at {edge * 1e9:.4g} ns")
            way = "rise" if len(after["rise"]) else "fall"
            ways.add(way)
            found.append(float(after[way][0] - edge))
        if ways != {"rise", "fall"}:
            raise WaveError(f"{pin} was launched in one direction only")
    return found


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def bisect(simulate, nominal, steps=STEPS):
    """Halve the bracket of every side of every class at once, steps times.

    simulate({param: ns}) returns (time, waves) of one probe run. The first run
    puts every probe at its safe end, must pass and gives the reference delays.
    Returns {(class, side): pin offsets in s of the last probe that passed}.
    """
    keys = [(name, side) for name in CLASSES for side in SIDES]
    passing = {key: BRACKET[key[1]][0] for key in keys}
    failing = {key: BRACKET[key[1]][1] for key in keys}
    best, references = {}, {}
    for step in range(steps + 1):
        trial = passing if step == 0 else {key: (passing[key] + failing[key]) / 2 for key in keys}
        time, waves = simulate({f"{name}_{side}": trial[name, side] for name, side in keys})
        vdd = supply(waves)
        edges = {clock: clock_edges(time, signal(waves, clock), nominal, vdd) for clock in ("proc_clk", "dp_clk")}
        for key in keys:
            passed, offsets, delays = judge(time, waves, *key, edges, references.get(key) if step else None)
            if step == 0:
                if not passed:
                    raise WaveError(f"{key[0]} fails its {key[1]} at the safe end of the bracket")
                references[key] = delays
            if passed:
                passing[key], best[key] = trial[key], offsets
            else:
                failing[key] = trial[key]
    return best


def figures(best, launches):
    """Setup and hold of each class and the worst of all, the launch and the hold slack, in ns."""
    result = {}
    for name in CLASSES:
        result[f"{name}_setup_ns"] = max(-offset for offset in best[name, "setup"]) * 1e9
        result[f"{name}_hold_ns"] = max(best[name, "hold"]) * 1e9
    result["setup_ns"] = max(result[f"{name}_setup_ns"] for name in CLASSES)
    result["hold_ns"] = max(result[f"{name}_hold_ns"] for name in CLASSES)
    result["launch_ns"] = min(launches) * 1e9
    result["hold_slack_ns"] = result["launch_ns"] - result["hold_ns"]
    return result


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def pwl_source(name, node, time, values):
    """A behavioural source replaying the points, without a breakpoint at each."""
    words = [f"{t:.6e},{v:.5f}" for t, v in zip(time, values)]
    lines, line = [], f"{name} {node} 0 v=pwl(time,"
    for word in words:
        if len(line) + len(word) > 96:
            lines.append(line)
            line = "+"
        line += f" {word},"
    return "\n".join(lines + [line.rstrip(",") + ")"])


def replay(time, waves, start, period, shifts):
    """replay.spice for the probes: each recorded clock from start over one
    period, repeated with each shift, and held before and after.
    """
    inside = (time > start) & (time < start + period)
    lines = []
    for recorded, node in RECORDED:
        values = signal(waves, recorded)
        first, last = value_at(time, values, start), value_at(time, values, start + period)
        if abs(first - last) > 0.01 * supply(waves):
            raise WaveError(f"{recorded} is not settled at the ends of the recorded period")
        times = np.concatenate([[start], time[inside]])
        levels = np.concatenate([[first], values[inside]])
        tiles = [np.array([0.0])] + [times + shift for shift in shifts] + [np.array([1e-6])]
        lines.append(pwl_source(f"breplay_{node}", node, np.concatenate(tiles),
                                np.concatenate([[first]] + [levels] * len(shifts) + [[first]])))
    return "\n".join(lines) + "\n"


class Simulator:
    """Runs a deck in a fresh folder under the signoff run's header and netlist."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        for path in (self.header, self.netlist, BLOCKS, PROBES):
            if not path.is_file():
                raise WaveError(f"{path}: no such file")
        self.runs = 0
        self.seconds = []

    def __call__(self, deck, files=None):
        folder = self.folder / f"run{self.runs}"
        folder.mkdir(parents=True, exist_ok=True)
        self.runs += 1
        title, _, body = deck.read_text().replace("$ROOT", str(ROOT)).partition("\n")
        (folder / "run.sp").write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}")
        for name, text in (files or {}).items():
            (folder / name).write_text(text)
        seconds, waves = run_ngspice(folder)
        self.seconds.append(seconds)
        return waves


def measure(simulate, steps):
    blocks_text, probes_text = BLOCKS.read_text(), PROBES.read_text()
    period = deck_param(blocks_text, "period") * 1e-9
    if deck_param(probes_text, "period") * 1e-9 != period:
        raise WaveError("the probes' period differs from the blocks'")
    if deck_param(probes_text, "edges") != len(LEVELS):
        raise WaveError(f"the probes' deck has {deck_param(probes_text, 'edges'):g} edges, not {len(LEVELS)}")
    recorded, first = deck_param(blocks_text, "e1") * 1e-9, deck_param(probes_text, "e1") * 1e-9

    time, waves = simulate(BLOCKS)
    launches = launch_times(time, waves, [recorded, recorded + period])
    shifts = [first - recorded + index * period for index in range(len(LEVELS))]
    files = {"replay.spice": replay(time, waves, recorded - REPLAY_LEAD, period, shifts)}

    def probe(offsets):
        files["offsets.spice"] = "".join(f".param {name} = {value:.6f}\n" for name, value in sorted(offsets.items()))
        return simulate(PROBES, files)

    return figures(bisect(probe, [first + index * period for index in range(len(LEVELS))], steps), launches)


def main(argv):
    steps = STEPS
    if argv:
        if len(argv) != 1 or not argv[0].isdigit():
            print(__doc__, file=sys.stderr)
            return 2
        steps = int(argv[0])
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        if absent := [name for name in names if not os.environ.get(name)]:
            raise WaveError(f"{', '.join(absent)} not set: run it as a signoff command bench")
        simulate = Simulator(*(os.environ[name] for name in names))
        result = measure(simulate, steps)
    except WaveError as error:
        print(f"error: setup_hold: {error}", file=sys.stderr)
        return 1
    print(f"* core seconds of each run: {', '.join(f'{seconds:.1f}' for seconds in simulate.seconds)}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
