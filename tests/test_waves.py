# =============================================================================
# test_waves.py    wrdata reader and waveform measures
# =============================================================================

import numpy as np
import pytest

from alyra.waves import WaveError, crossings, first_crossing, logic_level, peak, read_wrdata, value_at


def write(path, text):
    path.write_text(text)
    return path


def test_reads_single_scale_file(tmp_path):
    file = write(tmp_path / "w.dat", " time v(a) v(xdut.b)\n 0 0.0 1.2\n 1e-9 0.6 1.2\n 2e-9 1.2 0.0\n")
    time, waves = read_wrdata(file)
    assert list(waves) == ["a", "xdut.b"]
    assert time[-1] == pytest.approx(2e-9)
    assert waves["xdut.b"][2] == 0.0


@pytest.mark.parametrize("text", [
    "",
    " 0 0.0\n 1e-9 0.5\n",
    " time v(a)\n 0 0.0\n 1e-9 zero\n",
    " time v(a)\n 0 0.0 1.0\n 1e-9 0.5 1.0\n",
    " time v(a)\n 0 0.0\n",
    " time v(a)\n 1e-9 0.0\n 0 0.5\n",
    " time v(a)\n 0 nan\n 1e-9 0.5\n",
])
def test_garbled_files_raise(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path / "w.dat", text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.dat")


def test_crossing_times_and_edges():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where(time < 2e-9, 0.0, np.where(time < 6e-9, 1.2, 0.0))
    assert first_crossing(time, values, 0.6, "rise", 0) == pytest.approx(2e-9, abs=11e-12)
    assert first_crossing(time, values, 0.6, "fall", 0) == pytest.approx(6e-9, abs=11e-12)
    assert len(crossings(time, values, 0.6, "rise")) == 1
    assert first_crossing(time, values, 0.6, "rise", 3e-9) is None


def test_linear_ramp_crossing_is_interpolated():
    time = np.array([0, 1e-9, 2e-9])
    values = np.array([0, 0, 1.2])
    assert first_crossing(time, values, 0.3, "rise", 0) == pytest.approx(1.25e-9)


def test_peak_and_sample():
    time = np.linspace(0, 1e-9, 101)
    values = np.sin(np.pi * time / 1e-9)
    assert peak(time, values, 0, 1e-9) == pytest.approx(1.0, abs=1e-3)
    assert peak(time, values, 0, 0.1e-9) == pytest.approx(np.sin(0.1 * np.pi), abs=1e-6)
    assert value_at(time, values, 0.5e-9) == pytest.approx(1.0)
    with pytest.raises(WaveError):
        value_at(time, values, 2e-9)
    with pytest.raises(WaveError):
        peak(time, values, 0.5e-9, 0.5e-9)


def test_logic_levels():
    assert logic_level(1.0, 1.2) == 1
    assert logic_level(0.2, 1.2) == 0
    assert logic_level(0.6, 1.2) is None
