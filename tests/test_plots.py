import numpy as np
import pytest

from leyra import compression, figures, max_input, plot_trim, plots
from leyra.readers import MeasurementError



def write_table(path, scale, columns):
    rows = [" ".join(f"{value:.9e}" for column in columns for value in (x, column[index])) for index, x in enumerate(scale)]
    path.write_text("\n".join(rows) + "\n")


def write_staircase(folder, levels_dbm, vce_of, frequency=6.5e9, step=7e-9, rate=200e9):
    """A max_input.dat whose every device follows vce_of(device, dBm) with a tone on top of it."""
    time = np.arange(0, step * len(levels_dbm), 1 / rate)
    index = np.minimum((time // step).astype(int), len(levels_dbm) - 1)
    power = np.array(levels_dbm, dtype=float)[index]
    envelope = compression.emf_for_dbm(power)
    ripple = 0.5 + 0.5 * np.sin(2 * np.pi * frequency * time)
    columns = [envelope, np.full_like(time, frequency), 13.5 + 0.1 * (power + 30), np.full_like(time, 0.03)]
    for device in max_input.DEVICES:
        columns.append(np.array([vce_of(device, level) for level in power]) * (0.9 + 0.1 * ripple))
    write_table(folder / "max_input.dat", time, columns)


def linear_vce(device, dbm):
    slope = {"cascode4": 0.02, "input1": 0.015}.get(device, 0.005)
    return 1.4 + slope * (dbm + 10)


def test_max_input_interpolates_the_first_device(tmp_path):
    write_staircase(tmp_path, [-30, -18, -12, -10, -8, -6, -4], linear_vce)
    assert max_input.main([str(tmp_path)]) == 0
    frequency, rows = max_input.read_steps(tmp_path)
    assert frequency == pytest.approx(6.5e9)
    limit, device = max_input.rating(rows)
    assert device == "cascode4"
    assert limit == pytest.approx(-5.0, abs=0.01)
    assert max_input.at_power(rows, "vcc_ma", -18) == pytest.approx(14.7, abs=1e-3)


def test_max_input_fails_when_the_sweep_ends_short(tmp_path, capsys):
    write_staircase(tmp_path, [-30, -18, -14, -12, -10, -8], linear_vce)
    assert max_input.main([str(tmp_path)]) == 1
    assert "never reached 1.5 V" in capsys.readouterr().out


def test_max_input_fails_when_the_first_step_is_over(tmp_path, capsys):
    write_staircase(tmp_path, [-30, -18, -10, -8, -6], lambda device, dbm: 1.6)
    assert max_input.main([str(tmp_path)]) == 1
    assert "the lowest step" in capsys.readouterr().out


def test_max_input_needs_the_reported_powers(tmp_path, capsys):
    write_staircase(tmp_path, [-30, -16, -12, -10, -8, -6, -4], linear_vce)
    assert max_input.main([str(tmp_path)]) == 1
    assert "no step at -18 dBm" in capsys.readouterr().out


def test_max_input_missing_table_fails(tmp_path):
    assert max_input.main([str(tmp_path)]) == 1


def write_runs(folder):
    freq = np.linspace(0.1e9, 30e9, 300)
    s21 = np.full(300, 4.0 + 0j)
    small = np.full(300, 0.1 + 0j)
    sp_rows = [" ".join(f"{value:.9e}" for s in (a, b, c, d) for value in (f, s.real, s.imag))
               for f, a, b, c, d in zip(freq, small, s21, small / 10, small)]
    (folder / "sp.dat").write_text("\n".join(sp_rows) + "\n")
    noise_freq = np.linspace(3.1e9, 10.6e9, 76)
    write_table(folder / "noise.dat", noise_freq, [np.full(76, 1.5e-9)])

    levels = compression.emf_for_dbm(np.arange(-30, 5, 2.0))
    step = 3e-9
    time = np.arange(0, step * len(levels), 1 / 400e9)
    index = np.minimum((time // step).astype(int), len(levels) - 1)
    emf = levels[index]
    gain = 4 / (1 + (emf / 1.2) ** 2)
    output = emf / 2 * gain * np.sin(2 * np.pi * figures.TONE_HZ * time)
    write_table(folder / "p1db.dat", time, [emf, output])


def test_drawings(tmp_path):
    write_runs(tmp_path)
    runs = [f"tt={tmp_path}", f"ss_hot={tmp_path}"]
    for kind, name in (("sparameters", "sp.png"), ("noise", "nf.png"), ("compression", "p1.png")):
        assert plots.main([kind, str(tmp_path / name), "title", *runs]) == 0
        assert 5e3 < (tmp_path / name).stat().st_size < 150e3
    assert plots.main(["readme", str(tmp_path), str(tmp_path), str(tmp_path / "readme.png"), "title"]) == 0


def test_drawing_without_a_run_fails(tmp_path):
    assert plots.main(["noise", str(tmp_path / "nf.png"), "title", f"tt={tmp_path}"]) == 1
    assert plots.main(["noise", str(tmp_path / "nf.png"), "title", str(tmp_path)]) == 1
    assert plots.main(["noise", str(tmp_path / "nf.png")]) == 2


def test_staircase_gain(tmp_path):
    write_runs(tmp_path)
    power, gain = plots.gain_staircase(tmp_path)
    assert power[0] == pytest.approx(-30, abs=1e-6)
    assert gain[0] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert np.all(np.diff(gain) < 1e-6)


def write_trim_runs(folder, samples):
    for sample in range(1, samples + 1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        text = [f"trim_code = {12 + sample % 3}.0000000000e+00", "cell_mean_ma = 3.0", f"untrimmed_pct = {-2 + sample / 10}",
                f"trimmed_pct = {0.1 * sample - 0.3}", "err_pct = 0.1"]
        text += [f"cell{cell}_from_3ma_pct = {cell - 2.5}" for cell in range(1, 5)]
        (run / "run.log").write_text("Circuit: trim\n" + "\n".join(text) + "\n")


def test_trim_samples(tmp_path):
    write_trim_runs(tmp_path / "trim", 5)
    output = tmp_path / "samples.txt"
    assert plot_trim.main(["collect", str(tmp_path / "trim"), "tt", "5", str(output), "generated by a test\nsecond line"]) == 0
    table = plot_trim.read(output)
    assert output.read_text().startswith("# generated by a test\n# second line\nsample trim_code")
    assert list(table["sample"]) == [1, 2, 3, 4, 5]
    assert table["trimmed_pct"][4] == pytest.approx(0.2)
    assert table["cell4_from_3ma_pct"][0] == pytest.approx(1.5)
    assert plot_trim.main(["draw", str(output), str(tmp_path / "trim.png"), "title"]) == 0
    assert (tmp_path / "trim.png").stat().st_size < 100e3


def test_trim_samples_must_all_be_there(tmp_path):
    write_trim_runs(tmp_path / "trim", 5)
    assert plot_trim.main(["collect", str(tmp_path / "trim"), "tt", "6", str(tmp_path / "out.txt"), "x"]) == 1
    assert plot_trim.main(["collect", str(tmp_path / "trim"), "tt", "4", str(tmp_path / "out.txt"), "x"]) == 1
    log = tmp_path / "trim" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("trimmed_pct", "trimmed"))
    assert plot_trim.main(["collect", str(tmp_path / "trim"), "tt", "5", str(tmp_path / "out.txt"), "x"]) == 1
    assert not (tmp_path / "out.txt").exists()


def test_trim_table_must_parse(tmp_path):
    table = tmp_path / "samples.txt"
    table.write_text("sample " + " ".join(plot_trim.COLUMNS) + "\n1 13 0 0 0 0 0 0\n2 13 0 x 0 0 0 0\n")
    with pytest.raises(MeasurementError):
        plot_trim.read(table)
    table.write_text("sample trim_code\n1 13\n2 13\n")
    with pytest.raises(MeasurementError):
        plot_trim.read(table)


def test_max_input_picks_whichever_device_crosses_first(tmp_path):
    def steeper_input(device, dbm):
        slope = {"cascode4": 0.015, "input1": 0.02}.get(device, 0.005)
        return 1.4 + slope * (dbm + 10)

    write_staircase(tmp_path, [-30, -18, -12, -10, -8, -6, -4], steeper_input)
    limit, device = max_input.rating(max_input.read_steps(tmp_path)[1])
    assert device == "input1"
    assert limit == pytest.approx(-5.0, abs=0.01)
