"""The control logic synthesises: Yosys (read_slang built in) reads rtl/*.sv with top drill_ctrl, synthesises it
with no error and no latch, and keeps every port."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def synth(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not installed"
    files = " ".join(str(f) for f in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {files} --top drill_ctrl; synth -top drill_ctrl; stat"
    done = subprocess.run([yosys, "-p", script], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    (tmp_path / "yosys.log").write_text(done.stdout + done.stderr)
    return done


def test_synthesis_has_no_error_and_no_latch(tmp_path):
    done = synth(tmp_path)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert not re.search(r"(?im)^\s*(error|ERROR)\b", log)
    stats = log[log.rindex("Printing statistics"):]
    assert not re.search(r"(?i)latch", stats), "a latch was inferred"
    assert not re.search(r"(?i)latch inferred|Latch inferred", log)
    cells = re.search(r"(?m)^\s+(\d+) cells$", stats)
    assert cells and int(cells.group(1)) > 1000          # the design, not an empty module
    flops = sum(int(n) for n in re.findall(r"(?m)^\s+(\d+)\s+\$_DFFE?_\w+$", stats))
    assert flops > 500
    ports = re.search(r"(?m)^\s+(\d+) port bits$", stats)
    assert ports and int(ports.group(1)) == 49           # 20 bits in, 29 out (BLOCKS.md's ports, drill_lockdet's
                                                         # win_hi and win_lo in, the FLL's gear and fine out)
