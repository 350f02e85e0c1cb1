# =============================================================================
# kit_inputs.py    macro inputs launched by kit registers
# =============================================================================
"""Usage: python3 -m alyra.kit_inputs RUN_FOLDER
          python3 -m alyra.kit_inputs --stimulus

The first form reads RUN_FOLDER/waves.dat, written by benches/kit_inputs.sp,
and prints 'name = number' lines. The second writes the bench's register
inputs to benches/stimulus/kit_inputs_stimulus.sp. Any unreadable input
exits non-zero.
"""

import sys
from pathlib import Path

import numpy as np

from . import checks
from . import sequences as seq
from .waves import WaveError, crossings, print_figures, read_wrdata, signal

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "stimulus" / "kit_inputs_stimulus.sp"

PROC_PINS = (["proc_en", "proc_we"] + [f"proc_addr{bit}" for bit in range(4)]
             + [f"proc_din{bit}" for bit in range(seq.WORD_BITS)])
DP_PINS = [f"dp_addr{bit}" for bit in range(4)]


def cycles():
    """Eight cycles from an idle start: distinct words on rows whose addresses
    differ in most bits, each write followed by a cycle whose data and
    direction differ from the write's, read back on both ports.
    """
    return [
        seq.Cycle(0, 0, 0, 0, 0),
        seq.write(5, 0xA5C, 0),
        seq.write(10, 0x5A3, 5),
        seq.read(5, 10, din=0xA5C),
        seq.write(6, 0x3C9, 5),
        seq.read(10, 6, din=0xC36),
        seq.write(9, 0x6B4, 10),
        seq.Cycle(0, 0, 6, 0x94B, 9),
    ]


def stimulus(sequence):
    """Register inputs stim_<pin> for benches/kit_inputs.sp.

    A register takes at edge n what the macro samples at edge n + 1, so its
    input leads the sequence by one cycle. The first cycle is the registers'
    reset state, so it must hold every input low.
    """
    first = sequence[0]
    if any((first.proc_en, first.proc_we, first.proc_addr, first.proc_din, first.dp_addr)):
        raise ValueError("the first cycle is the registers' reset state, so every input must be 0")
    text = seq.stimulus("kit_inputs", sequence[1:] + sequence[-1:])
    lines = text.split("\n")
    lines[1] = "* kit_inputs_stimulus.sp    written by alyra.kit_inputs, do not edit"
    for pin in PROC_PINS + DP_PINS:
        lines = [line.replace(f"v_{pin} src_{pin} ", f"v_{pin} stim_{pin} ") for line in lines]
    return "\n".join(lines)


def launches(time, waves, sequence):
    """Clock pin to input pin at vdd/2 for every input that moves, in s.

    Every input must move within the first half of the cycle after its port's
    edge, as a register's output does.
    """
    vdd = checks.supply_level(waves)
    found = []
    for clock, pins in (("proc_clk", PROC_PINS), ("dp_clk", DP_PINS)):
        edges = crossings(time, signal(waves, clock), vdd / 2, "rise")
        if len(edges) < len(sequence):
            raise WaveError(f"{clock} rises {len(edges)} times, fewer than {len(sequence)} cycles")
        for pin in pins:
            values = signal(waves, pin)
            moves = np.sort(np.concatenate([crossings(time, values, vdd / 2, way) for way in ("rise", "fall")]))
            for move in moves:
                before = edges[edges <= move]
                if not len(before) or move - before[-1] > seq.PERIOD / 2:
                    raise WaveError(f"{pin} moves at {move * 1e9:.4g} ns, not within half a cycle after a {clock} edge")
                found.append(float(move - before[-1]))
    if not found:
        raise WaveError("no input moves")
    return found


def figures(time, waves, sequence):
    errors = checks.read_errors(time, waves, sequence)
    for index, port, bit, wanted, seen in errors[:20]:
        print(f"* miss: cycle {index} {port}_dout{bit} expected {wanted} read {'X' if seen is None else seen}")
    found = launches(time, waves, sequence)
    return {
        "bit_errors": len(errors),
        "checked_bits": checks.checked_bits(sequence),
        "input_launch_min_ns": min(found) * 1e9,
        "input_launch_max_ns": max(found) * 1e9,
    }


def main(argv):
    if argv == ["--stimulus"]:
        STIMULUS.write_text(stimulus(cycles()))
        return 0
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        time, waves = read_wrdata(Path(argv[0]) / "waves.dat")
        result = figures(time, waves, cycles())
    except WaveError as error:
        print(f"error: kit_inputs: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
