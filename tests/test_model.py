import numpy as np
import pytest

from leyra import model_fit
from leyra.netlist_reader import flatten, instance_nets, spice_number, subcircuit_names, without_subcircuits
from leyra.readers import MeasurementError

GHZ = 1e9


def test_lag_recovers_pole():
    gm0, tau, frequency = 45e-3, 2e-12, 6.5 * GHZ
    measured = gm0 / (1 + 2j * np.pi * frequency * tau)
    assert model_fit.lag(measured, frequency) == pytest.approx((gm0, tau), rel=1e-9)


def test_lag_refuses_lead_and_wrong_sign():
    with pytest.raises(MeasurementError):
        model_fit.lag(45e-3 * np.exp(0.1j), 6.5 * GHZ)
    with pytest.raises(MeasurementError):
        model_fit.lag(-45e-3, 6.5 * GHZ)


def test_cubic_fit_of_a_cubic():
    gm, g3 = 44e-3, 0.47
    amplitudes = np.array([0.01, 0.02, 0.03])
    fundamentals = gm * amplitudes - 0.75 * g3 * amplitudes ** 3
    found_gm, found_g3, residual = model_fit.cubic(amplitudes, fundamentals * np.exp(-0.08j))
    assert found_gm == pytest.approx(gm, rel=1e-9)
    assert found_g3 == pytest.approx(g3, rel=1e-6)
    assert residual < 1e-12


def test_cubic_fit_reports_fifth_order_as_residual():
    amplitudes = np.array([0.01, 0.05, 0.1])
    fundamentals = 44e-3 * amplitudes - 0.75 * 0.47 * amplitudes ** 3 + 5.0 * amplitudes ** 5
    assert model_fit.cubic(amplitudes, fundamentals)[2] > 1e-3


def test_cubic_fit_needs_two_amplitudes():
    with pytest.raises(MeasurementError):
        model_fit.cubic([0.01], [1e-4])
    with pytest.raises(MeasurementError):
        model_fit.cubic([0.01, 0.01], [1e-4, 1e-4])


def test_intercept_of_a_cubic():
    # a1 A = (3/4) a3 A^3 at the intercept
    volts = model_fit.input_ip3_volts(44e-3, 0.47)
    assert 44e-3 * volts == pytest.approx(0.75 * 0.47 * volts ** 3)
    with pytest.raises(MeasurementError):
        model_fit.input_ip3_volts(44e-3, -0.1)


def test_tones_separate_neighbours():
    time = np.linspace(0, 18e-9, 36001)
    wave = 0.2 * np.cos(2 * np.pi * 6.0 * GHZ * time) + 0.1 * np.cos(2 * np.pi * 6.1 * GHZ * time + 0.3) + 1e-4 * np.cos(2 * np.pi * 5.9 * GHZ * time)
    found = model_fit.tones(time, wave, [6.0 * GHZ, 6.1 * GHZ, 5.9 * GHZ, 6.2 * GHZ], 8e-9, 18e-9)
    assert [abs(value) for value in found] == pytest.approx([0.2, 0.1, 1e-4, 0.0], rel=1e-4, abs=1e-9)


def test_tones_refuse_a_broken_window():
    time = np.arange(0, 18e-9, 1e-12)
    with pytest.raises(MeasurementError):
        model_fit.tones(time, np.sin(time), [6.0 * GHZ, 6.1 * GHZ], 8e-9, 13.05e-9)
    with pytest.raises(MeasurementError):
        model_fit.tones(time, np.sin(time), [6.0 * GHZ], 8e-9, 28e-9)


def test_two_tone_intercept_of_a_cubic():
    a1, a3, f1, f2 = 3.0, 40.0, 6.0 * GHZ, 6.1 * GHZ
    time = np.linspace(0, 20e-9, 80001)
    results = {}
    for level in (-40.0, -30.0):
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        drive = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
        output = a1 * drive - a3 * drive ** 3
        found = model_fit.tones(time, output, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], 10e-9, 20e-9)
        results[level] = [model_fit.dbm(abs(value)) for value in found]
    expected = model_fit.dbm(model_fit.input_ip3_volts(a1, a3))
    low, high, low_product, high_product = results[-40.0]
    assert model_fit.two_tone(-40.0, low, high, low_product, high_product) == pytest.approx(expected, abs=0.01)
    assert model_fit.slope(-40.0, -30.0, results[-40.0][2], results[-30.0][2]) == pytest.approx(3.0, abs=1e-6)


