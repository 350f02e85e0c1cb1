# =============================================================================
# bench.py    figures of the macro benches, printed for signoff
# =============================================================================
"""Usage: python3 -m alyra.bench BENCH RUN_FOLDER

Reads RUN_FOLDER/waves.dat, written by the bench's wrdata, and prints
'name = number' lines. Any unreadable input exits non-zero.
"""

import sys
from pathlib import Path

import numpy as np

from . import checks
from . import sequences as seq
from .waves import WaveError, print_figures, read_wrdata, signal


def pattern(time, waves, cycles):
    errors = checks.read_errors(time, waves, cycles)
    for index, port, bit, wanted, seen in errors[:20]:
        print(f"* miss: cycle {index} {port}_dout{bit} expected {wanted} read {'X' if seen is None else seen}")
    return {
        "bit_errors": len(errors),
        "checked_bits": checks.checked_bits(cycles),
        "unselected_wl_peak": checks.unselected_peak(time, waves, cycles, checks.CORE),
    }


def access(time, waves, cycles):
    errors = checks.read_errors(time, waves, cycles)
    found = checks.access_times(time, waves, cycles)
    vdd = checks.supply_level(waves)
    windows = checks.pulse_widths(time, signal(waves, "xdut.denable"), vdd / 2)
    if not len(windows):
        raise WaveError("the datapath window never opens")
    gaps = checks.precharge_gaps(time, waves, cycles, lambda row: checks.read_wordline(row, checks.CORE),
                                 lambda cycle: cycle.dp_addr, "xdut.pre_d_b")
    return {
        "dp_access_ns": max(delay for *_, delay in found) * 1e9,
        "dp_access_fastest_ns": min(delay for *_, delay in found) * 1e9,
        "read_errors": len(errors),
        "window_ns": float(np.max(windows)) * 1e9,
        "capture_to_precharge_ns": checks.capture_to_precharge(time, waves, cycles) * 1e9,
        "rwl_low_to_precharge_ns": float(np.min(gaps)) * 1e9,
    }


def decoder(time, waves, cycles):
    return {"unselected_wl_peak": checks.unselected_peak(time, waves, cycles)}


# The order bench draws column 0 only and lumps the others.
ORDER_BITS = (0,)


def order(time, waves, cycles):
    proc = checks.precharge_gaps(time, waves, cycles, checks.wordline,
                                 lambda cycle: cycle.proc_addr if cycle.proc_en else None, "xdut.pre_p_b")
    dp = checks.precharge_gaps(time, waves, cycles, checks.read_wordline, lambda cycle: cycle.dp_addr, "xdut.pre_d_b")
    return {
        "wl_low_to_precharge_ns": float(min(np.min(proc), np.min(dp))) * 1e9,
        "output_changes": checks.output_changes(time, waves, cycles, ORDER_BITS),
        "bitline_droop_mv": checks.read_after_write_droop(time, waves, cycles, ORDER_BITS) * 1e3,
        "read_errors": len(checks.read_errors(time, waves, cycles, ORDER_BITS)),
    }


FIGURES = {"pattern": pattern, "access": access, "decoder": decoder, "order": order}


def main(argv):
    if len(argv) != 2 or argv[0] not in FIGURES:
        print(__doc__, file=sys.stderr)
        return 2
    name, folder = argv
    try:
        time, waves = read_wrdata(Path(folder) / "waves.dat")
        figures = FIGURES[name](time, waves, seq.SEQUENCES[name]())
    except WaveError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
