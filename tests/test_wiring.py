import os
import subprocess
import sys
from pathlib import Path

import pytest

from leyra import wiring
from leyra.wiring import Route, WiringError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/wiring/extract.tech"


@pytest.fixture(scope="module")
def rules():
    return wiring.read_rules(CASE)


def test_rules_read_at_both_corners(rules):
    assert rules["typical"]["sheet"]["Metal1"] == pytest.approx(0.110)
    assert rules["high"]["sheet"]["TopMetal1"] == pytest.approx(0.021)
    assert rules["typical"]["via"]["Via4"] == pytest.approx(9.0)
    assert rules["high"]["via"]["TopVia1"] == pytest.approx(4.0)


def test_kit_rules_as_typed_here():
    if not wiring.RULES.is_file():
        pytest.fail(f"the PDK's extraction rules are missing: {wiring.RULES}")
    kit = wiring.read_rules()
    assert kit["typical"]["sheet"]["Metal2"] == pytest.approx(0.088)
    assert kit["high"]["via"]["Via1"] == pytest.approx(20.0)
    assert kit["typical"]["via"]["TopVia1"] == pytest.approx(2.2)


def test_route_sums_straps_and_vias(rules):
    route = Route("known").strap("Metal1", 10, 1).vias("Via1", 16).vias("TopVia1", 1)
    assert route.resistance(rules, "typical") == pytest.approx(1.10 + 0.5625 + 2.2)
    assert route.resistance(rules, "high") == pytest.approx(1.35 + 1.25 + 4.0)


def test_strap_length_runs_along_the_current(rules):
    assert Route("wide").strap("Metal2", 1, 10).resistance(rules, "typical") == pytest.approx(0.0088)
    assert Route("long").strap("Metal2", 10, 1).resistance(rules, "typical") == pytest.approx(0.88)


def test_route_line_reads_back(rules):
    line = Route("feed", 1.0).strap("TopMetal1", 4, 2).line(rules)
    assert wiring.read_lines("other output\n" + line) == {"feed": (0.036, 0.042, 1.0)}


@pytest.mark.parametrize("change", [
    lambda text: text.replace(" contact via5           4000\n", ""),
    lambda text: text.replace("resist (allm3)/metal3           103", "resist (allm3)/metal3           x103"),
    lambda text: text.replace(" contact via2           9000\n", " contact via2           9000\n contact via2           9000\n"),
    lambda text: text.replace("variants (hrhc),(hrlc)", "variants (lrlc)"),
    lambda text: "",
])
def test_garbled_rules_fail(tmp_path, change):
    garbled = tmp_path / "extract.tech"
    garbled.write_text(change(CASE.read_text()))
    with pytest.raises(WiringError):
        wiring.read_rules(garbled)


def test_missing_rules_fail(tmp_path):
    with pytest.raises(WiringError):
        wiring.read_rules(tmp_path / "none.tech")


@pytest.mark.parametrize("build", [
    lambda route: route.strap("Metal1", 2, 0),
    lambda route: route.strap("Metal9", 2, 1),
    lambda route: route.vias("Via1", 0),
])
def test_impossible_pieces_fail(build):
    with pytest.raises(WiringError):
        build(Route("bad"))


def test_empty_route_fails(rules):
    with pytest.raises(WiringError):
        Route("none").resistance(rules, "typical")


@pytest.mark.parametrize("text", ["wiring feed = 0.5 ohm", "wiring feed = 0.1 ohm typical, 0.2 ohm high\nwiring feed = 0.1 ohm typical, 0.2 ohm high"])
def test_garbled_lines_fail(text):
    with pytest.raises(WiringError):
        wiring.read_lines(text)


def test_drawn_core_within_its_limits(tmp_path):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    done = subprocess.run([python, "layout/da_core.py", str(tmp_path / "da_core.gds")], cwd=ROOT, check=True,
                          capture_output=True, text=True)
    found = wiring.read_lines(done.stdout)
    limited = {"base_feed": 1.0, "emitter": 0.5, "collector_termination": 1.0, "base_termination": 1.0}
    for name, limit in limited.items():
        typical, high, printed_limit = found[name]
        assert printed_limit == limit
        assert 0 < typical < high <= limit, f"{name}: {typical} and {high} ohm against {limit}"
