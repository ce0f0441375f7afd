import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from leyra import matching

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "da_core.gds"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, "layout/da_core.py", str(gds)], cwd=ROOT, check=True)
    return gds


def altered(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell("da_core"))
    layout.write(str(target))
    return target


def test_drawn_core_matches(drawn, capsys):
    assert matching.check(drawn) == []
    assert matching.main([str(drawn)]) == 0
    assert capsys.readouterr().out.startswith("matching PASS: 4 gain cells")


def test_half_line_capacitor_is_caught(drawn, tmp_path):
    def halve(layout, top):
        third = matching.gain_cells(top)[2].dbbox()
        line_cap = next(instance for instance in top.each_inst()
                        if instance.cell.name.startswith("cmim") and third.contains(instance.dbbox().center()))
        line_cap.flatten()
        shapes = top.shapes(layout.layer(*matching.MIM))
        plate = next(shape for shape in shapes.each() if third.contains(shape.dbbox().center()))
        box = plate.dbox
        plate.dbox = db.DBox(box.left, box.bottom, box.right, box.bottom + box.height() / 2)

    problems = matching.check(altered(drawn, tmp_path / "half.gds", halve))
    assert len(problems) == 1
    assert problems[0].startswith("cell 3 differs from cell 1: cmim (9.71 x 4.855 um)")


def test_moved_cell_is_caught(drawn, tmp_path):
    def shift(layout, top):
        last = matching.gain_cells(top)[3]
        last.dcplx_trans = db.DCplxTrans(db.DVector(0.1, 0)) * last.dcplx_trans

    problems = matching.check(altered(drawn, tmp_path / "moved.gds", shift))
    assert any("not at one pitch" in line for line in problems)


def test_unlabelled_line_node_is_caught(drawn, tmp_path):
    def unlabel(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                if shape.text.string == "c2":
                    top.shapes(index).erase(shape)

    problems = matching.check(altered(drawn, tmp_path / "unlabelled.gds", unlabel))
    assert problems == ["the line node c2 has 0 labels on metal in da_core, not one"]


def test_missing_or_garbled_layout_fails(drawn, tmp_path, capsys):
    with pytest.raises(matching.MatchingError, match="no layout"):
        matching.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no GDS stream\n" * 10)
    with pytest.raises(matching.MatchingError, match="cannot read"):
        matching.check(garbled)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(drawn.read_bytes()[:5000])
    assert matching.main([str(cut)]) == 1
    assert capsys.readouterr().out.startswith("matching FAIL: cannot read")
