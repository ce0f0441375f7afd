import numpy as np
import pytest

from leyra import compression, noise
from leyra.readers import MeasurementError


def test_noise_equal_to_source_is_3db():
    source = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.noise_figure_db(source) == pytest.approx(10 * np.log10(2))
    assert noise.noise_figure_db(0.0) == pytest.approx(0.0)
    # three times the source's noise power: F = 4, 6.02 dB (a factor of 2 in voltage)
    assert noise.noise_figure_db(np.sqrt(3) * source) == pytest.approx(6.0206, abs=1e-3)


def test_negative_noise_fails():
    with pytest.raises(MeasurementError):
        noise.noise_figure_db([1e-9, -1e-9])


def test_tone_reads_amplitude_not_harmonics():
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.3 * np.sin(2 * np.pi * 6.5e9 * time + 0.4) + 0.1 * np.sin(2 * np.pi * 13e9 * time) + 0.05
    assert compression.tone(time, wave, 6.5e9, 1e-9, 9e-9) == pytest.approx(0.3, rel=1e-3)
    assert compression.tone(time, wave, 13e9, 1e-9, 9e-9) == pytest.approx(0.1, rel=1e-3)


def test_tone_outside_record_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        compression.tone(time, np.sin(time), 6.5e9, 0.5e-9, 3e-9)


def test_power_units():
    # 0 dBm into 50 ohm is 0.316 V peak; the available power of an EMF of twice that
    assert compression.dbm(np.sqrt(0.1)) == pytest.approx(0.0)
    assert compression.emf_for_dbm(-30.0) == pytest.approx(2 * np.sqrt(0.1) * 10 ** (-30 / 20))


def compressed(knee):
    pin = np.arange(-30.0, 0.5, 1.0)
    gain = 12.0 - np.clip(pin - knee, 0, None) * 0.5
    return pin, pin + gain


def test_p1db_known_knee():
    pin, pout = compressed(-20.0)
    assert compression.input_p1db(pin, pout) == pytest.approx(-18.0)
    pin, pout = compressed(-16.5)
    assert compression.input_p1db(pin, pout) == pytest.approx(-14.5)


def test_p1db_needs_compression():
    pin = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(MeasurementError):
        compression.input_p1db(pin, pin + 12.0)


def test_p1db_rejects_unsorted_sweep():
    pin, pout = compressed(-20.0)
    with pytest.raises(MeasurementError):
        compression.input_p1db(pin[::-1], pout[::-1])