def test_two_tone_takes_the_worse_side():
    assert model_fit.two_tone(-30.0, -20.0, -20.0, -80.0, -70.0) == pytest.approx(-5.0)
    assert model_fit.iip3_dbm(-30.0, -20.0, -80.0) == pytest.approx(0.0)


def test_slope_needs_two_levels():
    with pytest.raises(MeasurementError):
        model_fit.slope(-30.0, -30.0, -80.0, -50.0)


def test_decompose_recovers_a_cell_between_lines():
    ports = ["b1", "c1", "pb0"]
    base, collector, feedback, gm, coupling = 1e-4 + 8.6e-3j, 1e-5 + 8.6e-3j, 2e-5j, 43e-3 - 3e-3j, 1e-6j
    matrix = np.array([
        [base + feedback + coupling, -feedback, -coupling],
        [gm - feedback, collector + feedback, 0],
        [-coupling, 0, coupling + 3e-4j],
    ])
    shunts, cells = model_fit.decompose(ports, matrix, [("b1", "c1")])
    assert cells[0]["gm"] == pytest.approx(gm)
    assert cells[0]["feedback"] == pytest.approx(feedback)
    assert shunts["b1"] == pytest.approx(base)
    assert shunts["c1"] == pytest.approx(collector)
    assert shunts["pb0"] == pytest.approx(3e-4j)
    pair, branch = model_fit.strongest_coupling(ports, matrix, [("b1", "c1")])
    assert set(pair) == {"b1", "pb0"} and branch == pytest.approx(coupling)


def test_series_element_and_shunt():
    frequency = 6.5 * GHZ
    omega = 2 * np.pi * frequency
    resistance, capacitance = model_fit.series_element(1 / (0.055 + 1 / (1j * omega * 5e-12)), frequency)
    assert (resistance, capacitance) == pytest.approx((0.055, 5e-12))
    assert model_fit.series_element(1 / 50, frequency) == (pytest.approx(50), np.inf)
    assert model_fit.shunt(1e-4 + 1j * omega * 212e-15, frequency) == pytest.approx((1e-4, 212e-15))


def test_spice_numbers():
    assert spice_number("0.424n") == pytest.approx(0.424e-9)
    assert spice_number("3k") == pytest.approx(3e3)
    assert spice_number("10meg") == pytest.approx(1e7)
    assert spice_number("2") == 2
    with pytest.raises(MeasurementError):
        spice_number("{w0*l}")


def test_flattened_deck_keeps_own_cells_out_and_finds_nets(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.sp").write_text(".subckt core a b vss\nr1 a b 50\n.ends core\n")
    (tmp_path / "cells" / "top.sp").write_text(
        ".include core.sp\n.subckt top in out vss\nxcore in mid vss core  $ the drawn part\nxload mid out\n+ vss load\n.ends top\n"
        ".subckt load a b vss\nr1 a b 1k\n.ends load\n")
    (tmp_path / "bench.sp").write_text(".include cells/top.sp\nxtop rfin rfout 0 top\n.end\n")
    lines = list(without_subcircuits(flatten(tmp_path / "bench.sp", tmp_path), {"core"}))
    text = "\n".join(lines)
    assert "r1 a b 50" not in text and "r1 a b 1k" in text and ".end\n" not in text + "\n"
    extracted = ".subckt core a b vss\nc1 a vss 1f\n.ends core\n"
    assert subcircuit_names(extracted) == {"core"}
    path, nets = instance_nets(extracted.split("\n") + lines, "core")
    assert path == "xtop.xcore"
    assert nets == {"a": "rfin", "b": "xtop.mid", "vss": "0"}


def test_missing_include_fails(tmp_path):
    (tmp_path / "bench.sp").write_text(".include nowhere.sp\n")
    with pytest.raises(MeasurementError):
        list(flatten(tmp_path / "bench.sp", tmp_path))
