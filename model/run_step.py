"""The real-number model's response to a reference phase step, started as bench loop starts its transistor run.

Compiles model/tb_step.sv with model/drill_core_model.sv once (Icarus, `iverilog -g2012`) and runs it with
plusargs: the parameter file, the band and trim, the preset of vctrl (and of C1's node), the ring's frequency
measured open loop at that preset, and the first sampling error; ss_en = 1, fll_en = 0 for a number of
reference cycles. Returns the sampling error of every cycle.

Signs: a sampling error is osc's nearest locking (falling) crossing of vtrip minus the smp edge, as bench loop's
sampling errors are (drill_meas.sampling_points on smp edges and osc's falling crossings): negative when the
sample is late. Bench loop's first sampling error (its phase_error_start) is given in that sign.

    from run_step import StepModel
    model = StepModel(build_dir)                 # compiles into build_dir
    rows = model.run(params, band=13, trim=3, vc0=1.0108, f0_hz=1200.2e6, first_error_s=-104e-12, cycles=60,
                     workdir=run_dir)
    rows["sampling_error_s"]                     # one a reference cycle; also time_s, vctrl_v, f_mean_hz, ss_locked
    model.figures                                # at the preset: capture_hz (the sampler's capture range, as
                                                 # the model's handover assertion uses it), fc_hz (omega_c / 2 pi
                                                 # of the architecture's linear loop), kvco_hz_per_v

Command line: `python3 model/run_step.py --params FILE --band B --trim T --vc0 V --f0 HZ --err0=S --cycles N
--out CSV [--vc1 V] [--nsel S] [--build DIR]` writes the CSV (time_s,vctrl_v,sampling_error_s,f_mean_hz,ss_locked);
write a negative number as --err0=-1.04e-10 (argparse reads a lone -1.04e-10 as an option).
"""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MODEL = HERE / "drill_core_model.sv"
TB = HERE / "tb_step.sv"
COLUMNS = ("time_s", "vctrl_v", "sampling_error_s", "f_mean_hz", "ss_locked")
TIMEOUT_S = 600


class StepError(RuntimeError):
    """The model could not be compiled or run, or wrote something other than what was asked."""


def _number(name, x, *, positive=False):
    if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise StepError(f"{name}: a number is due, got {x!r}")
    x = float(x)
    if not math.isfinite(x) or (positive and x <= 0):
        raise StepError(f"{name}: {'a positive' if positive else 'a finite'} number is due, got {x!r}")
    return x


def _code(name, x):
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or not 0 <= x <= 15:
        raise StepError(f"{name}: a code 0..15 is due, got {x!r}")
    return int(x)


class StepModel:
    """tb_step compiled once into build_dir; run() may be called many times."""

    def __init__(self, build_dir):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise StepError(f"{tool} is not installed")
        self.build = Path(build_dir).resolve()
        self.build.mkdir(parents=True, exist_ok=True)
        self.vvp = self.build / "tb_step.vvp"
        self.figures = None
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.vvp), str(TB), str(MODEL)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
        if done.returncode != 0 or not self.vvp.is_file():
            raise StepError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")

    def run(self, params, *, band, trim, vc0, f0_hz, first_error_s, cycles, vc1=None, nsel=None, workdir=None,
            out_csv=None):
        """Runs the step; returns a numpy record array with COLUMNS, one row a reference cycle (cycles rows)."""
        params = Path(params).resolve()
        if not params.is_file():
            raise StepError(f"no parameter file {params}")
        band, trim = _code("band", band), _code("trim", trim)
        vc0 = _number("vc0", vc0)
        vc1 = vc0 if vc1 is None else _number("vc1", vc1)
        f0_hz = _number("f0_hz", f0_hz, positive=True)
        first_error_s = _number("first_error_s", first_error_s)
        if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
            raise StepError(f"cycles: a positive integer is due, got {cycles!r}")
        work = Path(workdir).resolve() if workdir is not None else self.build
        work.mkdir(parents=True, exist_ok=True)
        out = Path(out_csv).resolve() if out_csv is not None else work / "step.csv"
        if out.exists():
            out.unlink()
        args = ["vvp", "-n", str(self.vvp), f"+params={params}", f"+band={band}", f"+trim={trim}",
                f"+vc0={vc0:.12g}", f"+vc1={vc1:.12g}", f"+f0={f0_hz:.12g}", f"+err0={first_error_s:.12g}",
                f"+cycles={int(cycles)}", f"+out={out}"]
        if nsel is not None:
            args.append(f"+nsel={_code('nsel', nsel)}")
        done = subprocess.run(args, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=work)
        log = done.stdout + done.stderr
        (work / "step.log").write_text(log)
        if done.returncode != 0 or "FATAL" in log or "tb_step:" not in log:
            raise StepError(f"the step run failed ({done.returncode}):\n{log}")
        self.figures = _figures(log)
        return read_csv(out, cycles)


def _figures(log):
    """The model's figures at the preset, as tb_step prints them: capture_hz, fc_hz, kvco_hz_per_v."""
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["tb_step:", "capture_hz"] and len(words) == 7:
            try:
                got = {words[1]: float(words[2]), words[3]: float(words[4]), words[5]: float(words[6])}
            except ValueError:
                break
            if all(math.isfinite(x) for x in got.values()):
                return got
    raise StepError(f"tb_step printed no figures:\n{log}")


def read_csv(path, rows=None):
    """Reads a CSV that tb_step wrote; checks its header and (if given) its row count."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no step output {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise StepError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]], dtype=float).reshape(-1, len(COLUMNS))
    except ValueError as error:
        raise StepError(f"{path}: unparsed row ({error})") from None
    if not np.all(np.isfinite(data)):
        raise StepError(f"{path}: a value is not finite")
    if rows is not None and data.shape[0] != rows:
        raise StepError(f"{path}: {data.shape[0]} rows, {rows} asked for")
    return np.rec.fromarrays(data.T, names=list(COLUMNS))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--vc0", type=float, required=True)
    parser.add_argument("--vc1", type=float)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--err0", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--nsel", type=int)
    parser.add_argument("--out", required=True)
    parser.add_argument("--build", default=None, help="folder for the compiled testbench (default: beside --out)")
    a = parser.parse_args(argv)
    out = Path(a.out).resolve()
    try:
        model = StepModel(a.build or out.parent)
        rows = model.run(a.params, band=a.band, trim=a.trim, vc0=a.vc0, vc1=a.vc1, f0_hz=a.f0, first_error_s=a.err0,
                         cycles=a.cycles, nsel=a.nsel, workdir=out.parent, out_csv=out)
    except (StepError, subprocess.TimeoutExpired) as error:
        print(f"run_step: {error}", file=sys.stderr)
        return 1
    print(f"run_step: {len(rows)} cycles, last sampling error {rows['sampling_error_s'][-1]:.4e} s, written to {out}")
    print("run_step: at the preset " + ", ".join(f"{k} = {v:.6g}" for k, v in model.figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
