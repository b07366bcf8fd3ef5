"""Tests of the trim map's generator (benches/logic/trim_constants.py): the SystemVerilog it writes is the map it
fitted, negative constants included (a lower loop gain puts thresholds below zero)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import trim_constants  # noqa: E402


def test_sv_int_writes_negative_values_as_negated_literals():
    assert trim_constants.sv_int(10, 18) == "10'sd18"
    assert trim_constants.sv_int(10, 0) == "10'sd0"
    assert trim_constants.sv_int(10, -18) == "-10'sd18"
    assert "'sd-" not in trim_constants.sv_int(10, -1)


def _tables(b):
    kpd = [2.0 ** (-16 + 0.25 * k) for k in range(16)]
    return trim_constants.tables_for(1.5, b, kpd)


def test_generated_map_with_negative_thresholds_compiles_and_matches_python(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is needed: the test fails without it"
    # b chosen so that the first thresholds are negative
    logc, logn, th = _tables(-14.5)
    assert min(th) < 0, "the case must hold negative thresholds"
    text = trim_constants.sv_text("test", 1.5, -14.5, logc, logn, th, ["none"])
    assert "'sd-" not in text
    (tmp_path / "map.sv").write_text(text)
    cases = [(c, n) for c in (1, 5, 9, 14, 20, 33, 63, 200) for n in (16, 23, 30)]
    tb = ["module tb; logic [7:0] count; logic [4:0] chan; wire [3:0] trim;",
          "drill_trim_map u (.count(count), .chan(chan), .trim(trim));", "initial begin"]
    for c, n in cases:
        tb.append(f"count = 8'd{c}; chan = 5'd{n}; #1 $display(\"T %0d %0d %0d\", count, chan, trim);")
    tb += ["end", "endmodule"]
    (tmp_path / "tb.sv").write_text("\n".join(tb) + "\n")
    out = tmp_path / "a.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(tmp_path / "tb.sv"), str(tmp_path / "map.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    got = {(int(a), int(b)): int(t) for _, a, b, t in (l.split() for l in run.stdout.splitlines() if l.startswith("T "))}
    assert len(got) == len(cases)
    for c, n in cases:
        assert got[(c, n)] == trim_constants.trim_of(c, n, logc, logn, th), (c, n)
