# =============================================================================
# checks.py    macro bench figures from waveforms
# =============================================================================

import math

import numpy as np

from . import sequences as seq
from .waves import WaveError, crossings, first_crossing, logic_level, peak, signal, value_at

# -----------------------------------------------------------------------------
# Signal names in the benches' wrdata files
# -----------------------------------------------------------------------------

def proc_dout(bit):
    return f"proc_dout{bit}"


def dp_dout(bit):
    return f"dp_dout{bit}"


# Word lines of the block benches' periphery, and of the whole-array benches'
# core, where they are nets inside alyra_array
PERIPHERY = "xdut"
CORE = "xdut.xcore"


def wordline(row, level=PERIPHERY):
    return f"{level}.wl{row}"


def read_wordline(row, level=PERIPHERY):
    return f"{level}.rwl{row}"


def supply_level(waves):
    """The macro's supply at the end of the run."""
    level = float(signal(waves, "vdd")[-1])
    if not 0.5 < level < 2.0:
        raise WaveError(f"supply of {level:.3g} V is not a plausible vdd")
    return level


def _some(items, what):
    items = tuple(items)
    if not items:
        raise WaveError(f"no {what} to check")
    return items


def _check_length(time, cycles):
    if time[-1] < seq.sample_time(len(cycles) - 1):
        raise WaveError(f"the run ends at {time[-1]:.4g} s, before the last cycle's sample")


# -----------------------------------------------------------------------------
# Read checks
# -----------------------------------------------------------------------------

def read_errors(time, waves, cycles, bits=range(seq.WORD_BITS)):
    """Every wrong or undecided output bit at the end of each cycle, over the
    output bits listed in bits.

    Returns a list of (cycle, port, bit, expected, seen); seen is None for a
    level between 30% and 70% of vdd.
    """
    _check_length(time, cycles)
    bits = _some(bits, "output bit")
    vdd = supply_level(waves)
    errors = []
    for index, expected in enumerate(seq.expected_reads(cycles)):
        when = seq.sample_time(index)
        for port, want, name in (("proc", expected[0], proc_dout), ("dp", expected[1], dp_dout)):
            if want is None:
                continue
            for bit in bits:
                if not (want.defined >> bit) & 1:
                    continue
                seen = logic_level(value_at(time, signal(waves, name(bit)), when), vdd)
                wanted = (want.word >> bit) & 1
                if seen != wanted:
                    errors.append((index, port, bit, wanted, seen))
    return errors


def checked_bits(cycles):
    """How many output bits read_errors compares."""
    count = 0
    for proc, dp in seq.expected_reads(cycles):
        for want in (proc, dp):
            if want is not None:
                count += bin(want.defined).count("1")
    return count


# -----------------------------------------------------------------------------
# Word-line glitches
# -----------------------------------------------------------------------------

def unselected_peak(time, waves, cycles, level=PERIPHERY):
    """The highest unselected word line of either port, as a share of vdd.

    A line is unselected for a whole cycle, from its clock edge to the next,
    unless that cycle addresses it.
    """
    _check_length(time, cycles)
    vdd = supply_level(waves)
    worst = -math.inf
    for index, cycle in enumerate(cycles):
        start = seq.edge_time(index)
        stop = min(start + seq.PERIOD, time[-1])
        proc_row, dp_row = seq.selected_lines(cycle)
        for row in range(seq.WORDS):
            if row != proc_row:
                worst = max(worst, peak(time, signal(waves, wordline(row, level)), start, stop))
            if row != dp_row:
                worst = max(worst, peak(time, signal(waves, read_wordline(row, level)), start, stop))
    return worst / vdd


# -----------------------------------------------------------------------------
# Datapath access
# -----------------------------------------------------------------------------

def access_times(time, waves, cycles, first_cycle=2):
    """Clock pin to dp_dout at vdd/2, for every bit that changes, from first_cycle on.

    Returns a list of (cycle, bit, direction, seconds). A bit that should change
    and does not raises.
    """
    vdd = supply_level(waves)
    clock = signal(waves, "dp_clk")
    expected = seq.expected_reads(cycles)
    found = []
    for index in range(first_cycle, len(cycles)):
        start = seq.edge_time(index) - seq.PERIOD / 4
        edge = first_crossing(time, clock, vdd / 2, "rise", start, start + seq.PERIOD / 2)
        if edge is None:
            raise WaveError(f"cycle {index}: dp_clk does not rise")
        before, after = expected[index - 1][1], expected[index][1]
        for bit in range(seq.WORD_BITS):
            if not (before.defined >> bit) & 1 or not (after.defined >> bit) & 1:
                continue
            old, new = (before.word >> bit) & 1, (after.word >> bit) & 1
            if old == new:
                continue
            direction = "rise" if new else "fall"
            arrival = first_crossing(time, signal(waves, dp_dout(bit)), vdd / 2, direction, edge, edge + seq.PERIOD)
            if arrival is None:
                raise WaveError(f"cycle {index}: dp_dout{bit} does not {direction}")
            found.append((index, bit, direction, arrival - edge))
    if not found:
        raise WaveError("no dp_dout bit changes, so no access time")
    return found


