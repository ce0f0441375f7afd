"""Two-port figures from S-parameters: band gain, match, and Rollett stability."""

import numpy as np

from .readers import MeasurementError

BAND_HZ = (3.1e9, 10.6e9)
STABILITY_HZ = (0.1e9, 30e9)


def z_to_s(z, z0=50.0):
    """S = (Z - Z0 I)(Z + Z0 I)^-1 for a 2x2 impedance matrix (a stack of them is fine)."""
    z = np.asarray(z, dtype=complex)
    unit = np.eye(2) * z0
    return (z - unit) @ np.linalg.inv(z + unit)


def delta(s11, s21, s12, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s21, s12, s22):
    """K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)."""
    d = delta(s11, s21, s12, s22)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("S12 S21 is zero at some frequency, so K is undefined there")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(d) ** 2) / (2 * loop)


def db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasurementError("a zero magnitude has no value in dB")
    return 20 * np.log10(magnitude)


def _window(freq, low, high, what):
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2 or freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {what} ({low:.4g} to {high:.4g} Hz)")
    return inside


def band_figures(freq, s11, s21, s12, s22, band=BAND_HZ, stability=STABILITY_HZ):
    """The sp bench's figures: worst gain, flatness, match in the band, and K and |Delta| over the stability range."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must rise strictly")
    inband = _window(freq, *band, "the band")
    wide = _window(freq, *stability, "the stability range")
    gain = db(s21[inband])
    return {
        "s21_min_db": float(gain.min()),
        "s21_max_db": float(gain.max()),
        "flatness_db": float((gain.max() - gain.min()) / 2),
        "s11_max_db": float(db(s11[inband]).max()),
        "s22_max_db": float(db(s22[inband]).max()),
        "k_min": float(rollett_k(s11[wide], s21[wide], s12[wide], s22[wide]).min()),
        "delta_max": float(np.abs(delta(s11[wide], s21[wide], s12[wide], s22[wide])).max()),
    }


def at(freq, values, where):
    """Linear interpolation of a real curve at one frequency inside the sweep."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= where <= freq[-1]:
        raise MeasurementError(f"{where:.4g} Hz lies outside the sweep")
    return float(np.interp(where, freq, values))
