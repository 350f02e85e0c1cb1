# =============================================================================
# butterfly.py    static noise margin of a cell butterfly
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .waves import columns

CURVE_FILES = ("butterfly_q.txt", "butterfly_qb.txt")
Q, QB = "v(xdut.q)", "v(xdut.qb)"
GRID_POINTS = 4001
ROOT2 = np.sqrt(2.0)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_curve(path):
    """q and qb from a wrdata file written with wr_singlescale and wr_vecnames."""
    return tuple(columns(path, [Q, QB], minimum_rows=10))


# -----------------------------------------------------------------------------
# Lobes
# -----------------------------------------------------------------------------

def _rotated(q, qb):
    """The curve in the frame turned by 45 degrees, sorted by v, as u(v)."""
    u = (q + qb) / ROOT2
    v = (qb - q) / ROOT2
    order = np.argsort(v)
    if np.any(np.diff(v[order]) <= 0):
        raise ValueError("a transfer curve that is not monotonic")
    return v[order], u[order]


def squares(forced_q, forced_qb):
    """Largest square in each lobe as (q, qb, side) in volts, (q, qb) being its
    corner nearest the origin: (q low lobe, q high lobe).

    forced_q holds (q, qb) with q swept, forced_qb the same with qb swept. A
    lobe that has closed gives the gap between the curves as a negative side.
    """
    v_a, u_a = _rotated(*forced_q)
    v_b, u_b = _rotated(*forced_qb)
    low, high = max(v_a[0], v_b[0]), min(v_a[-1], v_b[-1])
    if high <= low:
        raise ValueError("the two curves share no range")

    # diagonal of the square along (1, 1) at each v
    v = np.linspace(low, high, GRID_POINTS)
    upper_a, upper_b = np.interp(v, v_a, u_a), np.interp(v, v_b, u_b)
    gap = upper_a - upper_b

    # The lobes meet at the metastable crossing, taken as the crossing nearest
    # the line q = qb. Past each stable point the gap changes sign again, so
    # each lobe is only searched on its own side of that crossing.
    change = np.nonzero((gap[:-1] == 0) | (gap[:-1] * gap[1:] < 0))[0]
    crossings = v[change] - gap[change] * (v[change + 1] - v[change]) / np.where(
        gap[change + 1] == gap[change], 1.0, gap[change + 1] - gap[change])
    middle = crossings[np.argmin(np.abs(crossings))] if len(crossings) else 0.0

    found = []
    for side, sign in ((v >= middle, 1.0), (v <= middle, -1.0)):
        index = np.flatnonzero(side)[np.argmax(sign * gap[side])]
        corner = min(upper_a[index], upper_b[index])
        found.append(((corner - v[index]) / ROOT2, (corner + v[index]) / ROOT2, sign * gap[index] / ROOT2))
    return tuple(found)


def lobes(forced_q, forced_qb):
    """Side of the largest square in each lobe, in volts: (q low lobe, q high lobe)."""
    (_, _, q_low), (_, _, q_high) = squares(forced_q, forced_qb)
    return q_low, q_high


def noise_margin(folder):
    """Smaller lobe of the butterfly in a run folder, in volts, and both lobes."""
    forced_q = read_curve(Path(folder, CURVE_FILES[0]))
    forced_qb = read_curve(Path(folder, CURVE_FILES[1]))
    both = lobes(forced_q, forced_qb)
    return min(both), both


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("usage: python3 -m alyra.butterfly FOLDER")
    snm, (q_low, q_high) = noise_margin(folder)
    print(f"snm_mv = {1e3 * snm:.2f}")
    print(f"lobe_q0_mv = {1e3 * q_low:.2f}")
    print(f"lobe_q1_mv = {1e3 * q_high:.2f}")


if __name__ == "__main__":
    main(sys.argv)
