import numpy as np
import pytest

from leyra import figures
from leyra.readers import MeasurementError, wrdata


def write_sp(path, freq, s11, s21, s12, s22):
    rows = [" ".join(f"{value:.9e}" for s in (a, b, c, d) for value in (f, s.real, s.imag))
            for f, a, b, c, d in zip(freq, s11, s21, s12, s22)]
    path.write_text("\n".join(rows) + "\n")


def test_sp_folder(tmp_path):
    freq = np.linspace(0.1e9, 30e9, 300)
    s21 = np.full(300, 4.0 + 0j)
    small = np.full(300, 0.1 + 0j)
    write_sp(tmp_path / "sp.dat", freq, small, s21, small / 10, small)
    found = figures.sp(tmp_path)
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(4))
    assert found["s11_max_db"] == pytest.approx(-20)
    assert found["flatness_db"] == pytest.approx(0)


def test_missing_table_fails(tmp_path):
    assert figures.main(["sp", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sp.dat").write_text("1e9 0.1 0.0 1e9 nonsense\n")
    with pytest.raises(MeasurementError):
        wrdata(tmp_path / "sp.dat", 4, complex_values=True)
    (tmp_path / "sp.dat").write_text("1e9 0.1 0.0\n2e9 0.1 0.0\n")
    with pytest.raises(MeasurementError):
        wrdata(tmp_path / "sp.dat", 4, complex_values=True)


def test_scales_must_agree(tmp_path):
    (tmp_path / "noise.dat").write_text("1e9 1\n2e9 1\n")
    wrdata(tmp_path / "noise.dat", 1)
    (tmp_path / "two.dat").write_text("1e9 1 1e9 2\n2e9 1 3e9 2\n")
    with pytest.raises(MeasurementError):
        wrdata(tmp_path / "two.dat", 2)


def test_unknown_bench_fails():
    assert figures.main(["gain"]) == 2


def staircase(levels, gain_of, step=3e-9, rate=400e9, lag=0.0):
    """A tone whose EMF steps through levels, keeping the gain of the step before for lag seconds."""
    time = np.arange(0, step * len(levels), 1 / rate)
    index = np.minimum((time // step).astype(int), len(levels) - 1)
    emf = np.array(levels)[index]
    gains = np.array([gain_of(level) for level in levels])
    lagging = (time - index * step < lag) & (index > 0)
    gain = np.where(lagging, gains[np.maximum(index - 1, 0)], gains[index])
    output = emf / 2 * gain * np.sin(2 * np.pi * figures.TONE_HZ * time)
    return time, emf, output


def write_staircase(path, time, emf, output):
    rows = [f"{t:.12e} {e:.9e} {t:.12e} {o:.9e}" for t, e, o in zip(time, emf, output)]
    path.write_text("\n".join(rows) + "\n")


def knee_at(power_dbm):
    """Gain of 12 dB that falls 0.5 dB for each dB above the knee, so P1dB is 2 dB above it."""
    from leyra.compression import emf_for_dbm
    knee = emf_for_dbm(power_dbm)

    def gain_of(emf):
        below = 20 * np.log10(max(emf, knee) / knee)
        return 4.0 * 10 ** (-0.5 * below / 20)
    return gain_of


def test_p1db_from_staircase(tmp_path):
    from leyra.compression import emf_for_dbm
    levels = [emf_for_dbm(p) for p in np.arange(-30.0, -5.0, 1.0)]
    write_staircase(tmp_path / "p1db.dat", *staircase(levels, knee_at(-20.0)))
    found = figures.p1db(tmp_path)
    assert found["ip1db_dbm"] == pytest.approx(-18.0, abs=0.05)
    assert found["gain_small_db"] == pytest.approx(20 * np.log10(4), abs=0.05)


def test_p1db_reads_the_end_of_each_step(tmp_path):
    # the gain of each 4 ns step holds that of the step before for 2 ns, as while the bias settles
    from leyra.compression import emf_for_dbm
    powers = [-30.0, -27.0, -24.0] + list(np.arange(-22.0, 5.0, 1.0))
    levels = [emf_for_dbm(p) for p in powers]
    write_staircase(tmp_path / "p1db.dat", *staircase(levels, knee_at(-6.0), step=4e-9, lag=2e-9))
    found = figures.p1db(tmp_path)
    assert found["ip1db_dbm"] == pytest.approx(-4.0, abs=0.05)
    assert found["gain_small_db"] == pytest.approx(20 * np.log10(4), abs=0.05)


def test_p1db_short_steps_fail(tmp_path):
    from leyra.compression import emf_for_dbm
    levels = [emf_for_dbm(p) for p in np.arange(-30.0, -5.0, 1.0)]
    write_staircase(tmp_path / "p1db.dat", *staircase(levels, knee_at(-20.0), step=2e-9))
    with pytest.raises(MeasurementError):
        figures.p1db(tmp_path)


def test_p1db_sweep_short_of_compression_fails(tmp_path):
    from leyra.compression import emf_for_dbm
    levels = [emf_for_dbm(p) for p in np.arange(-30.0, -3.0, 1.0)]
    write_staircase(tmp_path / "p1db.dat", *staircase(levels, knee_at(-4.0)))
    assert figures.main(["p1db", str(tmp_path)]) == 1


def test_system_gain(tmp_path):
    time = np.arange(0, 4e-9, 1 / 400e9)
    source = 0.02 * np.sin(2 * np.pi * figures.TONE_HZ * time)
    output = 0.04 * np.sin(2 * np.pi * figures.TONE_HZ * time + 1.0)
    rows = [f"{t:.12e} {s:.9e} {t:.12e} {o:.9e}" for t, s, o in zip(time, source, output)]
    (tmp_path / "system.dat").write_text("\n".join(rows) + "\n")
    assert figures.system(tmp_path)["gain_db"] == pytest.approx(20 * np.log10(4), abs=0.01)


def test_system_gain_ignores_the_search(tmp_path):
    time = np.arange(0, 8e-9, 1 / 400e9)
    tone_on = time >= 4e-9
    source = np.where(tone_on, 0.02 * np.sin(2 * np.pi * figures.TONE_HZ * time), 0.3)
    output = np.where(tone_on, 0.08 * np.sin(2 * np.pi * figures.TONE_HZ * time), 0.0)
    rows = [f"{t:.12e} {s:.9e} {t:.12e} {o:.9e}" for t, s, o in zip(time, source, output)]
    (tmp_path / "system.dat").write_text("\n".join(rows) + "\n")
    assert figures.system(tmp_path)["gain_db"] == pytest.approx(20 * np.log10(8), abs=0.01)



def write_two_tone(folder, gain_db, iip3_low_dbm, iip3_high_dbm, slope=3.0):
    """Two tones and their products, set so that each side's intercept at -30 dBm is as asked."""
    time = np.linspace(0, 15e-9, 15001)
    for level in (-30.0, -20.0):
        output = np.zeros_like(time)
        for tone_hz, product_hz, iip3 in ((6.0e9, 5.9e9, iip3_low_dbm), (6.1e9, 6.2e9, iip3_high_dbm)):
            product = (-30.0 + gain_db) - 2 * (iip3 + 30.0) + slope * (level + 30.0)
            output += np.sqrt(0.1 * 10 ** ((level + gain_db) / 10)) * np.sin(2 * np.pi * tone_hz * time)
            output += np.sqrt(0.1 * 10 ** (product / 10)) * np.sin(2 * np.pi * product_hz * time + 0.3)
        rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, output))
        (folder / f"two_tone_m{abs(level):g}.dat").write_text(rows + "\n")


@pytest.mark.parametrize("low, high", [(1.5, 4.0), (4.0, 1.5)])
def test_two_tone_takes_the_worse_side(tmp_path, low, high):
    write_two_tone(tmp_path, 11.0, low, high)
    found = figures.two_tone(tmp_path)
    assert found["iip3_m30_dbm"] == pytest.approx(1.5, abs=0.01)
    assert found["iip3_m20_dbm"] == pytest.approx(1.5, abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_two_tone_slope_off_three_is_printed(tmp_path):
    write_two_tone(tmp_path, 11.0, 2.0, 2.0, slope=2.0)
    found = figures.two_tone(tmp_path)
    assert found["im3_slope"] == pytest.approx(2.0, abs=0.01)
    assert found["iip3_m20_dbm"] == pytest.approx(7.0, abs=0.02)


def test_two_tone_missing_level_fails(tmp_path):
    write_two_tone(tmp_path, 11.0, 2.0, 2.0)
    (tmp_path / "two_tone_m20.dat").unlink()
    assert figures.main(["two_tone", str(tmp_path)]) == 1
