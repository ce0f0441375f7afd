import shutil
from pathlib import Path

import pytest

from leyra import datasheet
from leyra.readers import MeasurementError

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    (folder / "config.toml").write_text(f'include = "{folder / "limits.toml"}"\n')
    return folder


def generate(folder):
    datasheet.generate(folder, folder / "max_input.txt", folder / "datasheet.md", "the test run",
                       config=folder / "config.toml", pending_file=folder / "pending")
    return (folder / "datasheet.md").read_text()


def row_of(text, parameter):
    lines = [line for line in text.splitlines() if line.startswith(f"| {parameter} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_characteristics(case):
    text = generate(case)
    assert row_of(text, "S21, lowest from 3.1 to 10.6 GHz")[2:] == ["9.25", "11.27", "12.26", "dB", "at least 8", "extracted core"]
    assert row_of(text, "peak Vce of any HBT, -18 dBm at 6.5 GHz")[1:5] == ["VCC = 2.625 V", "1.378", "1.379", "1.39"]
    trim = row_of(text, "trimmed replica current error, absolute")
    assert trim[2:5] == ["0.1", "0.75", "1.39"]
    assert row_of(text, "supply power after trim, no signal")[1] == "tt only"
    assert row_of(text, "S21 of the Verilog-A model against the transistors, 6.5 GHz")[2:5] == ["pending"] * 3
    assert row_of(text, "failed checks of the logic testbench")[-1] == "RTL in Icarus"
    bypass = row_of(text, "S21 in bypass, lowest from 3.1 to 10.6 GHz")
    assert bypass[2:5] == ["-12.96", "-11.96", "-11.77"] and bypass[6] == "at least -13"
    assert text.index("S21 in bypass") > text.index("## Bypass") > text.index("failed checks of the logic testbench")
    assert "Figures from the test run" in text
    assert "The model has not been run yet" in text
    assert "Text after the sections stays." in text
    assert "placeholder" not in text


def test_ratings(case):
    text = generate(case)
    assert "The absolute maximum RF input is -8.0 dBm." in text
    assert row_of(text, "3.1 GHz")[1:] == ["-7.0 dBm (cascode4)", "-6.5 dBm (cascode4)", "-7.5 dBm (cascode4)",
                                          "-8.0 dBm (cascode4)", "-8.0 dBm"]
    assert "commit 1fc323e" in text
    assert "| ff_cold | 10.6 GHz | 13.52 | 13.90 | 15.79 | 17.10 | 0.03 to 0.04 |" in text


def test_generating_twice_gives_the_same(case):
    first = generate(case)
    assert generate(case) == first


def failing(folder):
    before = (folder / "datasheet.md").read_text()
    with pytest.raises(MeasurementError) as caught:
        generate(folder)
    assert (folder / "datasheet.md").read_text() == before
    return str(caught.value)


def test_missing_corner_fails(case):
    values = case / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("s21_min,ss_cold")))
    assert "row s21_min has 0 of 1 values at ss_cold" in failing(case)


def test_missing_row_fails_unless_pending(case):
    values = case / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("power,")))
    assert "row power has no value" in failing(case)


def test_missing_sample_fails(case):
    values = case / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("trim_error,ff_cold sample 2")))
    assert "trim_error has 1 of 2 values at ff_cold" in failing(case)


@pytest.mark.parametrize("line", ["s21_min,tt,,dB,schematic", "s21_min,tt,nan,dB,schematic", "s21_min,tt,11.2,dB",
                                  "s21_min,tt 27C,11.2,dB,schematic", "s21_min,tt,11.2,dB,guessed"])
def test_unparsed_value_fails(case, line):
    values = case / "values.csv"
    text = values.read_text()
    values.write_text(text + line + "\n")
    assert f"values.csv:{len(text.splitlines()) + 1}" in failing(case)


