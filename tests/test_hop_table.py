"""Tests of tools/hop_table.py: hops of known times put in their classes, the worst and median right in either
order of the runs, a garbled log or a file without the markers failing."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import hop_table  # noqa: E402

TABLE = "\n".join(f"TABLE {n} band={8 + (n - 16) // 3} valid=1" for n in range(16, 31))


def log(hops):
    body = "\n".join(f"HOP {a} {b} lock_us={lk:.4f} settle_us={st:.4f} ss_locked=1" for a, b, lk, st in hops)
    return (f"{TABLE}\n{body}\nSUMMARY failures=0 false_lock=0 ungated=0 glitches=0 searches_after_lock=0 "
            "assertions=0 cycles=10\nDONE\n")


def test_classes_of_known_hops():
    table = {n: (8 + (n - 16) // 3, 1) for n in range(16, 31)}
    assert hop_table.hop_class(16, 17, table) == ("1", "up", True)        # bands 8 and 8
    assert hop_table.hop_class(18, 19, table) == ("1", "up", False)       # bands 8 and 9
    assert hop_table.hop_class(30, 16, table) == ("10..14", "down", False)
    assert hop_table.hop_class(20, 25, table) == ("5..9", "up", False)
    with pytest.raises(hop_table.HopTableError):
        hop_table.hop_class(20, 20, table)
    with pytest.raises(hop_table.HopTableError):
        hop_table.hop_class(20, 31, table)


@pytest.mark.parametrize("order", [1, -1])
def test_table_worst_median_and_counts(tmp_path, order):
    a = [(16, 17, 2.0, 3.0), (17, 16, 2.1, 2.5), (19, 20, 2.2, 1.0), (20, 19, 2.3, 4.5)]
    b = [(16, 17, 3.1, 3.5), (17, 16, 2.0, 2.0), (19, 20, 2.0, 2.0), (20, 19, 2.0, 2.0), (16, 17, 2.0, 1.5)]
    (tmp_path / "a.log").write_text(log(a[::order]))
    (tmp_path / "b.log").write_text(log(b[::order]))
    doc = tmp_path / "doc.md"
    doc.write_text(f"x\n{hop_table.BEGIN}\nold\n{hop_table.END}\ny\n")
    assert hop_table.main(["--commit", "abc1234", "--file", str(doc), f"tt={tmp_path / 'a.log'}",
                           f"ss_hot={tmp_path / 'b.log'}"]) == 0
    text = doc.read_text()
    assert "old" not in text and text.startswith("x\n") and text.endswith("y\n")
    rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:-1]] for ln in text.splitlines()
            if ln.startswith("| 1 channel")}
    # bands: 16..18 -> 8, 19..21 -> 9: every hop here stays in its band
    assert sorted(rows) == ["1 channel down, same band", "1 channel up, same band"]
    up = rows["1 channel up, same band"]        # tt 3.0, 1.0; ss_hot 3.5, 2.0, 1.5
    assert up == ["2 / 3", "2.00 / 3.00", "2.00 / 3.50", "3.50 (16 -> 17, ss_hot)", "3.10"]
    down = rows["1 channel down, same band"]    # tt 2.5, 4.5; ss_hot 2.0, 2.0
    assert down == ["2 / 2", "3.50 / 4.50", "2.00 / 2.00", "4.50 (20 -> 19, tt)", "2.30"]
    assert "worst 4.50 us at tt" in text


def test_garbled_or_missing_fails(tmp_path):
    (tmp_path / "bad.log").write_text("HOP 16 17 lock_us=x settle_us=1 ss_locked=1\n")
    doc = tmp_path / "doc.md"
    doc.write_text(f"{hop_table.BEGIN}\n{hop_table.END}\n")
    assert hop_table.main(["--commit", "abc1234", "--file", str(doc), f"tt={tmp_path / 'bad.log'}"]) == 1
    assert hop_table.main(["--commit", "abc1234", "--file", str(doc), f"tt={tmp_path / 'none.log'}"]) == 1
    (tmp_path / "ok.log").write_text(log([(16, 17, 1.0, 1.0)]))
    nomark = tmp_path / "nomark.md"
    nomark.write_text("no markers\n")
    assert hop_table.main(["--commit", "abc1234", "--file", str(nomark), f"tt={tmp_path / 'ok.log'}"]) == 1
    assert hop_table.main(["--commit", "not-a-rev", "--file", str(doc), f"tt={tmp_path / 'ok.log'}"]) == 1
