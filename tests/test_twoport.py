import numpy as np
import pytest

from leyra import twoport
from leyra.readers import MeasurementError


def attenuator(loss_db, points):
    a = 10 ** (-loss_db / 20)
    zero = np.zeros(points, dtype=complex)
    through = np.full(points, a, dtype=complex)
    return zero, through, through, zero


def test_matched_attenuator_k_and_delta():
    s11, s21, s12, s22 = attenuator(6.0, 3)
    a = 10 ** (-6.0 / 20)
    assert np.allclose(twoport.delta(s11, s21, s12, s22), -a ** 2)
    assert np.allclose(twoport.rollett_k(s11, s21, s12, s22), (1 + a ** 4) / (2 * a ** 2))
    assert twoport.rollett_k(s11, s21, s12, s22)[0] == pytest.approx(2.1165, abs=1e-3)


def test_z_matrix_by_hand():
    # z = Z / 50 = [[2, 0.4], [10, 1.6]]: D = 3 * 2.6 - 4 = 3.8, worked with the Z-to-S conversion of the
    # appendix on S, Z, Y and H conversions in the chapter on fundamentals of amplifier design
    s = twoport.z_to_s(np.array([[100.0, 20.0], [500.0, 80.0]]))
    assert s[0, 0] == pytest.approx(-1.4 / 3.8)
    assert s[0, 1] == pytest.approx(0.8 / 3.8)
    assert s[1, 0] == pytest.approx(20 / 3.8)
    assert s[1, 1] == pytest.approx(-2.2 / 3.8)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    assert twoport.delta(s11, s21, s12, s22) == pytest.approx(-3.4 / 3.8)
    # the same K from the Z form, (2 r11 r22 - Re z12 z21) / |z12 z21| = (6.4 - 4) / 4
    assert twoport.rollett_k(s11, s21, s12, s22) == pytest.approx(0.6)


def sweep(gain_db, match_db=-20.0):
    freq = np.linspace(0.1e9, 30e9, len(gain_db))
    s21 = 10 ** (np.asarray(gain_db) / 20) + 0j
    s11 = np.full(len(freq), 10 ** (match_db / 20), dtype=complex)
    s12 = np.full(len(freq), 0.01, dtype=complex)
    return freq, s11, s21, s12, s11.copy()


def test_band_figures_known_curve():
    freq = np.linspace(0.1e9, 30e9, 300)
    gain = np.where((freq > 3e9) & (freq < 11e9), 12.0 - 2.0 * (freq - 3.1e9) / 7.5e9, 0.0)
    _, s11, s21, s12, s22 = sweep(gain)
    found = twoport.band_figures(freq, s11, s21, s12, s22)
    assert found["s21_min_db"] == pytest.approx(10.0, abs=0.05)
    assert found["flatness_db"] == pytest.approx(1.0, abs=0.05)
    assert found["s11_max_db"] == pytest.approx(-20.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    points = 200
    freq = np.linspace(0.1e9, 30e9, points)
    ramp = np.linspace(-20.0, -8.0, points)[::order]
    s11 = 10 ** (ramp / 20) + 0j
    s22 = 10 ** (ramp[::-1] / 20) + 0j
    s21 = np.linspace(2.0, 4.0, points)[::order] + 0j
    s12 = np.full(points, 0.02, dtype=complex)
    found = twoport.band_figures(freq, s11, s21, s12, s22)
    inband = (freq >= 3.1e9) & (freq <= 10.6e9)
    assert found["s11_max_db"] == pytest.approx(ramp[inband].max())
    assert found["s22_max_db"] == pytest.approx(ramp[::-1][inband].max())
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(np.abs(s21[inband]).min()))
    k = twoport.rollett_k(s11, s21, s12, s22)
    assert found["k_min"] == pytest.approx(k.min())
    assert found["delta_max"] == pytest.approx(np.abs(twoport.delta(s11, s21, s12, s22)).max())


def test_sweep_short_of_band_fails():
    freq = np.linspace(0.1e9, 9e9, 50)
    s = np.full(50, 0.1, dtype=complex)
    with pytest.raises(MeasurementError):
        twoport.band_figures(freq, s, s, s, s)


def test_zero_transmission_fails():
    freq = np.linspace(0.1e9, 30e9, 50)
    s = np.full(50, 0.1, dtype=complex)
    with pytest.raises(MeasurementError):
        twoport.band_figures(freq, s, s, np.zeros(50, dtype=complex), s)
