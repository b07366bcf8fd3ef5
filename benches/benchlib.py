"""What DRILL's command benches share: the corner that sign-off hands them, kit cells for the bench's own
instances, and running ngspice so that any error stops the bench.

A command bench runs from the project's root with SIGNOFF_HEADER (the corner's models, .temp and .param vdd),
SIGNOFF_NETLIST (the listed cells' subcircuits, with the kit cells that they use) and SIGNOFF_DIR (its own run
folder) set. It writes its decks there, and exits non-zero when a simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines of ngspice's output that mean the run is void.
ERRORS = re.compile(r"(?im)^\s*(?:error\b.*|.*\bfatal\b.*|.*timestep too small.*|.*singular matrix.*|"
                    r".*could not find a valid modelname.*|.*unknown subckt.*|.*no such vector.*|.*simulation\(s\) aborted.*)$")


class BenchError(RuntimeError):
    """A bench that can't give its figures."""


def corner():
    """The corner that sign-off gives: {'header', 'netlist', 'dir', 'vdd', 'temp', 'name'}; every one required."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "name": "SIGNOFF_CORNER"}
    missing = [env for env in names.values() if not os.environ.get(env)]
    if missing:
        raise BenchError(f"not run by sign-off: {', '.join(missing)} unset (use signoff sim signoff/drill.toml BENCH)")
    told = {key: os.environ[env] for key, env in names.items()}
    for key in ("header", "netlist"):
        if not Path(told[key]).is_file():
            raise BenchError(f"{names[key]} names no file: {told[key]}")
    try:
        told["vdd"], told["temp"] = float(told["vdd"]), float(told["temp"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {told['vdd']!r}, {told['temp']!r}") from None
    told["dir"] = Path(told["dir"])
    told["dir"].mkdir(parents=True, exist_ok=True)
    return told


def defined_subckts(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def kit_cells(names, already=""):
    """The kit's subcircuits of the standard cells named, less those that `already` defines."""
    text = KIT_CELLS.read_text()
    have = defined_subckts(already)
    out = []
    for name in names:
        if name.lower() in have:
            continue
        found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not found:
            raise BenchError(f"the kit has no standard cell {name} in {KIT_CELLS}")
        out.append(found[0])
    return "\n".join(out) + "\n"


def run_ngspice(deck_path, log_path):
    """Run one deck in its folder on one thread; raise BenchError on an error line or a crash. No time-out of
    its own: a run that hangs is stopped by sign-off's time-out for the whole bench (the bench's minutes), so
    that no figure depends on how busy the machine is."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = [line.strip() for line in ERRORS.findall(log)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck_path} (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + str(log_path)}")
    return log


def measured(log, name):
    """The value of `name = number` that ngspice printed (meas or print); raise if absent or not a number."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"ngspice printed no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"ngspice printed {name} = {found[-1]!r}, not a number") from None


def say(name, value, fmt="{:.6g}"):
    """Print one figure as sign-off reads it."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def main_guard(function):
    """Run a bench's main; any BenchError or ValueError ends it with a message and exit status 1."""
    try:
        function()
    except (BenchError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
