# =============================================================================
# array.py    array core bench: stimulus and bit count
# =============================================================================
"""Usage: python3 -m alyra.array RUN_FOLDER
       python3 -m alyra.array --stimulus

The first form reads RUN_FOLDER/waves.dat, written by benches/array.sp, and
prints 'name = number' lines; any unreadable input exits non-zero. The second
writes benches/stimulus/array_stimulus.sp.
"""

import dataclasses
import sys
from pathlib import Path

from .sequences import MASK, WORD_BITS
from .waves import WaveError, logic_level, print_figures, read_wrdata, signal, value_at

ADDRESS_BITS = 4

# -----------------------------------------------------------------------------
# Cycle timing at the core's pins, from the cycle's start
# -----------------------------------------------------------------------------
# The control blocks' order: inputs settle, precharge turns off, the word-line
# enables open the windows with write or read, capture loads the datapath
# latch, the windows close, and precharge turns back on 0.8 ns after the
# enables fall, well after the slowest word line is low.

PERIOD = 10e-9
START = 1e-9
EDGE = 100e-12
INPUTS = 0.0
PRECHARGE_OFF = 0.4e-9
WINDOW_OPEN = 1.0e-9
CAPTURE_RISE = 2.9e-9
CAPTURE_FALL = 3.3e-9
WINDOW_CLOSE = 3.5e-9
PRECHARGE_ON = 4.3e-9
SAMPLE = 9.5e-9

# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Cycle:
    proc: str            # "write", "read" or "idle"
    proc_row: int
    din: int
    dp_row: int | None   # None leaves the datapath idle


FIRST_WORD = 0xA5C
LAST_WORD = 0x5A3
OVERWRITE = 0x6C5

CYCLES = (
    Cycle("write", 0, FIRST_WORD, None),
    Cycle("write", 15, LAST_WORD, 0),
    Cycle("read", 0, LAST_WORD, 15),
    Cycle("write", 15, OVERWRITE, 15),
    Cycle("read", 15, OVERWRITE, 15),
    Cycle("read", 0, OVERWRITE, 0),
)


@dataclasses.dataclass(frozen=True)
class Expected:
    cycle: int
    port: str
    word: int
    defined: int         # bits that must read as word


def expected_reads(cycles):
    """Every read that the bench checks, in cycle order.

    A datapath read of the row that the processor writes in the same cycle
    checks only the bits that the write leaves unchanged.
    """
    stored = {}
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.proc == "read":
            if cycle.proc_row not in stored:
                raise ValueError(f"cycle {index}: the processor reads row {cycle.proc_row} before any write")
            reads.append(Expected(index, "proc", stored[cycle.proc_row], MASK))
        if cycle.dp_row is not None:
            if cycle.dp_row not in stored:
                raise ValueError(f"cycle {index}: the datapath reads row {cycle.dp_row} before any write")
            old = stored[cycle.dp_row]
            defined = MASK
            if cycle.proc == "write" and cycle.proc_row == cycle.dp_row:
                defined = MASK & ~(old ^ cycle.din)
            reads.append(Expected(index, "dp", old, defined))
        if cycle.proc == "write":
            stored[cycle.proc_row] = cycle.din & MASK
    return reads


def checked_bits(cycles):
    return sum(bin(read.defined).count("1") for read in expected_reads(cycles))


def sample_time(index):
    return START + index * PERIOD + SAMPLE


def run_end(cycles):
    return START + len(cycles) * PERIOD

# -----------------------------------------------------------------------------
# Bit count
# -----------------------------------------------------------------------------


def bit_errors(time, waves, cycles=CYCLES):
    """Every checked output bit that is wrong or undecided at its cycle's
    sample. Returns a list of (cycle, port, bit, expected, seen); seen is
    None for a level between 30% and 70% of vdd.
    """
    if time[-1] < sample_time(len(cycles) - 1):
        raise WaveError(f"the run ends at {time[-1]:.4g} s, before the last cycle's sample")
    vdd = float(signal(waves, "vdd")[-1])
    if not 0.5 < vdd < 2.0:
        raise WaveError(f"supply of {vdd:.3g} V is not a plausible vdd")
    errors = []
    for read in expected_reads(cycles):
        for bit in range(WORD_BITS):
            if not (read.defined >> bit) & 1:
                continue
            level = value_at(time, signal(waves, f"{read.port}_dout{bit}"), sample_time(read.cycle))
            seen = logic_level(level, vdd)
            wanted = (read.word >> bit) & 1
            if seen != wanted:
                errors.append((read.cycle, read.port, bit, wanted, seen))
    return errors

# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------


def _pwl(name, points):
    """One PWL source from (time, level) steps, each a 100 ps edge."""
    values = [(0.0, points[0][1])]
    for when, level in points[1:]:
        if level != values[-1][1]:
            values.append((when, values[-1][1]))
            values.append((when + EDGE, level))
    words = [f"{when * 1e9:.4g}n {'{vdd}' if level else '0'}" for when, level in values]
    lines = []
    for start in range(0, len(words), 8):
        lines.append(("" if start else f"v{name:<10} src_{name:<10} 0 pwl(") + " ".join(words[start:start + 8]))
    return "\n+ ".join(lines) + ")"


def _steps(cycles, level_of):
    points = [(0.0, level_of(None, None))]
    for index, cycle in enumerate(cycles):
        begin = START + index * PERIOD
        for offset, level in level_of(cycle, begin):
            points.append((begin + offset, level))
    return points


def stimulus_sources(cycles=CYCLES):
    """The PWL sources of every driven core pin, keyed by pin name."""
    sources = {}

    def held(value_of, start):
        previous = [start]

        def level_of(cycle, begin):
            if cycle is None:
                return start
            value = value_of(cycle, previous[0])
            previous[0] = value
            return [(INPUTS, value)]
        return level_of

    def window(active, rise, fall, idle):
        def level_of(cycle, begin):
            if cycle is None:
                return idle
            if not active(cycle):
                return []
            return [(rise, 1 - idle), (fall, idle)]
        return level_of

    for bit in range(ADDRESS_BITS):
        sources[f"paddr{bit}"] = held(lambda c, old, b=bit: (c.proc_row >> b) & 1 if c.proc != "idle" else old, 0)
        sources[f"daddr{bit}"] = held(lambda c, old, b=bit: (c.dp_row >> b) & 1 if c.dp_row is not None else old, 0)
    for bit in range(WORD_BITS):
        sources[f"din{bit}"] = held(lambda c, old, b=bit: (c.din >> b) & 1, 0)

    proc_busy = lambda c: c.proc != "idle"
    dp_busy = lambda c: c.dp_row is not None
    sources["pre_p_b"] = window(proc_busy, PRECHARGE_OFF, PRECHARGE_ON, 0)
    sources["penable"] = window(proc_busy, WINDOW_OPEN, WINDOW_CLOSE, 0)
    sources["write"] = window(lambda c: c.proc == "write", WINDOW_OPEN, WINDOW_CLOSE, 0)
    sources["read"] = window(lambda c: c.proc == "read", WINDOW_OPEN, WINDOW_CLOSE, 0)
    sources["pre_d_b"] = window(dp_busy, PRECHARGE_OFF, PRECHARGE_ON, 0)
    sources["denable"] = window(dp_busy, WINDOW_OPEN, WINDOW_CLOSE, 0)
    sources["capture"] = window(dp_busy, CAPTURE_RISE, CAPTURE_FALL, 0)
    return {name: _steps(cycles, level_of) for name, level_of in sources.items()}


def stimulus(cycles=CYCLES):
    lines = ["* array_stimulus.sp    core pin sources, written by python3 -m alyra.array --stimulus"]
    lines.append(f".param run_end={run_end(cycles) * 1e9:.4g}n")
    for name, points in stimulus_sources(cycles).items():
        lines.append(_pwl(name, points))
    return "\n".join(lines) + "\n"


STIMULUS = Path(__file__).resolve().parent.parent / "benches" / "stimulus" / "array_stimulus.sp"


def main(argv):
    if argv == ["--stimulus"]:
        STIMULUS.write_text(stimulus())
        return 0
    if len(argv) != 1 or argv[0].startswith("-"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        time, waves = read_wrdata(Path(argv[0]) / "waves.dat")
        errors = bit_errors(time, waves)
    except WaveError as error:
        print(f"error: array: {error}", file=sys.stderr)
        return 1
    for index, port, bit, wanted, seen in errors[:20]:
        print(f"* miss: cycle {index} {port}_dout{bit} expected {wanted} read {'X' if seen is None else seen}")
    print_figures({"bit_errors": len(errors), "checked_bits": checked_bits(CYCLES)})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
