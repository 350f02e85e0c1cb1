# =============================================================================
# synthetic.py    ideal macro waveforms for the measurement tests
# =============================================================================

import numpy as np

from alyra import checks
from alyra import sequences as seq

STEP = 10e-12
OUTPUT_DELAY = 2e-9
WL_RISE = 1e-9
WL_FALL = 3e-9
RAMP = 50e-12


def ramp(time, start, old, new):
    """old before start, new after start + RAMP, straight in between."""
    share = np.clip((time - start) / RAMP, 0, 1)
    return old + (new - old) * share


def ideal(cycles, vdd=1.2, access=None, hierarchy=checks.PERIPHERY):
    """(time, waves) of a macro that does exactly what sequences expects.

    access(cycle, bit) may give a datapath output delay of its own. The word
    lines are named inside hierarchy.
    """
    end = seq.edge_time(len(cycles)) + 1e-9
    time = np.arange(0, end + STEP / 2, STEP)
    waves = {"vdd": np.full_like(time, vdd)}

    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        clock = np.maximum(clock, ramp(time, seq.edge_time(index), 0, vdd) - ramp(time, seq.edge_time(index) + seq.PERIOD / 2, 0, vdd))
    waves["dp_clk"] = waves["proc_clk"] = clock

    expected = seq.expected_reads(cycles)
    for port in ("proc", "dp"):
        for bit in range(seq.WORD_BITS):
            values = np.zeros_like(time)
            level = 0
            for index, pair in enumerate(expected):
                want = pair[0] if port == "proc" else pair[1]
                if want is None or not (want.defined >> bit) & 1:
                    continue
                new = (want.word >> bit) & 1
                if new != level:
                    delay = access(index, bit) if access and port == "dp" else OUTPUT_DELAY
                    values = values + ramp(time, seq.edge_time(index) + delay, 0, (new - level) * vdd)
                    level = new
            waves[f"{port}_dout{bit}"] = values

    for row in range(seq.WORDS):
        for name, pick in ((checks.wordline(row, hierarchy), 0), (checks.read_wordline(row, hierarchy), 1)):
            values = np.zeros_like(time)
            for index, cycle in enumerate(cycles):
                if seq.selected_lines(cycle)[pick] == row:
                    start = seq.edge_time(index)
                    values = values + ramp(time, start + WL_RISE, 0, vdd) - ramp(time, start + WL_FALL, 0, vdd)
            waves[name] = values

    # control and bitlines
    for name, rise, fall in (("xdut.pre_p_b", 0.2e-9, WL_FALL + 0.6e-9), ("xdut.pre_d_b", 0.2e-9, WL_FALL + 0.6e-9),
                             ("xdut.denable", 0.8e-9, WL_FALL - 0.2e-9), ("xdut.capture", 2.2e-9, 2.6e-9)):
        values = np.zeros_like(time)
        for index in range(len(cycles)):
            start = seq.edge_time(index)
            values = values + ramp(time, start + rise, 0, vdd) - ramp(time, start + fall, 0, vdd)
        waves[name] = values
    for column in range(seq.WORD_BITS):
        for side in ("bl", "blb"):
            waves[f"xdut.xcolumn{column}.{side}"] = np.full_like(time, vdd)
    return time, waves


def write_wrdata(path, time, waves):
    names = list(waves)
    header = " time " + " ".join(f"v({name})" for name in names)
    table = np.column_stack([time] + [waves[name] for name in names])
    np.savetxt(path, table, fmt="%.7e", header=header, comments="")
