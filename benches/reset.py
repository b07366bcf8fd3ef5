"""Bench `reset`: the reset test of DRILL's control logic (rtl/*.sv, top drill_ctrl) in Icarus
(iverilog -g2012), a command bench with no_corners (no transistor corner bears on it).

benches/logic/tb_reset.sv drives drill_ctrl through power-up with every input unknown and no clock, reset held
with the clock running and the inputs still unknown, release between clock edges, a running start (div_out
toggling, PFD pulses, register writes) and reset asserted again between clock edges, and looks at every one of
drill_ctrl's 29 output bits after each step (tb_reset.sv's header lists the checks).

Figure (printed as "unknown_outputs = number"; sign-off reads it as reset.unknown_outputs):
  unknown_outputs   output bits found unknown (x or z) at any of the checks, each bit counted once

A run that can't give the figure (no iverilog, a compile error, a crash, a line of output it does not know, no
RESET or DONE line) ends the bench with exit status 1.

    python3 benches/reset.py [--rtl DIR] [--out DIR]
--rtl tests another copy of the RTL (tests/test_logic_reset.py plants an unknown output in one); --out is the run
folder when sign-off's SIGNOFF_DIR is not set.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "benches" / "logic" / "tb_reset.sv"
OUTPUT_BITS = 29


class ResetError(RuntimeError):
    """A reset test that can't give its figure."""


_LINES = {
    "UNKNOWN": re.compile(r"^UNKNOWN (\w+) (\w+(?:\[\d+\])?)$"),
    "VALUE": re.compile(r"^VALUE (\w+) (.+)$"),
    "RESET": re.compile(r"^RESET checks=(\d+) unknown_bits=(\d+)$"),
    "DONE": re.compile(r"^DONE$"),
}
_IGNORED = re.compile(r"^\S+: \$finish called at \d+ \(\d*[munpf]?s\)$")


def parse(text):
    """{'unknown': [(check, bit)], 'values': {name: text}, 'checks': n, 'unknown_bits': n}; ResetError otherwise."""
    out = {"unknown": [], "values": {}, "checks": None, "unknown_bits": None}
    done = False
    for lineno, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        tag = line.split(" ", 1)[0]
        pattern = _LINES.get(tag)
        if pattern is None:
            if _IGNORED.match(line):
                continue
            raise ResetError(f"line {lineno} is not the reset test's: {line!r}")
        m = pattern.match(line)
        if not m:
            raise ResetError(f"line {lineno} is a garbled {tag} line: {line!r}")
        if done:
            raise ResetError(f"line {lineno} after DONE: {line!r}")
        if tag == "UNKNOWN":
            out["unknown"].append(m.groups())
        elif tag == "VALUE":
            out["values"][m.group(1)] = m.group(2)
        elif tag == "RESET":
            if out["checks"] is not None:
                raise ResetError("two RESET lines")
            out["checks"], out["unknown_bits"] = int(m.group(1)), int(m.group(2))
        else:
            done = True
    if out["checks"] is None or not done:
        raise ResetError("no RESET or no DONE line: the test did not finish")
    if out["unknown_bits"] != len({bit for _, bit in out["unknown"]}):
        raise ResetError(f"RESET says {out['unknown_bits']} unknown bits, the UNKNOWN lines "
                         f"{len({bit for _, bit in out['unknown']})}")
    if not 0 <= out["unknown_bits"] <= OUTPUT_BITS or out["checks"] == 0:
        raise ResetError(f"RESET line out of range: {out}")
    return out


def run(rtl_dir, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rtl = sorted(Path(rtl_dir).glob("*.sv"))
    if not rtl:
        raise ResetError(f"no RTL in {rtl_dir}")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetError(f"{tool} is not installed")
    vvp = out_dir / "reset.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(vvp), str(TB)] + [str(f) for f in rtl],
                          capture_output=True, text=True)
    (out_dir / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    try:
        done = subprocess.run(["vvp", "-n", str(vvp.resolve())], capture_output=True, text=True, timeout=300,
                              cwd=out_dir)
    except subprocess.TimeoutExpired:
        raise ResetError("the reset test did not end within 300 s") from None
    log = done.stdout + done.stderr
    (out_dir / "reset.log").write_text(log)
    if done.returncode != 0:
        raise ResetError(f"vvp exit {done.returncode}: {log.strip()[-400:]}")
    return parse(log)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--rtl", default=str(ROOT / "rtl"))
    ap.add_argument("--out", default=None)
    args = ap.parse_args(argv)
    out = os.environ.get("SIGNOFF_DIR") or args.out
    if not out:
        print("bench failed: no run folder (SIGNOFF_DIR unset and no --out)", file=sys.stderr)
        return 1
    try:
        res = run(args.rtl, out)
    except (ResetError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    for check, bit in res["unknown"]:
        print(f"reset: {bit} unknown at check {check}")
    for name, value in res["values"].items():
        print(f"reset: in reset {name} {value.replace('=', ' ')}")
    print(f"reset: {res['checks']} checks of {OUTPUT_BITS} output bits")
    print(f"unknown_outputs = {res['unknown_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
