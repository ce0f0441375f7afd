import numpy as np
import pytest

from leyra import figures, settling
from leyra.readers import MeasurementError

TONE = figures.TONE_HZ
RATE = 64 * TONE


def gain_step(time, edge, before, after, ramp):
    """Linear gain that moves from before to after over ramp seconds from the edge."""
    share = np.clip((time - edge) / ramp, 0, 1)
    return before + share * (after - before)


def test_gain_track_reads_the_gain():
    time = np.arange(0, 20e-9, 1 / RATE)
    emf = np.full_like(time, 0.2)
    output = 0.4 * np.sin(2 * np.pi * TONE * time + 0.3)
    centres, gain = settling.gain_track(time, emf, output, TONE)
    assert gain == pytest.approx(np.full_like(gain, 20 * np.log10(4)), abs=1e-3)
    assert centres[0] == pytest.approx(3 / TONE)


def test_settling_time_of_a_known_ramp():
    # the gain falls from 4 to 1 over 40 ns; within 1 dB of 1 once below 1.122, 34.8 ns after the edge
    time = np.arange(0, 120e-9, 1 / RATE)
    gain = gain_step(time, 20e-9, 4.0, 1.0, 40e-9)
    output = 0.1 * gain * np.sin(2 * np.pi * TONE * time)
    centres, track = settling.gain_track(time, np.full_like(time, 0.2), output, TONE)
    settled = settling.mean_over(centres, track, 100e-9, 120e-9)
    assert settled == pytest.approx(0.0, abs=1e-3)
    found = settling.settling_time(centres, track, 20e-9, 120e-9, settled)
    assert found == pytest.approx(40e-9 * (4 - 10 ** (1 / 20)) / 3, abs=0.5e-9)


def test_settling_time_rising_gain():
    time = np.arange(0, 120e-9, 1 / RATE)
    gain = gain_step(time, 20e-9, 0.1, 2.0, 60e-9)
    output = 0.1 * gain * np.sin(2 * np.pi * TONE * time)
    centres, track = settling.gain_track(time, np.full_like(time, 0.2), output, TONE)
    settled = settling.mean_over(centres, track, 100e-9, 120e-9)
    found = settling.settling_time(centres, track, 20e-9, 120e-9, settled)
    assert found == pytest.approx(60e-9 * (2 * 10 ** (-1 / 20) - 0.1) / 1.9, abs=0.5e-9)


def test_unsettled_gain_fails():
    time = np.arange(0, 60e-9, 1 / RATE)
    gain = gain_step(time, 10e-9, 4.0, 0.5, 100e-9)
    output = 0.1 * gain * np.sin(2 * np.pi * TONE * time)
    centres, track = settling.gain_track(time, np.full_like(time, 0.2), output, TONE)
    with pytest.raises(MeasurementError):
        settling.settling_time(centres, track, 10e-9, 60e-9, -6.0)


def test_baseband_step_ignores_the_tone():
    time = np.arange(0, 60e-9, 1 / RATE)
    step = np.where((time > 20e-9) & (time < 30e-9), -0.02, 0.0)
    wave = 0.3 * np.sin(2 * np.pi * TONE * time) + 0.05 * np.sin(4 * np.pi * TONE * time) + step
    starts, level = settling.baseband(time, wave, TONE)
    assert settling.largest_step(starts, level, 15e-9, 60e-9) == pytest.approx(0.02, rel=1e-3)
    assert settling.largest_step(starts, level, 45e-9, 60e-9) == pytest.approx(0.0, abs=1e-6)


def test_crossings_in_order():
    time = np.linspace(0, 10, 101)
    values = np.where((time > 2.05) & (time < 7.05), 1.2, 0.0)
    rising, falling = settling.crossings(time, values, 0.6)
    assert rising == pytest.approx([2.05], abs=0.06) and falling == pytest.approx([7.05], abs=0.06)


def mode_record(path, bypass_gain=0.05, out_ramp=50e-9):
    """A mode bench record: 12 dB of gain, bypass from 60 to 240 ns, +5 dBm from 180 to 210 ns."""
    time = np.arange(0, 450e-9, 1 / RATE)
    low, high = 0.0796, 1.1246
    emf = np.interp(time, [0, 180e-9, 181e-9, 210e-9, 211e-9, 450e-9], [low, low, high, high, low, low])
    bypass = np.interp(time, [0, 60e-9, 60.1e-9, 240e-9, 240.1e-9, 450e-9], [0, 0, 1.2, 1.2, 0, 0])
    gain = np.where(time < 60e-9, 4.0, bypass_gain)
    gain = np.where(time > 240e-9, gain_step(time, 240e-9, bypass_gain, 4.0, out_ramp), gain)
    output = emf / 2 * gain * np.sin(2 * np.pi * TONE * time)
    rows = [f"{t:.12e} {e:.9e} {t:.12e} {o:.9e} {t:.12e} {b:.6e}" for t, e, o, b in zip(time, emf, output, bypass)]
    path.write_text("\n".join(rows) + "\n")


def test_mode_figures(tmp_path):
    mode_record(tmp_path / "mode.dat")
    found = figures.mode(tmp_path)
    assert found["gain_before_db"] == pytest.approx(12.04, abs=0.01)
    assert found["gain_bypass_db"] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    assert found["gain_step_db"] == pytest.approx(20 * np.log10(4.0 / 0.05), abs=0.02)
    assert found["time_in_ns"] == pytest.approx(0.5, abs=0.5)
    expected = 50 * (4 * 10 ** (-1 / 20) - 0.05) / 3.95
    assert found["time_out_ns"] == pytest.approx(expected, abs=0.5)
    assert found["time_ns"] == pytest.approx(expected, abs=0.5)


def test_mode_without_bypass_edges_fails(tmp_path):
    mode_record(tmp_path / "mode.dat")
    rows = (tmp_path / "mode.dat").read_text().splitlines()
    flat = [" ".join(row.split()[:5] + ["0"]) for row in rows]
    (tmp_path / "mode.dat").write_text("\n".join(flat) + "\n")
    assert figures.main(["mode", str(tmp_path)]) == 1


def test_mode_missing_record_fails(tmp_path):
    assert figures.main(["mode", str(tmp_path)]) == 1
