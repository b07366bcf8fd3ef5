"""tools/gain_set.py: bench logic's gain set written from bench model's own parameter file, naming its commit."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import gain_set  # noqa: E402
import logic  # noqa: E402
import rtl_model  # noqa: E402
from benchlib import BenchError  # noqa: E402

GAIN_SETS = ROOT / "benches" / "logic" / "gain_sets"


def run_file(tmp_path, note):
    """A bench model parameter file: a committed gain set's parameters under bench model's own comments."""
    body = [line for line in (GAIN_SETS / "params_tt.txt").read_text().splitlines() if not line.startswith("#")]
    path = tmp_path / "drill_params.txt"
    path.write_text("\n".join([f"# DRILL model parameters at corner tt, measured by benches/gains.py {note}"] + body) + "\n")
    return path


def test_gain_set_names_the_run_and_its_commit(tmp_path):
    out = gain_set.gain_set(run_file(tmp_path, "in this bench's run at commit 0123abc"), tmp_path)
    assert out == tmp_path / "params_tt.txt"
    first = out.read_text().splitlines()[0]
    assert "commit 0123abc" in first and "tools/gain_set.py" in first and "make gain-set CORNER=tt" in first
    logic.check_source(out)             # bench logic takes it
    # the parameters are the run's, unchanged
    assert [line for line in out.read_text().splitlines() if not line.startswith("#")] == \
        [line for line in (GAIN_SETS / "params_tt.txt").read_text().splitlines() if not line.startswith("#")]


def test_gain_set_refuses_a_run_without_a_clean_commit(tmp_path):
    for note in ["in this bench's run", "in this bench's run at commit 0123abc + changes",
                 "at commit 0123abc, again at commit 4567def"]:
        with pytest.raises(BenchError):
            gain_set.gain_set(run_file(tmp_path, note), tmp_path / "out")
    # bench model's own partial file (the codes that the model does not sample at not measured) is refused
    part = run_file(tmp_path, "in this bench's run at commit 0123abc")
    part.write_text(re.sub(r"(?m)^(kpd_c_per_s 16 )(\S+)", r"\1-", part.read_text()))
    with pytest.raises(BenchError):
        gain_set.gain_set(part, tmp_path / "out")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("# at commit 0123abc\ncorner tt\nr_ohm many\n")
    with pytest.raises(BenchError):
        gain_set.gain_set(garbled, tmp_path / "out")


def test_committed_gain_sets_name_their_commit():
    for corner in ("tt", "ss_hot", "ff_cold"):
        logic.check_source(GAIN_SETS / f"params_{corner}.txt")
