"""Bench `flow`: the control logic, drill_ctrl, through the stock OpenROAD flow for sky130hd, and its timing.

Run from the project's root by `make flow-bench` (folder build/runs/flow, or $SIGNOFF_DIR where sign-off sets it);
no transistor corner bears on it: the flow times its own two Liberty corners. It was a bench of
signoff/drill.toml in the CI run at commit 9f2feec (all seven flow rows met) and is not one now: its 35
CPU-minutes take CI past its budget of 200 core-minutes (signoff/pending). Steps:
 1. `make flow`: ORFS's own Makefile ($FLOW_HOME) on flow/config.mk, writing build/flow only (synthesis of
    rtl/*.sv by slang and Yosys, floorplan, placement, clock tree, global and detailed routing with antenna
    repair, the flow's RC extraction); its output goes to flow.log in the bench's folder;
 2. flow/report.tcl in OpenROAD at each corner, one Liberty loaded at a time (slow: ss 100 C 1.60 V; fast: ff
    -40 C 1.95 V, the files of flow/config.mk): the worst setup and hold slack on the final database with the
    flow's parasitics, the derate that the timing applied read back from the run (a path's arrival with the
    SDC's derate against the same endpoint's without it), and check_antennas's nets in violation;
 3. the detailed router's last count of violations (the final iteration's "Number of violations = N" of the
    route log).
Figures (name = number): setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
derate_pct (the least of the late and early derates read back at both corners), route_violations,
antenna_violations (the larger count of the two corners' checks); and, reported: cells (the final design's
standard cells, tap cells aside; fill cells are not counted), die_area_um2, power_mw (the flow's own estimate).
A failed flow, a missing report or log, or a line that can't be read ends the bench with exit status 1.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402

ROOT = benchlib.ROOT
BASE = ROOT / "build" / "flow"
RESULTS = BASE / "results" / "sky130hd" / "drill_ctrl" / "base"
LOGS = BASE / "logs" / "sky130hd" / "drill_ctrl" / "base"
REPORT_TCL = ROOT / "flow" / "report.tcl"
CONFIG = ROOT / "flow" / "config.mk"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

REPORT = re.compile(r"^flow_report corner=(\S+) setup_ns=(\S+) hold_ns=(\S+) late_derate_pct=(\S+) "
                    r"early_derate_pct=(\S+) antenna_nets=(\d+)\s*$", re.M)
ROUTE = re.compile(r"Number of violations = (\d+)")


def corner_libs(config_text):
    """{'slow': Liberty path, 'fast': Liberty path} from flow/config.mk's SLOW_LIB_FILES and FAST_LIB_FILES (one
    file each, $(PDK_ROOT) expanded); BenchError when either is missing or names more than one file."""
    out = {}
    for corner in ("slow", "fast"):
        found = re.findall(rf"(?m)^export {corner.upper()}_LIB_FILES\s*=\s*(.+?)\s*$", config_text)
        if len(found) != 1 or len(found[0].split()) != 1:
            raise BenchError(f"flow/config.mk gives no single {corner.upper()}_LIB_FILES")
        out[corner] = Path(found[0].replace("$(PDK_ROOT)", os.environ.get("PDK_ROOT", "/opt/pdk")))
    return out


def parse_report(text, corner):
    """The figures of flow/report.tcl's one line for `corner`: {'setup', 'hold', 'late', 'early', 'antenna'};
    BenchError when the line is missing, doubled, for another corner or not numbers."""
    found = REPORT.findall(text)
    if len(found) != 1:
        raise BenchError(f"the timing report at {corner} printed {len(found)} flow_report lines, one due")
    name, *values = found[0]
    if name != corner:
        raise BenchError(f"the timing report for {corner} names the corner {name}")
    try:
        setup, hold, late, early = (float(v) for v in values[:4])
        antenna = int(values[4])
    except ValueError:
        raise BenchError(f"the timing report at {corner} holds a value that is not a number: {found[0]}") from None
    return {"setup": setup, "hold": hold, "late": late, "early": early, "antenna": antenna}


def route_violations(log_text):
    """The detailed router's count of violations after its last iteration; BenchError when the log has none."""
    found = ROUTE.findall(log_text)
    if not found:
        raise BenchError("the detailed-route log gives no count of violations")
    return int(found[-1])


def summary(reports, route):
    """The bench's figures from the two corners' reports and the route count."""
    for corner in ("slow", "fast"):
        if corner not in reports:
            raise BenchError(f"no timing report at the {corner} corner")
    derates = [reports[c][k] for c in ("slow", "fast") for k in ("late", "early")]
    return {"setup_slack_slow_ns": reports["slow"]["setup"], "hold_slack_slow_ns": reports["slow"]["hold"],
            "setup_slack_fast_ns": reports["fast"]["setup"], "hold_slack_fast_ns": reports["fast"]["hold"],
            "derate_pct": min(derates), "route_violations": route,
            "antenna_violations": max(reports[c]["antenna"] for c in ("slow", "fast"))}


def design_figures(metrics):
    """Reported figures from the flow's final metrics (6_report.json): cells, die area, power."""
    try:
        # the flow's standard-cell count holds the tap cells and not the fill cells
        cells = (metrics["finish__design__instance__count__stdcell"]
                 - metrics.get("finish__design__instance__count__class:tap_cell", 0))
        return {"cells": float(cells), "die_area_um2": float(metrics["finish__design__die__area"]),
                "power_mw": float(metrics["finish__power__total"]) * 1e3}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the flow's final metrics lack a figure: {error!r}") from None


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["make", "flow"], cwd=ROOT, capture_output=True, text=True)
    (folder / "flow.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"make flow failed (exit {done.returncode}): see {folder / 'flow.log'}")
    for need in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (RESULTS / need).is_file():
            raise BenchError(f"the flow wrote no {RESULTS / need}")
    reports = {}
    for corner, lib in corner_libs(CONFIG.read_text()).items():
        env = os.environ | {"FLOW_RESULTS": str(RESULTS), "FLOW_LIB": str(lib), "FLOW_CORNER": corner}
        sta = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT_TCL)], cwd=folder, capture_output=True,
                             text=True, env=env)
        (folder / f"report_{corner}.log").write_text(sta.stdout + sta.stderr)
        if sta.returncode != 0:
            raise BenchError(f"the timing report at {corner} failed (exit {sta.returncode})")
        reports[corner] = parse_report(sta.stdout, corner)
    route_log = LOGS / "5_2_route.log"
    if not route_log.is_file():
        raise BenchError(f"no detailed-route log {route_log}")
    figures = summary(reports, route_violations(route_log.read_text()))
    metrics_path = LOGS / "6_report.json"
    if not metrics_path.is_file():
        raise BenchError(f"no final metrics {metrics_path}")
    figures.update(design_figures(json.loads(metrics_path.read_text())))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "flow"))
    for name, value in run(folder).items():
        benchlib.say(name, value)


if __name__ == "__main__":
    benchlib.main_guard(main)
