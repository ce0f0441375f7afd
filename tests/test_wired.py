from pathlib import Path

import pytest

from leyra import wired
from leyra.readers import MeasurementError

CASE = Path(__file__).resolve().parent / "cases/wiring/da_core.spice"


def test_each_route_splits_its_terminal():
    routes = {"base_feed": (0.5, 0.9, 1.0), "emitter": (0.1, 0.2, 0.5), "base_termination": (0.4, 0.8, 1.0),
              "rfin_block": (0.01, 0.02, None), "line_cap3": (0.03, 0.04, None)}
    text, added = wired.wired(CASE.read_text(), routes, "high")
    assert len(added) == 4 + 4 + 1 + 1 + 1
    assert "Xg2_xq1 xg2_mid b2_wired_1 xg2_e_wired_5 vss npn13g2 nx=8" in text
    assert "Rwired1 b2 b2_wired_1 0.9" in added
    assert "Rwired5 xg2_e xg2_e_wired_5 0.2" in added
    assert "X12 pb5_wired_8 vb1 vss rsil l=13.1u w=2u" in text
    # the dc block, not the arm beside it on pb0
    assert "X8 pb0_wired_9 rfin cap_cmim l=57.7u w=57.7u" in text and "X9 pb0 ab0" in text
    assert "X2 b3_wired_10 vss cap_cmim" in text and "Rwired10 b3 b3_wired_10 0.04" in added
    assert text.index("Rwired0") < text.index(".ends da_core")


def test_typical_corner_takes_the_first_figure():
    _, added = wired.wired(CASE.read_text(), {"collector_termination": (0.4, 0.8, 1.0)}, "typical")
    assert added == ["Rwired0 pc0 pc0_wired_0 0.4"]


def test_route_with_no_place_fails():
    with pytest.raises(MeasurementError):
        wired.wired(CASE.read_text(), {"gate_feed": (0.1, 0.2, None)}, "high")


def test_route_that_fits_too_few_devices_fails():
    three_cells = "\n".join(line for line in CASE.read_text().split("\n") if not line.startswith("Xg4_xq1"))
    with pytest.raises(MeasurementError):
        wired.wired(three_cells, {"base_feed": (0.5, 0.9, 1.0)}, "high")


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasurementError):
        wired.wired("* empty\n", {"base_feed": (0.5, 0.9, 1.0)}, "high")
