"""benches/benchlib.py: what a figure's netlists are, read from the configuration; how a plot names its run."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import benchlib  # noqa: E402


def test_netlist_source_from_the_configuration(tmp_path):
    conf = tmp_path / "a.toml"
    conf.write_text('[library]\ncells = ["drill_vco", "drill_pump"]\nschematic = "blocks/{cell}.spice"\n')
    assert benchlib.netlist_source(conf) == "the schematic"
    conf.write_text('[library]\ncells = ["drill_pump", "drill_vco"]\n[[cell]]\nname = "drill_vco"\n'
                    'layout = "build/layout/drill_vco.gds"\n[[cell]]\nname = "drill_pump"\nlayout = ""\n')
    assert benchlib.netlist_source(conf) == "the schematic, with drill_vco extracted from its layout"
    # a layout for every cell from the library, taken away for one
    conf.write_text('[library]\ncells = ["drill_pump", "drill_vco"]\nlayout = "build/{cell}.gds"\n'
                    '[[cell]]\nname = "drill_pump"\nlayout = ""\n')
    assert benchlib.netlist_source(conf) == "the schematic, with drill_vco extracted from its layout"
    # the project's own configuration can be read
    assert benchlib.netlist_source().startswith("the schematic")


def test_params_source_token(tmp_path):
    conf = tmp_path / "a.toml"
    conf.write_text('[library]\ncells = ["drill_vco", "drill_pump"]\n')
    assert benchlib.params_source(conf) == "schematic"
    conf.write_text('[library]\ncells = ["drill_vco"]\n[[cell]]\nname = "drill_vco"\nlayout = "x.gds"\n')
    assert benchlib.params_source(conf) == "extracted"
    with pytest.raises(benchlib.BenchError):
        benchlib.params_source(tmp_path / "none.toml")


def test_netlist_source_garbled_or_missing_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[library\ncells = 3\n")
    with pytest.raises(benchlib.BenchError, match="can't be read"):
        benchlib.netlist_source(bad)
    with pytest.raises(benchlib.BenchError, match="can't be read"):
        benchlib.netlist_source(tmp_path / "none.toml")


def test_run_label_names_target_bench_corner_and_commit(tmp_path):
    label = benchlib.run_label(ROOT / "build" / "runs" / "loop" / "spec" / "loop" / "tt")
    assert label.startswith("make loop, loop at tt, commit ")
    assert benchlib.git_commit() in label
    # a folder outside the project is named by its last part alone: no machine's path
    outside = benchlib.run_label(tmp_path / "scratch" / "tt")
    assert outside.startswith("run tt, commit ") and str(tmp_path) not in outside
