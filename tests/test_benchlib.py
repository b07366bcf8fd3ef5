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


FINGERS = """* three fingers of one nfet, one of them turned round, a fourth on another gate, a pfet with m already
.subckt cell a b g h vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.0 as=0.1 ps=1.0 w=2 l=0.3
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.0 as=0.7 ps=5.0
+ w=2 l=0.3
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.0 as=0.2 ps=1.0 w=2 l=0.3
X3 a h b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.0 as=0.2 ps=1.0 w=2 l=0.3
X4 a g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3
X5 a g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3
C0 a vss 1f
.ends cell
"""


def test_merge_fingers_known_answer():
    text, before, after = benchlib.merge_fingers(FINGERS)
    assert (before, after) == (4, 2)  # the m= pfets are not counted or touched
    lines = [line for line in text.splitlines() if line.startswith("X")]
    merged = [line for line in lines if "m=3 mult=3" in line]
    assert len(merged) == 1
    words = dict(t.split("=") for t in merged[0].split() if "=" in t)
    # net a: X0 drain 0.3, X1 source 0.7, X2 drain 0.2 -> 1.2 / 3; net b: 0.1 + 0.5 + 0.2 -> 0.8 / 3
    assert merged[0].split()[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(words["ad"]) == pytest.approx(0.4) and float(words["as"]) == pytest.approx(0.8 / 3)
    assert float(words["pd"]) == pytest.approx(8.0 / 3) and float(words["ps"]) == pytest.approx(5.0 / 3)
    assert (words["w"], words["l"]) == ("2", "0.3")
    assert any(line.startswith("X3 a h b") and "m=" not in line for line in lines)  # another gate: its own
    assert sum("m=3" in line and "mult" not in line for line in lines) == 2  # given multipliers left alone
    assert "C0 a vss 1f" in text


def test_merge_fingers_keeps_sizes_apart_and_reads_suffixes():
    text, before, after = benchlib.merge_fingers(
        ".subckt c a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
        "X2 b g a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    assert (before, after) == (3, 2)  # 650000u and 0.65 are one width; 420000u is another
    assert benchlib.spice_number("2meg") == 2e6 and benchlib.spice_number("1.5m") == pytest.approx(1.5e-3)


def test_merge_fingers_refuses_a_garbled_transistor():
    with pytest.raises(benchlib.BenchError):
        benchlib.merge_fingers(".subckt c a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=2u\n.ends\n")
    with pytest.raises(benchlib.BenchError):
        benchlib.merge_fingers(".subckt c a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=wide l=1\n.ends\n")
    with pytest.raises(benchlib.BenchError):
        benchlib.merge_fingers(".subckt c a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n")


def test_merge_fingers_leaves_the_kits_standard_cells():
    cell = ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n")
    text, before, after = benchlib.merge_fingers(f".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n{cell}.ends\n"
                                                 f".subckt mine A VGND VNB Y\n{cell}.ends\n")
    assert (before, after) == (2, 1)                  # only the project's own subcircuit is merged
    kit = text.split(".ends")[0]
    assert "m=" not in kit and kit.count("sky130_fd_pr__nfet_01v8") == 2


def test_pfd_idle_ic_known_answer():
    text = benchlib.pfd_idle_ic("xcore", 1.8)
    assert text == ("v(xcore.xpfd.ux)=1.8 v(xcore.xpfd.us)=0 v(xcore.xpfd.uz)=1.8 "
                    "v(xcore.xpfd.dx)=1.8 v(xcore.xpfd.ds)=0 v(xcore.xpfd.dz)=1.8")
    # the supply sets the high nodes: 1.71 V at ss_hot, not half or twice it
    assert "v(xcore.xpfd.ux)=1.71 " in benchlib.pfd_idle_ic("xcore", 1.71)
    # the sense nodes up and the latch nodes down, never the other way round
    assert "v(xcore.xpfd.us)=0 " in text and "v(xcore.xpfd.ds)=0 " in text


def test_pfd_idle_ic_garbled():
    for core, vdd in (("", 1.8), ("Xcore ", 1.8), ("xcore", 0.0), ("xcore", -1.8), ("xcore", "1.8"), ("xcore", 18)):
        with pytest.raises(benchlib.BenchError):
            benchlib.pfd_idle_ic(core, vdd)


def test_lockdet_rest_ic_known_answer():
    text = benchlib.lockdet_rest_ic("xcore", 1.8)
    terms = dict(t.split("=") for t in text.split())
    assert len(terms) == 20
    # decided "in the window" and precharged: the outputs' low sides low, the integrating nodes at the supply
    assert terms["v(xcore.xlockdet.ohp)"] == "0" and terms["v(xcore.xlockdet.ohq)"] == "1.8"
    assert terms["v(xcore.xlockdet.olp)"] == "0" and terms["v(xcore.xlockdet.olq)"] == "1.8"
    assert terms["v(xcore.xlockdet.qh)"] == "0" and terms["v(xcore.xlockdet.qhb)"] == "1.8"
    assert terms["v(xcore.xlockdet.preh)"] == "0" and terms["v(xcore.xlockdet.dlq)"] == "1.8"
    assert "v(xcore.xlockdet.dhp)=1.89" in benchlib.lockdet_rest_ic("xcore", 1.89)
    for core, vdd in (("", 1.8), ("Xcore ", 1.8), ("xcore", 0.0), ("xcore", -1.8), ("xcore", "1.8"), ("xcore", 18)):
        with pytest.raises(benchlib.BenchError):
            benchlib.lockdet_rest_ic(core, vdd)


def test_physical_state_refuses_a_spurious_root():
    ok = {"xcore.osc": 1.95, "xcore.vsam": -0.6, "xcore.xlockdet.nb": 0.673}
    assert benchlib.physical_state(ok, 1.8) is ok
    # the root seen in bench loop at tt: 1486 V on the LO pair's source; and one below vss, in both orders
    for bad in ({**ok, "xcore.xlockdet.sal2": 1485.6}, {"xcore.xlockdet.t1": -3.04, **ok}):
        with pytest.raises(benchlib.BenchError, match="spurious"):
            benchlib.physical_state(bad, 1.8)
    # the bounds are the rails less and more 1.5 V: 3.29 V passes at 1.8 V, 3.31 V does not
    assert benchlib.physical_state({"n": 3.29, "m": -1.49}, 1.8)
    with pytest.raises(benchlib.BenchError):
        benchlib.physical_state({"n": 3.31}, 1.8)
    for garbled, vdd in (({}, 1.8), ({"n": "0.9"}, 1.8), ({"n": float("nan")}, 1.8), (ok, 0.0), ([], 1.8)):
        with pytest.raises(benchlib.BenchError):
            benchlib.physical_state(garbled, vdd)
