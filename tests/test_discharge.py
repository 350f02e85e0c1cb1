# =============================================================================
# test_discharge.py    sense-current discharge model and device fit
# =============================================================================

import numpy as np
import pytest

from alyra import discharge
from alyra.discharge import Device

VDD = 1.2
C_LOAD = 10e-15


def integrate(beta, v_t, gamma, start, stop, steps=200000):
    """Time for C dv/dt = -I(v) from start down to stop, by midpoint steps in v."""
    overdrive = VDD - v_t
    volts = np.linspace(start, stop, steps + 1)
    middle = (volts[:-1] + volts[1:]) / 2
    current = np.where(middle >= overdrive,
                       beta / 2 * overdrive ** 2 * (1 + gamma * middle),
                       beta * (overdrive * middle - middle ** 2 / 2))
    return float(np.sum(C_LOAD * (start - stop) / steps / current))


# -----------------------------------------------------------------------------
# Discharge time
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gamma", [0.0, 0.08, 0.3])
def test_phases_match_integration(gamma):
    beta, v_t = 300e-6, 0.4
    overdrive = VDD - v_t
    saturated = discharge.t_sat(beta, C_LOAD, VDD, VDD, v_t, gamma)
    triode = discharge.t_triode(beta, C_LOAD, VDD, VDD, v_t)
    assert saturated == pytest.approx(integrate(beta, v_t, gamma, VDD, overdrive), rel=1e-4)
    assert triode == pytest.approx(integrate(beta, v_t, gamma, overdrive, VDD / 2), rel=1e-4)
    total = discharge.t_total(beta, C_LOAD, VDD, VDD, v_t, gamma)
    assert total == pytest.approx(integrate(beta, v_t, gamma, VDD, VDD / 2), rel=1e-4)


def test_gamma_limit_is_continuous():
    near = discharge.t_sat(300e-6, C_LOAD, VDD, VDD, 0.4, 1e-9)
    assert discharge.t_sat(300e-6, C_LOAD, VDD, VDD, 0.4, 0.0) == pytest.approx(near, rel=1e-6)


def test_saturated_discharge_is_refused():
    with pytest.raises(ValueError):
        discharge.t_total(300e-6, C_LOAD, VDD, VDD, 0.65, 0.1)


# -----------------------------------------------------------------------------
# Equivalent and nominal W/L
# -----------------------------------------------------------------------------

def test_w_over_l_eff_known_value():
    # overdrive 0.8 V, gamma 0: ln(1.0/0.6)/0.8 + 2 (0.4)/0.64 = 1.8885, and
    # C/(T K') = 1 for 10 fF, 100 ps and 100 uA/V2
    device = Device(100e-6, 0.4, 0.0)
    assert discharge.w_over_l_eff(100e-12, C_LOAD, device, VDD) == pytest.approx(1.8885, rel=1e-4)


@pytest.mark.parametrize("w_over_l", [0.8, 2.5, 6.0])
def test_w_over_l_eff_inverts_t_total(w_over_l):
    device = Device(155e-6, 0.44, 0.075)
    time = discharge.t_total(device.k_prime * w_over_l, C_LOAD, VDD, VDD, device.v_t, device.gamma)
    assert discharge.w_over_l_eff(time, C_LOAD, device, VDD) == pytest.approx(w_over_l, rel=1e-9)


def test_slower_read_gives_smaller_w_over_l():
    device = Device(155e-6, 0.44, 0.075)
    fast = discharge.w_over_l_eff(100e-12, C_LOAD, device, VDD)
    assert discharge.w_over_l_eff(200e-12, C_LOAD, device, VDD) == pytest.approx(fast / 2)


def test_w_over_l_nom():
    assert discharge.w_over_l_nom(3.0, 3.0) == pytest.approx(1.5)
    assert discharge.w_over_l_nom(0.4 / 0.13, 0.2 / 0.13) == pytest.approx(1.02564, rel=1e-5)
    assert discharge.w_over_l_nom(1.0, 4.0) == discharge.w_over_l_nom(4.0, 1.0)


# -----------------------------------------------------------------------------
# Device fit
# -----------------------------------------------------------------------------

TRUE = Device(150e-6, 0.42, 0.08)
W_OVER_L = 0.3 / 0.13


def synthetic_curves():
    v_ds = np.arange(0.01, VDD + 1e-9, 0.01)
    output = (np.full_like(v_ds, VDD), v_ds)
    v_gs = np.arange(0.5, VDD + 1e-9, 0.01)
    transfer = (v_gs, np.full_like(v_gs, VDD))
    v_gs, v_ds = (np.concatenate(pair) for pair in zip(output, transfer))
    return v_gs, v_ds, discharge.drain_current(TRUE, W_OVER_L, v_gs, v_ds)


def test_fit_recovers_parameters():
    device, error = discharge.fit_device(W_OVER_L, *synthetic_curves())
    assert device.k_prime == pytest.approx(TRUE.k_prime, rel=1e-3)
    assert device.v_t == pytest.approx(TRUE.v_t, abs=1.5e-3)
    assert device.gamma == pytest.approx(TRUE.gamma, rel=2e-2)
    assert error < 1e-2


def test_threshold_of_square_law():
    v_gs = np.arange(0.3, VDD + 1e-9, 0.01)
    current = discharge.drain_current(Device(150e-6, 0.42, 0.0), W_OVER_L, v_gs, VDD)
    assert discharge.threshold(v_gs, current) == pytest.approx(0.42, abs=1e-3)


def test_fit_refuses_bad_currents():
    v_gs, v_ds, current = synthetic_curves()
    with pytest.raises(ValueError):
        discharge.fit_device(W_OVER_L, v_gs, v_ds, -current)
    with pytest.raises(ValueError):
        discharge.fit_device(W_OVER_L, v_gs, v_ds[:-1], current)


# -----------------------------------------------------------------------------
# ngspice curve files
# -----------------------------------------------------------------------------

def write_curve(path, rows, header=" v-sweep v(g) v(d) i(vdrain)"):
    path.write_text("\n".join([header, *(" ".join(f"{value:.10e}" for value in row) for row in rows)]) + "\n")


def test_read_device_curve_turns_sign(tmp_path):
    rows = [(v, VDD, v, -1e-4 * v) for v in np.linspace(0.1, 1.2, 12)]
    write_curve(tmp_path / "curve.txt", rows)
    v_gs, v_ds, current = discharge.read_device_curve(tmp_path / "curve.txt")
    assert np.all(v_gs == VDD)
    assert v_ds[-1] == pytest.approx(1.2)
    assert current[-1] == pytest.approx(1.2e-4)


def test_read_device_curve_refuses_bad_files(tmp_path):
    rows = [(v, VDD, v, -1e-4 * v) for v in np.linspace(0.1, 1.2, 12)]
    with pytest.raises(FileNotFoundError):
        discharge.read_device_curve(tmp_path / "absent.txt")

    write_curve(tmp_path / "header.txt", rows, header=" v-sweep v(g) v(d) i(vdd)")
    with pytest.raises(ValueError):
        discharge.read_device_curve(tmp_path / "header.txt")

    write_curve(tmp_path / "garbled.txt", rows)
    text = (tmp_path / "garbled.txt").read_text().replace("e-05", "e-0?", 1)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(ValueError):
        discharge.read_device_curve(tmp_path / "garbled.txt")
