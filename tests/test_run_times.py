"""Tests of tools/run_times.py: run folders with known file times give their spans and sums; a missing or empty
folder fails."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def touch(path, t):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (t, t))


def make_run(folder, start, minutes):
    touch(folder / "command.log.cmd", start)
    touch(folder / "gains" / "deck.sp", start + 30)
    touch(folder / "command.log", start + 60 * minutes)


def test_known_spans_and_sums(tmp_path, capsys):
    make_run(tmp_path / "spec" / "loop" / "tt", 1000.0, 30.0)
    make_run(tmp_path / "spec" / "loop" / "ss_hot", 5000.0, 12.0)
    make_run(tmp_path / "spec" / "model" / "tt", 100.0, 7.5)
    make_run(tmp_path / "faults" / "pump" / "run" / "spec" / "model" / "tt", 9000.0, 20.0)
    touch(tmp_path / "faults" / "pump" / "patch.log.cmd", 8990.0)     # a tool run logged beside its command
    touch(tmp_path / "faults" / "pump" / "patch.log", 9020.0)
    touch(tmp_path / "faults" / "pump" / "run.log.cmd", 8995.0)       # the copy's whole run, beside its folder run/:
    touch(tmp_path / "faults" / "pump" / "run.log", 10300.0)          # its runs count themselves, not it again
    touch(tmp_path / "faults" / "other.log", 10000.0)                 # a log with no command file: not a run
    got = run_times.run_times(tmp_path)
    assert sorted(got) == ["faults/pump", "faults/pump/run/spec/model", "spec/loop", "spec/model"]
    assert dict(got["faults/pump"]) == pytest.approx({"patch": 0.5})
    assert dict(got["spec/loop"]) == pytest.approx({"tt": 30.0, "ss_hot": 12.0})
    assert dict(got["spec/model"]) == pytest.approx({"tt": 7.5})
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "total: 70.0 core-minutes" in out
    assert "spec/loop: 42.0 min" in out


def test_missing_or_empty_fails(tmp_path, capsys):
    assert run_times.main([str(tmp_path / "absent")]) == 1
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    assert run_times.main([str(tmp_path / "empty")]) == 1
    make_run(tmp_path / "one", 0.0, 1.0)
    with pytest.raises(run_times.RunTimesError):
        run_times.run_times(tmp_path / "one")
