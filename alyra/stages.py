# =============================================================================
# stages.py    stage delays, charges and model output for the timed model
# =============================================================================

import math
import re

import numpy as np

from .checks import supply_level
from .sequences import PERIOD
from .waves import WaveError, crossings, signal

# A cycle's charge is taken from half a nanosecond before its clock edge to
# half a nanosecond before the next, so every edge of the cycle falls inside.
WINDOW_LEAD = 0.5e-9

# A stage's output is looked for within this long of its input.
STAGE_LIMIT = 6e-9


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def crossing_after(time, values, vdd, direction, start, stop, what):
    """The first crossing of vdd/2 in (start, stop), rising, falling or either."""
    ways = ("rise", "fall") if direction == "either" else (direction,)
    found = np.concatenate([crossings(time, values, vdd / 2, way) for way in ways])
    found = np.sort(found[(found > start) & (found < stop)])
    if not len(found):
        raise WaveError(f"{what} does not {'switch' if direction == 'either' else direction} "
                        f"between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return float(found[0])


def clock_edges(time, clock, vdd, nominal):
    """The one rising crossing of vdd/2 within a quarter period after each nominal edge."""
    rises = crossings(time, clock, vdd / 2, "rise")
    edges = []
    for when in nominal:
        near = rises[(rises > when) & (rises < when + PERIOD / 4)]
        if len(near) != 1:
            raise WaveError(f"the clock rises {len(near)} times after {when * 1e9:.4g} ns, not once")
        edges.append(float(near[0]))
    return edges


def changes_in(time, values, vdd, start, stop):
    """Every crossing of vdd/2 in (start, stop), either way."""
    every = np.concatenate([crossings(time, values, vdd / 2, way) for way in ("rise", "fall")])
    return np.sort(every[(every > start) & (every < stop)])


def output_arrival(time, values, vdd, edge, after, direction, what):
    """The output's one change in the cycle from edge, in the given direction, after the time after."""
    moves = changes_in(time, values, vdd, edge, edge + PERIOD)
    if len(moves) != 1:
        raise WaveError(f"{what} changes {len(moves)} times in the cycle from {edge * 1e9:.4g} ns, not once")
    return crossing_after(time, values, vdd, direction, after, edge + PERIOD, what)


# -----------------------------------------------------------------------------
# Datapath stages
# -----------------------------------------------------------------------------

def dp_stages(time, waves, nominal, outputs):
    """Datapath stage delays in ns from benches/model/dp_stages.sp.

    nominal lists the source edges of the reads, and outputs maps, for each
    read, every dp_dout that must move to its direction ('rise' or 'fall').
    Each stage's figure is the longest over the reads. chain_ns is the longest
    dp_clk to dp_dout.
    """
    if len(nominal) != len(outputs) or not nominal:
        raise WaveError("every measured read needs its dp_dout directions")
    vdd = supply_level(waves)
    edges = clock_edges(time, signal(waves, "dp_clk"), vdd, nominal)
    found = {name: [] for name in ("clock", "decode", "replica", "rise", "fall", "chain")}
    for edge, moves in zip(edges, outputs):
        register = crossing_after(time, signal(waves, "xcontrol.replica"), vdd, "either", edge, edge + STAGE_LIMIT,
                                  "the replica register")
        wordline = crossing_after(time, signal(waves, "rwl_replica"), vdd, "rise", register, register + STAGE_LIMIT,
                                  "rwl_replica")
        done = crossing_after(time, signal(waves, "done"), vdd, "rise", wordline, wordline + STAGE_LIMIT, "done")
        found["clock"].append(register - edge)
        found["decode"].append(wordline - register)
        found["replica"].append(done - wordline)
        for name, direction in moves.items():
            if direction not in ("rise", "fall"):
                raise WaveError(f"{name} must rise or fall, not {direction!r}")
            output = output_arrival(time, signal(waves, name), vdd, edge, done, direction, name)
            found[direction].append(output - done)
            found["chain"].append(output - edge)
    if not found["rise"] or not found["fall"]:
        raise WaveError("the reads do not move dp_dout both ways")
    return {
        "T_DP_CLOCK_NS": max(found["clock"]) * 1e9,
        "T_DP_DECODE_NS": max(found["decode"]) * 1e9,
        "T_DP_REPLICA_NS": max(found["replica"]) * 1e9,
        "T_DP_OUTPUT_RISE_NS": max(found["rise"]) * 1e9,
        "T_DP_OUTPUT_FALL_NS": max(found["fall"]) * 1e9,
        "dp_chain_ns": max(found["chain"]) * 1e9,
    }


# -----------------------------------------------------------------------------
# Processor stages
# -----------------------------------------------------------------------------

def proc_stages(time, waves, nominal, accesses):
    """Processor stage delays in ns from benches/model/proc_stages.sp.

    accesses lists, for each nominal edge, the word line that opens and the
    value that each drawn column reads ({column: 0 or 1}, empty in a write).
    A read of 1 trips the column's blb sense inverter and raises its
    proc_dout, a read of 0 trips the bl inverter and lowers it. Each stage's
    figure is the longest over the accesses.
    """
    if len(nominal) != len(accesses) or not nominal:
        raise WaveError("every measured access needs its word line")
    vdd = supply_level(waves)
    edges = clock_edges(time, signal(waves, "proc_clk"), vdd, nominal)
    found = {name: [] for name in ("clock", "decode", "window", "sense", "rise", "fall")}
    for edge, (line, reads) in zip(edges, accesses):
        register = crossing_after(time, signal(waves, "xcontrol.replica"), vdd, "either", edge, edge + STAGE_LIMIT,
                                  "the replica register")
        wordline = signal(waves, line)
        opened = crossing_after(time, wordline, vdd, "rise", register, register + STAGE_LIMIT, line)
        closed = crossing_after(time, wordline, vdd, "fall", opened, opened + STAGE_LIMIT, line)
        found["clock"].append(register - edge)
        found["decode"].append(opened - register)
        found["window"].append(closed - opened)
        for column, value in reads.items():
            if value not in (0, 1):
                raise WaveError(f"a read value is 0 or 1, not {value!r}")
            sense_name = f"xcolumn{column}.xsense_{'blb' if value else 'bl'}_low"
            sensed = crossing_after(time, signal(waves, sense_name), vdd, "rise", opened, opened + STAGE_LIMIT,
                                    sense_name)
            direction = "rise" if value else "fall"
            output_name = f"proc_dout{column}"
            output = output_arrival(time, signal(waves, output_name), vdd, edge, sensed, direction, output_name)
            found["sense"].append(sensed - opened)
            found[direction].append(output - sensed)
    if not found["rise"] or not found["fall"]:
        raise WaveError("the reads do not move proc_dout both ways")
    return {
        "T_PROC_CLOCK_NS": max(found["clock"]) * 1e9,
        "T_PROC_DECODE_NS": max(found["decode"]) * 1e9,
        "T_PROC_WINDOW_NS": max(found["window"]) * 1e9,
        "T_PROC_SENSE_NS": max(found["sense"]) * 1e9,
        "T_PROC_OUTPUT_RISE_NS": max(found["rise"]) * 1e9,
        "T_PROC_OUTPUT_FALL_NS": max(found["fall"]) * 1e9,
    }


# -----------------------------------------------------------------------------
# Charge and standby current
# -----------------------------------------------------------------------------

def charge(time, current, start, stop):
    """The integral of current over [start, stop], end points interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(times, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def average(time, current, start, stop):
    """The mean of current over [start, stop]."""
    return charge(time, current, start, stop) / (stop - start)


def cycle_energies(time, waves, nominal, blocks, standby=None):
    """Supply energy in pJ of each cycle from its source edge in nominal.

    blocks maps each block's ammeter, a 0 V source from vdd to the block's
    supply, to the number of such blocks in the macro. standby, if given, maps
    the same ammeters to their standby current in A, which is taken off over
    each window because the model adds the macro's standby current on its own.
    """
    if not blocks:
        raise WaveError("no block to count")
    vdd = supply_level(waves)
    energies = []
    for when in nominal:
        start, stop = when - WINDOW_LEAD, when - WINDOW_LEAD + PERIOD
        total = 0.0
        for ammeter, count in blocks.items():
            drawn = charge(time, signal(waves, f"i({ammeter})"), start, stop)
            if standby is not None:
                if ammeter not in standby:
                    raise WaveError(f"no standby current for {ammeter}")
                drawn -= standby[ammeter] * (stop - start)
            total += count * drawn
        if total <= 0:
            raise WaveError(f"the cycle from {when * 1e9:.4g} ns draws no charge")
        energies.append(total * vdd * 1e12)
    return energies


def standby_currents(time, waves, ammeters, start, stop):
    """The mean current in A through each ammeter, which must be drawn, not returned."""
    found = {}
    for ammeter in ammeters:
        mean = average(time, signal(waves, f"i({ammeter})"), start, stop)
        if not mean > 0:
            raise WaveError(f"{ammeter} carries {mean:.3g} A in standby, not a drawn current")
        found[ammeter] = mean
    return found


def array_standby(time, waves, sources, cells, start, stop):
    """Standby current per bit in A of a column of cells, from the sources
    that feed its cell supply and bitlines (SPICE sources, so negative when
    they deliver)."""
    delivered = -sum(average(time, signal(waves, f"i({source})"), start, stop) for source in sources)
    if not delivered > 0:
        raise WaveError(f"the cells draw {delivered:.3g} A from {', '.join(sources)}, not a drawn current")
    return delivered / cells


# -----------------------------------------------------------------------------
# Model output
# -----------------------------------------------------------------------------

CHANGE = re.compile(r"^change (?P<cycle>-?\d+) (?P<bit>\d+) (?P<delay>-?\d+\.\d+) (?P<value>[01xz])$")
FIGURE = re.compile(r"^figure (?P<name>[a-z_]+) (?P<value>[-+]?\d+\.\d+(?:[eE][-+]?\d+)?)$")
FINISHED = "finished"


def parse_model_output(text, bits=12):
    """(changes, figures) from the model testbench's printout.

    changes lists (cycle, bit, delay in s after the cycle's dp_clk edge,
    value '0', '1', 'x' or 'z'); figures maps names to numbers. Every line
    must be one of the testbench's own, and the last must be its finish.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != FINISHED:
        raise WaveError("the model testbench did not finish")
    changes, figures = [], {}
    for line in lines[:-1]:
        if match := CHANGE.match(line):
            bit = int(match.group("bit"))
            if bit >= bits:
                raise WaveError(f"no dp_dout bit {bit}: {line!r}")
            changes.append((int(match.group("cycle")), bit, float(match.group("delay")) * 1e-9, match.group("value")))
        elif match := FIGURE.match(line):
            name, value = match.group("name"), float(match.group("value"))
            if name in figures:
                raise WaveError(f"the figure {name} is printed twice")
            if not math.isfinite(value):
                raise WaveError(f"the figure {name} is not finite")
            figures[name] = value
        else:
            raise WaveError(f"line not read in the model's printout: {line[:80]!r}")
    return changes, figures


def access_errors(model, reference, first_cycle):
    """Each dp_dout change that both the model and the transistors make, from
    first_cycle on, as (cycle, bit, model s, transistors s, error in %).

    model holds (cycle, bit, delay, value) and reference (cycle, bit,
    direction, delay). A change that one makes and the other does not, or a
    model change to a value other than the reference's, raises.
    """
    if not reference:
        raise WaveError("the transistors change no dp_dout bit")
    compared = {}
    for cycle, bit, delay, value in model:
        if cycle < first_cycle:
            continue
        if (cycle, bit) in compared:
            raise WaveError(f"the model changes dp_dout{bit} twice in cycle {cycle}")
        compared[cycle, bit] = (delay, value)
    found = []
    for cycle, bit, direction, delay in reference:
        if (cycle, bit) not in compared:
            raise WaveError(f"cycle {cycle}: the model leaves dp_dout{bit} unchanged")
        model_delay, value = compared.pop((cycle, bit))
        if value != ("1" if direction == "rise" else "0"):
            raise WaveError(f"cycle {cycle}: the model takes dp_dout{bit} to {value}, the transistors {direction}")
        if not delay > 0 or not model_delay > 0:
            raise WaveError(f"cycle {cycle}: dp_dout{bit} changes before its edge")
        found.append((cycle, bit, model_delay, delay, abs(model_delay - delay) / delay * 100))
    if compared:
        cycle, bit = min(compared)
        raise WaveError(f"cycle {cycle}: the model changes dp_dout{bit}, the transistors do not")
    return found


def access_summary(found):
    """The model bench's figures from access_errors: the largest error, the
    longest access of each side, and how many changes were compared."""
    if not found:
        raise WaveError("no dp_dout change was compared")
    return {
        "dp_access_error_pct": max(error for *_, error in found),
        "model_dp_access_ns": max(model for _, _, model, _, _ in found) * 1e9,
        "reference_dp_access_ns": max(reference for _, _, _, reference, _ in found) * 1e9,
        "compared_changes": len(found),
    }


def operation_energies(proc, dp):
    """E_* parameters in pJ from the cycle energies of the processor stage
    cycles (write, read, write, read, idle) and of the datapath reads.

    The first write loads the data registers from their power-up state, so
    only the second, which turns every bit over, stands for a write.
    """
    if len(proc) != 5 or not dp:
        raise WaveError(f"{len(proc)} processor and {len(dp)} datapath cycles, expected 5 and at least 1")
    _, read1, write, read2, idle = proc
    return {
        "E_PROC_WRITE_PJ": write,
        "E_PROC_READ_PJ": (read1 + read2) / 2,
        "E_PROC_IDLE_PJ": idle,
        "E_DP_READ_PJ": sum(dp) / len(dp),
    }


def standby_figures(blocks, counts, arrays, bits):
    """I_LEAK_NA, every block's standby current times its count, and
    I_LEAK_ARRAY_NA, the worse stored state's per-bit current times bits."""
    missing = [name for name in counts if name not in blocks]
    if missing or not arrays:
        raise WaveError(f"no standby current for {', '.join(missing) or 'the array'}")
    return {
        "I_LEAK_NA": sum(count * blocks[name] for name, count in counts.items()) * 1e9,
        "I_LEAK_ARRAY_NA": max(arrays.values()) * bits * 1e9,
    }


def params_text(params, note):
    """alyra_params.svh holding the one macro ALYRA_PARAMS."""
    words = []
    for name, value in params.items():
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise WaveError(f"{name!r} is not a model parameter name")
        if not math.isfinite(value):
            raise WaveError(f"{name} is not finite")
        text = f"{value:.6g}"
        if not re.search(r"[.e]", text):
            text += ".0"
        words.append(f".{name}({text})")
    if not words:
        raise WaveError("no parameter to write")
    return f"// alyra_params.svh    {note}\n`define ALYRA_PARAMS {', '.join(words)}\n"
