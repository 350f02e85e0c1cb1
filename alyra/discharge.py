# =============================================================================
# discharge.py    sense-current discharge model of the bit cell
# =============================================================================
# After the colour palette thesis, section 5.6: one Shichman-Hodges transistor
# (W/L)EFF, gate at VDD, takes C_load from VDD to VDD/2.

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import columns


@dataclass(frozen=True)
class Device:
    """Shichman-Hodges parameters of one transistor type."""

    k_prime: float   # A/V^2, mu Cox
    v_t: float       # V

    # The thesis names gamma the back-gate coefficient, but T_sat uses it as
    # (1 + gamma v) on the drain voltage, so it is fitted as that slope.
    gamma: float     # 1/V


# -----------------------------------------------------------------------------
# Discharge time
# -----------------------------------------------------------------------------

def _overdrive(v_dd, v_gs, v_t):
    overdrive = v_gs - v_t
    if overdrive <= v_dd / 2:
        raise ValueError(f"overdrive {overdrive:.3f} V leaves the device saturated below VDD/2")
    return overdrive


def _sat_integral(v_dd, overdrive, gamma):
    """ln[(1 + gamma VDD) / (1 + gamma (VGS - VT))] / gamma, and its limit at gamma = 0."""
    if gamma == 0:
        return v_dd - overdrive
    return np.log((1 + gamma * v_dd) / (1 + gamma * overdrive)) / gamma


def t_sat(beta, c_load, v_dd, v_gs, v_t, gamma):
    """Time from VDD down to VGS - VT, in saturation."""
    overdrive = _overdrive(v_dd, v_gs, v_t)
    return _sat_integral(v_dd, overdrive, gamma) / (beta / (2 * c_load) * overdrive ** 2)


def t_triode(beta, c_load, v_dd, v_gs, v_t):
    """Time from VGS - VT down to VDD/2, in the triode region."""
    overdrive = _overdrive(v_dd, v_gs, v_t)
    return c_load / (beta * overdrive) * np.log((2 * overdrive - v_dd / 2) / (v_dd / 2))


def t_total(beta, c_load, v_dd, v_gs, v_t, gamma):
    return t_sat(beta, c_load, v_dd, v_gs, v_t, gamma) + t_triode(beta, c_load, v_dd, v_gs, v_t)


# -----------------------------------------------------------------------------
# Equivalent and nominal W/L
# -----------------------------------------------------------------------------

def w_over_l_eff(time, c_load, device, v_dd, v_gs=None):
    """(W/L)EFF of the one transistor that discharges c_load in the simulated time.

    The thesis prints + VDD/2 in the triode logarithm here; the form below is
    the one that follows from its own T_triode.
    """
    v_gs = v_dd if v_gs is None else v_gs
    overdrive = _overdrive(v_dd, v_gs, device.v_t)
    triode = np.log((2 * overdrive - v_dd / 2) / (v_dd / 2)) / overdrive
    saturation = 2 * _sat_integral(v_dd, overdrive, device.gamma) / overdrive ** 2
    return c_load / (time * device.k_prime) * (triode + saturation)


def w_over_l_nom(pull_down, access):
    """(W/L)NOM, the pull-down and access gate in series."""
    return pull_down * access / (pull_down + access)


# -----------------------------------------------------------------------------
# Parameter fit
# -----------------------------------------------------------------------------

def drain_current(device, w_over_l, v_gs, v_ds):
    """Shichman-Hodges drain current, with gamma on the saturated branch only."""
    v_gs, v_ds = np.broadcast_arrays(np.asarray(v_gs, float), np.asarray(v_ds, float))
    overdrive = np.maximum(v_gs - device.v_t, 0.0)
    beta = device.k_prime * w_over_l
    saturated = v_ds >= overdrive
    return np.where(saturated,
                    beta / 2 * overdrive ** 2 * (1 + device.gamma * v_ds),
                    beta * (overdrive * v_ds - v_ds ** 2 / 2))


def fit_device(w_over_l, v_gs, v_ds, current, thresholds=np.arange(0.15, 0.70, 0.001)):
    """Least-squares K', VT and gamma for measured (v_gs, v_ds, current) points.

    For each trial VT the current is linear in K' and K' gamma, so those two
    come from a linear solve and VT from the smallest relative residual.
    Returns the device and its rms relative error.
    """
    v_gs, v_ds, current = (np.asarray(values, float) for values in (v_gs, v_ds, current))
    if not (v_gs.shape == v_ds.shape == current.shape) or v_gs.size < 5:
        raise ValueError("fit_device takes equal arrays of at least 5 points")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise ValueError("fit_device takes positive, finite currents")

    best = None
    for v_t in thresholds:
        overdrive = v_gs - v_t
        if np.any(overdrive <= 0):
            continue
        saturated = v_ds >= overdrive
        basis_k = np.where(saturated, overdrive ** 2 / 2, overdrive * v_ds - v_ds ** 2 / 2) * w_over_l
        basis_gamma = np.where(saturated, overdrive ** 2 / 2 * v_ds, 0.0) * w_over_l
        matrix = np.column_stack([basis_k, basis_gamma]) / current[:, None]
        (k_prime, k_gamma), *_ = np.linalg.lstsq(matrix, np.ones_like(current), rcond=None)
        error = np.sqrt(np.mean((matrix @ [k_prime, k_gamma] - 1) ** 2))
        if k_prime > 0 and (best is None or error < best[1]):
            best = Device(k_prime, v_t, k_gamma / k_prime), error
    if best is None:
        raise ValueError("no threshold in the search range fits")
    return best


def threshold(v_gs, current):
    """VT by extrapolating sqrt(I) from its steepest point on a saturated transfer curve."""
    v_gs, current = np.asarray(v_gs, float), np.asarray(current, float)
    if v_gs.shape != current.shape or v_gs.size < 5 or np.any(np.diff(v_gs) <= 0):
        raise ValueError("threshold takes a rising sweep of at least 5 points")
    root = np.sqrt(np.maximum(current, 0.0))
    slope = np.gradient(root, v_gs)
    steepest = np.argmax(slope)
    if slope[steepest] <= 0:
        raise ValueError("the transfer curve never rises")
    return v_gs[steepest] - root[steepest] / slope[steepest]


def read_device_curve(path):
    """(v_gs, v_ds, drain current) from a wrdata file with vector names."""
    v_gs, v_ds, current = columns(path, ["v(g)", "v(d)", "i(vdrain)"], minimum_rows=5)
    # the drain source delivers the current, so ngspice reports it negative
    return v_gs, v_ds, -current
