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


def staircase(levels, gain_of, step=3e-9, rate=400e9):
    time = np.arange(0, step * len(levels), 1 / rate)
    index = np.minimum((time // step).astype(int), len(levels) - 1)
    emf = np.array(levels)[index]
    gain = np.array([gain_of(level) for level in levels])[index]
    output = emf / 2 * gain * np.sin(2 * np.pi * figures.TONE_HZ * time)
    return time, emf, output


def test_p1db_from_staircase(tmp_path):
    from leyra.compression import emf_for_dbm
    powers = np.arange(-30.0, -5.0, 1.0)
    levels = [emf_for_dbm(p) for p in powers]
    knee = emf_for_dbm(-20.0)

    def gain_of(emf):
        below = 20 * np.log10(max(emf, knee) / knee)
        return 4.0 * 10 ** (-0.5 * below / 20)

    time, emf, output = staircase(levels, gain_of)
    rows = [f"{t:.12e} {e:.9e} {t:.12e} {o:.9e}" for t, e, o in zip(time, emf, output)]
    (tmp_path / "p1db.dat").write_text("\n".join(rows) + "\n")
    found = figures.p1db(tmp_path)
    assert found["ip1db_dbm"] == pytest.approx(-18.0, abs=0.05)
    assert found["gain_small_db"] == pytest.approx(20 * np.log10(4), abs=0.05)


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