def pulse_widths(time, values, level):
    """Widths of the high pulses of values at level."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return np.array(widths)


# -----------------------------------------------------------------------------
# Control order
# -----------------------------------------------------------------------------

def precharge_gaps(time, waves, cycles, line, row_of, precharge):
    """Per cycle, the time from the selected word line falling below 10% of vdd to
    precharge turning on (its gate falling below 90% of vdd).

    line(row) names a word line, row_of(cycle) gives the selected row or None.
    """
    vdd = supply_level(waves)
    gate = signal(waves, precharge)
    gaps = []
    for index, cycle in enumerate(cycles):
        row = row_of(cycle)
        if row is None:
            continue
        start = seq.edge_time(index)
        stop = start + seq.PERIOD
        falls = crossings(time, signal(waves, line(row)), 0.1 * vdd, "fall")
        falls = falls[(falls > start) & (falls < stop)]
        if not len(falls):
            raise WaveError(f"cycle {index}: {line(row)} never falls below 10% of vdd")
        low = falls[-1]
        ons = crossings(time, gate, 0.9 * vdd, "fall")
        ons = ons[(ons > start) & (ons < stop)]
        if not len(ons):
            raise WaveError(f"cycle {index}: {precharge} never turns precharge on")
        gaps.append(ons[-1] - low)
    if not gaps:
        raise WaveError("no cycle selects a word line")
    return np.array(gaps)


def capture_to_precharge(time, waves, cycles):
    """Shortest time from capture falling to pre_d_b turning precharge on
    (falling below 90% of vdd) within one cycle.
    """
    vdd = supply_level(waves)
    falls = crossings(time, signal(waves, "xdut.capture"), vdd / 2, "fall")
    ons = crossings(time, signal(waves, "xdut.pre_d_b"), 0.9 * vdd, "fall")
    gaps = []
    for index in range(len(cycles)):
        start = seq.edge_time(index)
        closing = falls[(falls > start) & (falls < start + seq.PERIOD)]
        opening = ons[(ons > start) & (ons < start + seq.PERIOD)]
        if len(closing) and len(opening):
            gaps.append(opening[-1] - closing[-1])
    if not gaps:
        raise WaveError("capture never closes before precharge in any cycle")
    return min(gaps)


def output_changes(time, waves, cycles, bits=range(seq.WORD_BITS)):
    """The most crossings of vdd/2 by one output bit within one cycle, over the
    output bits listed in bits.
    """
    bits = _some(bits, "output bit")
    vdd = supply_level(waves)
    most = 0
    for name in [proc_dout(bit) for bit in bits] + [dp_dout(bit) for bit in bits]:
        values = signal(waves, name)
        every = np.sort(np.concatenate([crossings(time, values, vdd / 2, "rise"), crossings(time, values, vdd / 2, "fall")]))
        for index in range(1, len(cycles)):
            start = seq.edge_time(index)
            most = max(most, int(np.count_nonzero((every >= start) & (every < start + seq.PERIOD))))
    return most


def read_after_write_droop(time, waves, cycles, columns=range(seq.WORD_BITS)):
    """In each processor read that follows a write of another word, vdd minus the
    lowest bl or blb of the listed columns between the clock edge and the word
    line reaching 10% of vdd. Returns the largest, in volts.
    """
    columns = _some(columns, "column")
    vdd = supply_level(waves)
    worst = None
    for index in range(1, len(cycles)):
        cycle, before = cycles[index], cycles[index - 1]
        if not (cycle.proc_read and before.proc_write):
            continue
        start = seq.edge_time(index)
        rise = first_crossing(time, signal(waves, wordline(cycle.proc_addr)), 0.1 * vdd, "rise", start, start + seq.PERIOD)
        if rise is None:
            raise WaveError(f"cycle {index}: {wordline(cycle.proc_addr)} never rises")
        lowest = min(_lowest(time, signal(waves, f"xdut.xcolumn{column}.{side}"), start, rise)
                     for column in columns for side in ("bl", "blb"))
        droop = vdd - lowest
        worst = droop if worst is None else max(worst, droop)
    if worst is None:
        raise WaveError("no processor read follows a write")
    return worst


def _lowest(time, values, start, stop):
    return -peak(time, -values, start, stop)