def test_unknown_row_fails(case):
    values = case / "values.csv"
    values.write_text(values.read_text() + "gain_max,tt,13,dB,schematic\n")
    assert "gain_max" in failing(case)


def test_failed_rating_run_fails(case):
    record = case / "max_input.txt"
    text = record.read_text()
    last = text.rindex("exit status 0")
    record.write_text(text[:last] + "exit status 1" + text[last + len("exit status 0"):])
    assert "the last run at ff_cold and 10.6 GHz failed" in failing(case)


def test_rerun_replaces_a_failed_rating_run(case):
    record = case / "max_input.txt"
    heading, text = record.read_text().split("\n", 1)
    blocks = text.split("\n\n")
    failed = blocks[0].replace("exit status 0", "exit status 1")
    record.write_text(heading + "\n" + "\n\n".join([failed, *blocks]))
    assert "-7.0 dBm (cascode4)" in generate(case)


def test_missing_rating_case_fails(case):
    record = case / "max_input.txt"
    heading, text = record.read_text().split("\n", 1)
    record.write_text(heading + "\n" + "\n\n".join(text.split("\n\n")[1:]))
    assert "no run at tt and 3.1 GHz" in failing(case)


def test_unreadable_rating_line_fails(case):
    record = case / "max_input.txt"
    record.write_text(record.read_text().replace("limiting device: cascode4", "limiting device cascode4", 1))
    assert "can't read 'limiting device cascode4'" in failing(case)


def test_missing_rating_figure_fails(case):
    record = case / "max_input.txt"
    record.write_text(record.read_text().replace("vcc_ma_m18 = 13.9\n", "", 1))
    assert "printed no vcc_ma_m18" in failing(case)


def test_missing_marker_fails(case):
    sheet = case / "datasheet.md"
    sheet.write_text(sheet.read_text().replace("<!-- end generated: maximum rf input -->", ""))
    assert "maximum rf input" in failing(case)


def test_usage():
    assert datasheet.main(["only", "two"]) == 2


def test_routed_picture_once_the_flow_has_run(case):
    assert "The routed trim_sar is pending" in generate(case)
    values = case / "values.csv"
    values.write_text(values.read_text() + "flow_violations,tt,0,,configured\n")
    assert "trim_sar_routed.png is missing" in failing(case)
    (case / "trim_sar_routed.png").write_bytes(b"\x89PNG")
    assert "![trim_sar after the stock OpenROAD flow](trim_sar_routed.png)" in generate(case)


def test_missing_picture_fails(case):
    sheet = case / "datasheet.md"
    sheet.write_text(sheet.read_text() + "\n![layout](da_core_layout.png)\n")
    assert "da_core_layout.png" in failing(case)


def test_lowest_rating_in_either_order(case):
    record = case / "max_input.txt"
    record.write_text(record.read_text().replace("max_input_dbm = -7\n", "max_input_dbm = -9.04\n", 1))
    text = generate(case)
    assert row_of(text, "3.1 GHz")[1] == "-9.1 dBm (cascode4)"
    assert row_of(text, "3.1 GHz")[-1] == "-9.1 dBm"
    assert "The absolute maximum RF input is -9.1 dBm." in text


def test_source_from_the_simulated_netlists(case):
    for corner in ("tt_vdd_2.625", "ss_hot_vdd_2.625"):
        (case / "vce" / corner).mkdir(parents=True)
        (case / "vce" / corner / "cells.spice").write_text("* The cells of bench vce\n* da_core, extracted by Magic\n.subckt da_core a b\n.ends\n")
    (case / "power" / "tt").mkdir(parents=True)
    (case / "power" / "tt" / "cells.spice").write_text("* The cells of bench power\n* da_core\n.subckt da_core a b\n.ends\n")
    text = generate(case)
    assert row_of(text, "peak Vce of any HBT, -18 dBm at 6.5 GHz")[-1] == "extracted core"
    assert row_of(text, "supply power after trim, no signal")[-1] == "schematic"
