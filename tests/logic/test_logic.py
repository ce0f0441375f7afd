import shutil

import pytest

from leyra import logic

SOURCES = ["rtl/trim_sar.sv", "tests/logic/sense_model.sv", "tests/logic/trim_sar_tb.sv",
           "tests/logic/trim_sar_reset_tb.sv"]

@pytest.fixture
def tree(tmp_path, monkeypatch):
    for path in SOURCES:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(logic.ROOT / path, tmp_path / path)
    (tmp_path / "out").mkdir()
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def figures(output):
    return [line for line in output.splitlines() if " = " in line and not line.startswith("error")]


def test_clean_rtl_passes(tree, capsys):
    assert logic.main([str(tree / "out")]) == 0
    output = capsys.readouterr().out
    assert "failures = 0" in output.splitlines()
    assert "reset_x_outputs = 0" in output.splitlines()


@pytest.mark.parametrize("old, new", [("    if (cmp)\n", "    if (!cmp)\n"),
                                      ("      if (busy || closing) begin\n", "      if (busy) begin\n")])
def test_design_slip_fails_checks(tree, capsys, old, new):
    edit(tree / "rtl/trim_sar.sv", old, new)
    assert logic.main([str(tree / "out")]) == 0
    found = dict(line.split(" = ") for line in figures(capsys.readouterr().out))
    assert int(found["failures"]) > 0


@pytest.mark.parametrize("case", ["build", "fatal", "missing", "hang"])
def test_broken_bench_prints_no_figure(tree, capsys, monkeypatch, case):
    if case == "build":
        edit(tree / "rtl/trim_sar.sv", "endmodule", "endmodul")
    elif case == "fatal":
        edit(tree / "tests/logic/trim_sar_tb.sv", "MAX_CYCLES = 100000", "MAX_CYCLES = 100")
    elif case == "missing":
        edit(tree / "tests/logic/trim_sar_reset_tb.sv", '$display("reset_x_outputs = %0d", $countones(unknown_seen));', "")
    else:
        edit(tree / "tests/logic/trim_sar_tb.sv", '$display("checks = %0d", checks);', "forever checks++;")
        monkeypatch.setattr(logic, "BENCH_SECONDS", 5)
    assert logic.main([str(tree / "out")]) == 1
    output = capsys.readouterr().out
    assert figures(output) == []
    assert output.startswith("error:")
