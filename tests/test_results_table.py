"""tools/results_table.py: sign-off's table goes between the markers, named; bad inputs fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_table_goes_between_the_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# title\n\n<!-- results:begin -->\nPLACEHOLDER\n<!-- results:end -->\n\nafter\n")
    results_table.main([str(CASES / "results_ok"), str(doc)])
    text = doc.read_text()
    assert "PLACEHOLDER" not in text and text.startswith("# title") and text.rstrip().endswith("after")
    assert "| reference spur at 1200 MHz in the closed-loop transistor run | <= -32 | -30.7 |" in text
    assert "transistor figure from the schematic" in text and "(model)" in text and "results_ok" in text
    results_table.main(["--commit", "abc1234", str(CASES / "results_ok"), str(doc)])  # again: the block is replaced, not added
    assert doc.read_text().count("<!-- results:begin -->") == 1 and "commit abc1234" in doc.read_text()


def test_garbled_or_missing_input_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("<!-- results:begin -->\n<!-- results:end -->\n")
    with pytest.raises(SystemExit, match="not a row of 8 cells"):
        results_table.main([str(CASES / "results_garbled"), str(doc)])
    with pytest.raises(SystemExit, match="does not exist"):
        results_table.main([str(tmp_path / "nothing"), str(doc)])
    bare = tmp_path / "bare.md"
    bare.write_text("no markers here\n")
    with pytest.raises(SystemExit, match="no .* markers"):
        results_table.main([str(CASES / "results_ok"), str(bare)])


def test_run_folder_never_shown_as_a_machine_path(tmp_path):
    import results_table as rt
    inside = rt.ROOT / "build" / "signoff" / "drill"
    assert rt.shown_folder(inside) == "build/signoff/drill"
    clone = tmp_path / "clone"
    (clone / ".git").mkdir(parents=True)
    run = clone / "build" / "signoff" / "drill"
    run.mkdir(parents=True)
    assert rt.shown_folder(run) == "build/signoff/drill of another checkout"
    loose = tmp_path / "loose" / "drill"
    loose.mkdir(parents=True)
    got = rt.shown_folder(loose)
    assert str(tmp_path) not in got and got.startswith("drill")
