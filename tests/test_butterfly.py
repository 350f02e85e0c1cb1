# =============================================================================
# test_butterfly.py    noise margin from butterfly curves
# =============================================================================

import numpy as np
import pytest

from alyra import butterfly

VDD = 1.0
STEP = 0.001


# -----------------------------------------------------------------------------
# Synthetic cells
# -----------------------------------------------------------------------------

def ideal_curves(trip_q, trip_qb):
    """Butterfly of two ideal inverters: qb falls at q = trip_q, q falls at qb = trip_qb.

    The q low lobe is the rectangle [0, trip_q] x [trip_qb, VDD] and the q high
    lobe is [trip_q, VDD] x [0, trip_qb], so each square is the shorter side.
    """
    sweep = np.arange(0.0, VDD + STEP / 2, STEP)
    forced_q = (sweep, np.where(sweep < trip_q, VDD, 0.0))
    forced_qb = (np.where(sweep < trip_qb, VDD, 0.0), sweep)
    return forced_q, forced_qb


def write_curve(path, q, qb, header=f" v-sweep {butterfly.Q} {butterfly.QB}"):
    rows = [f" {sweep:.10e} {a:.10e} {b:.10e}" for sweep, a, b in zip(q, q, qb)]
    path.write_text("\n".join([header, *rows]) + "\n")


def write_folder(folder, trip_q, trip_qb):
    forced_q, forced_qb = ideal_curves(trip_q, trip_qb)
    write_curve(folder / butterfly.CURVE_FILES[0], *forced_q)
    write_curve(folder / butterfly.CURVE_FILES[1], *forced_qb)


# -----------------------------------------------------------------------------
# Known squares
# -----------------------------------------------------------------------------

def test_q_high_lobe_smaller():
    q_low, q_high = butterfly.lobes(*ideal_curves(0.7, 0.4))
    assert q_low == pytest.approx(0.6, abs=2e-3)
    assert q_high == pytest.approx(0.3, abs=2e-3)


def test_q_low_lobe_smaller():
    q_low, q_high = butterfly.lobes(*ideal_curves(0.3, 0.6))
    assert q_low == pytest.approx(0.3, abs=2e-3)
    assert q_high == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("trips", [(0.7, 0.4), (0.3, 0.6)])
def test_margin_is_smaller_lobe(tmp_path, trips):
    write_folder(tmp_path, *trips)
    snm, both = butterfly.noise_margin(tmp_path)
    assert snm == pytest.approx(0.3, abs=2e-3)
    assert sorted(both) == pytest.approx([0.3, 0.6], abs=2e-3)


def test_main_prints_millivolts(tmp_path, capsys):
    write_folder(tmp_path, 0.45, 0.5)
    butterfly.main(["butterfly", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["snm_mv"]) == pytest.approx(450, abs=2)


def test_closed_lobe_is_not_positive():
    # qb stays high until q passes the rail, so only the q low lobe is left
    sweep = np.arange(0.0, VDD + STEP / 2, STEP)
    forced_q = (sweep, VDD - 0.2 * sweep)
    forced_qb = (np.where(sweep < 0.5, VDD, 0.0), sweep)
    q_low, q_high = butterfly.lobes(forced_q, forced_qb)
    assert q_low > 0.3
    assert q_high <= 0.0


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    write_folder(tmp_path, 0.5, 0.5)
    (tmp_path / butterfly.CURVE_FILES[1]).unlink()
    with pytest.raises(FileNotFoundError):
        butterfly.noise_margin(tmp_path)


def test_garbled_number_raises(tmp_path):
    write_folder(tmp_path, 0.5, 0.5)
    path = tmp_path / butterfly.CURVE_FILES[0]
    lines = path.read_text().split("\n")
    fields = lines[300].split()
    lines[300] = " ".join([fields[0], fields[1][:6] + "x", fields[2]])
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        butterfly.noise_margin(tmp_path)


def test_wrong_header_raises(tmp_path):
    forced_q, _ = ideal_curves(0.5, 0.5)
    path = tmp_path / "curve.txt"
    write_curve(path, *forced_q, header=" v-sweep v(q) v(qb)")
    with pytest.raises(ValueError):
        butterfly.read_curve(path)


def test_truncated_file_raises(tmp_path):
    write_folder(tmp_path, 0.5, 0.5)
    path = tmp_path / butterfly.CURVE_FILES[1]
    path.write_text(path.read_text()[:80])
    with pytest.raises(ValueError):
        butterfly.noise_margin(tmp_path)
