"""Bench `loop` and bench `model`: DRILL's blocks measured at the corner that sign-off gives, the loop model
built from them, and (bench loop) the whole transistor loop at channel 30 (1200 MHz), locked from a preset
band and control voltage with a phase error, compared with the model's response to the same start.

    python3 benches/loop.py            bench loop   (signoff sim signoff/drill.toml loop --corner tt)
    python3 benches/loop.py model      bench model  (signoff sim signoff/drill.toml model --corner tt)
    python3 benches/loop.py quarter    one locked run at a quarter of the time step (make quarter)
    python3 benches/loop.py capture    the sampler's capture range on transistors (make capture)
    python3 benches/loop.py --plot RUN_FOLDER PNG        the lock transient of a run's loop.csv
    python3 benches/loop.py --plot-step RUN_FOLDER PNG   transistors against the model, from loop_step.csv

Every leaf block comes from $SIGNOFF_NETLIST and the levels above (drill_div, drill_core) are included from
blocks/. One ngspice runs at a time. Bench model: the block measurements (benches/gains.py, every band and trim
code) write drill_params.txt (model/PARAMS.md) in the run folder, and the control logic closed around the
real-number model (benches/rtl_model.py) gives the band and the trim that the logic chooses for each channel.
Bench loop: the logic's band and trim for channel 30 come from the logic closed around the model (an FLL-only
cold start: the same calibration, no sampling) on the loop's own block measurements, the calibration stages of
benches/gains.py (own_blocks: the filter, the FLL pump, every band's curve, the PFD, the settling times): no
committed gain set. The loop then measures, in its own run, what the model's response at that band and trim uses
(loop_params: the ring's edge there, the sampler's memory and aperture, the detector and pump at that trim) and
writes its own drill_params.txt, a partial file (model/PARAMS.md): the other trim codes and the window detector,
which no run of the bench uses, are not measured ('-'), and the model refuses to sample on them.

Bench loop's transistor deck: the codes (band, trim, nsel and the enables) are held by kit tie cells, as the
logic holds them after handover: ss_en = 1, fll_en = 0 (the FLL pump present and off), en = 1 (bias, divider
and PFD running), clk_en = 1, vc_mid = 0. The reference is a 40 MHz square through 50 ohm with 0.5 ns edges;
clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 200 fF of wire; ref_clk, div_out, up and dn drive kit
cells standing for the logic's inputs. The tie cells, the load and the logic's inputs draw from their own
supply, so that power_mw is DRILL's alone. Steps, each a transient of that deck:
 1. check: open loop (ss_en = 0: the pump off, the sampler sampling) from the preset vctrl (the vctrl at
    which the block measurements' running ring, with the sampler's loads, reaches 1200 MHz: channel30's settled
    ring, read 80 ns and more after its start): the ring's mean frequency over the last of CHECK_CYCLES whole
    reference cycles; a preset more than PRESET_TOL off is corrected (secant) and checked again, PRESET_CHECKS in all;
 2. phase: the check's last cycle gives where the sampling edge falls on the ring's waveform; the model,
    started START_ERROR of a VCO period after a locking (falling) crossing of osc, gives the lock point that
    the loop settles to, and the reference's first edge is moved later (by less than a VCO period) so that the
    first sample lands START_STEP of a period (41.7 ps at 1200 MHz) before that lock point: the phase step of
    the run (loop.phase_step_ps, measured against the run's own settled error; at least MIN_STEP of a period);
 3. the model predicts the lock time of that start;
 4. lock: one ngspice (pipe mode) runs the closed loop to the first edge plus LOCK_FIRST of that lock time
    plus the judged cycles (JUDGED_CYCLES, the wander row's 20 reference cycles), stops and is judged
    (lock_judgement): done when the judged cycles have settled (the means of their two halves within
    SETTLED_TOL_S, the quarter-step record's test) and the lock time lies before them; else it runs on
    (next_stop_ns: settled with a lock time, to that time plus the judged cycles; else MORE_CYCLES at a time,
    to the lock time plus the judged cycles where that is later), up to RUN_CAP_US;
    every figure from the last stop, over the judged cycles; the bench fails if the run is not done by then;
 5. the model's response to the run's own start (preset vctrl, the check's open-loop frequency, the first
    sampling error), on this run's block measurements: loop.step_error_pct (drill_meas.step_error_pct).

Figures of bench loop (the locked rows' definitions), each over the judged cycles (the last 20 reference
cycles, settled): freq_error_ppm (mean clk_out frequency against 30 x the reference), phase_wander_ps
(peak-to-peak of clk_out's rising crossing less the sampling edge), spur_dbc (reference spur of clk_out from its
crossing times, only where the run resolves it; otherwise spur_bound_dbc, the bound), power_mw (DRILL's
supply), duty_pct; step_error_pct; settled_moved_ps (the judged cycles' second half less their first); and lock_time_us, start_freq_error_ppm, phase_error_start_ps,
vctrl_preset_v, vctrl_settled_v, kvco_mhz_per_v, band, trim.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
import drill_meas  # noqa: E402

ROOT = benchlib.ROOT
CHANNEL = 30
F_REF = 40e6
T_REF = 1 / F_REF
F_OUT = CHANNEL * F_REF
WANDER_CYCLES = 20     # the wander row's cycles: the lock run is judged over these last reference cycles, and
JUDGED_CYCLES = WANDER_CYCLES   # freq_error, power, duty and spur are taken over them too
SETTLED_TOL_S = 1e-12  # settled: the means of the judged cycles' two halves differ by at most this (a lock point
                       # drifting 0.1 ps a cycle reaches it; the quarter-step record uses the same test)
MORE_CYCLES = 12       # a lock run not yet settled runs on by this many reference cycles before it is judged again
STEP_PS = 16.6         # largest time step: 50.2 a VCO period at 1200 MHz (the quarter step 200.8)
# What the time step resolves of the reference tone: the settled quarter-step record (make loop-fine at commit
# 6a856e1, tt, schematic, band 14 at trim 5: from a locked state the normal step and a quarter of it each ran
# on until the halves of their last 20 cycles agreed within 1 ps, 45 and 117 cycles) puts the phasor of clk_out's
# timing modulation at f_ref 0.078 ps apart between STEP_PS and a quarter of it; rounded up to 0.1 ps. (The
# first record's 0.5 ps came from a quarter-step run that had not settled.) A spur whose modulation is not
# above it (and above the crossings' own resolution) is printed as spur_bound_dbc, never as spur_dbc.
STEP_TONE_ERROR_S = 0.1e-12
LOCK_REF_NS = 5.0      # the first reference edge: the check and phase runs', and the lock run's (moved later
                       # by less than a VCO period)
CHECK_CYCLES = 4       # check run (open loop, the sampler sampling) from the presets: reference cycles (the
                       # ring's start-up settles over the first two), its frequency over the last
CHECK_AGAIN_CYCLES = 2 # a check continued from the one before with a corrected preset
# the operating point's search when ngspice's own fails (its options; the transient's accuracy is not touched):
# with drill_pfd's stretchers in drill_core, check 0 at ss_hot (commit 8ba2127) failed dynamic and true gmin
# stepping, source stepping and the transient operating point ("trouble with node" the body of a band-bank bias
# pfet, n-well on vbp); spice3 gmin stepping of 40 steps with 1000 iterations a step converged (vbp 0.9395 V).
# Taken on every deck (the CI run at commit 801bded), check 0 at tt read 941 MHz where the running ring gives 1200
# (-21.6 %; not traced further, and no design run without the options read so: -554 ppm on the tree before the
# stretchers), and the next check at the corrected vctrl +22.4 %: so a deck is run again with these options only
# when its operating point fails (run_deck)
OP_AIDS = "gminsteps=40 srcsteps=40 itl1=1000"
OP_FAILED = ("The operating point could not be simulated", "initial timepoint: trouble with node")
CHECK_RSHUNT = 1e10    # ohm from every node to ground in a check (100 pA a volt; C1's 40 pF loses its charge
                       # through it in 0.4 s). With 1e12 at ff_cold (the CI run at commit 7fccbc1) every
                       # stepping method failed and check 0 ran for over 40 minutes on the transient operating
                       # point (without rshunt xcore.vmid is singular at tt and ss_hot); with 1e10 check 0 found its operating point by stepping at
                       # tt (source, 1199.37 MHz), ss_hot (true gmin, 1199.43) and ff_cold (source, 1201.65), each
                       # in a design run of that CI run's deck, where 1e12 read 1199.39 at tt and needed the aids at
                       # ss_hot (1199.51)
START_ERROR = 0.125    # of a VCO period: where the model's probe starts, after the locking crossing
START_STEP = 0.05      # of a VCO period: the lock run's first sample lies this far (41.7 ps at 1200 MHz) before
                       # the lock point that the model's probe settles to: the phase step that the run takes out
                       # and that loop.step_error_pct is a share of. A larger step only lengthens the run: the
                       # integral path's slow tail grows with the step (at ss_hot, where the bandwidth is 27
                       # times the filter's zero, about a sixth of it), and the run is lock time plus its window
MIN_STEP = 0.04        # of a VCO period: the least step (the first error less the run's own settled error)
SETTLE_EDGES = 20      # a response's settled value: the mean of its last sampling errors
STEP_EDGES_BEFORE = 2  # the step comparison needs at least this many edges before the settled ones (the lock
                       # judgement puts the lock time before them)
PRESET_TOL = 50e-6     # a preset whose open-loop frequency is further off is corrected: the start's frequency
                       # error leaves a phase offset that the integral path takes out with the filter's R C1
                       # (about 1 us): -490 ppm at ss_hot gave a 10 ps tail over 2 us and put lock 0.85 us later;
                       # on the drawn ring (CI run at commit 3755403) -149 ppm at tt left a tail of about 1.3 us
                       # (the judged halves 1.55, 1.19, 0.97 ps apart at 0.90, 1.23, 1.55 us), -19 ppm at ff_cold
                       # was settled at the first judgement (0.83 us); a check costs 1 to 2 minutes at tt, 0.33 us of
                       # the lock run about 5
PRESET_CHECKS = 5      # checks of the preset at most (the first and up to four corrections)
LOCK_TOL = 5e-12       # s: the sampling point is locked once it stays this close to its settled mean
LOCK_MARGIN = 1.5      # the quarter-step record's state is taken this many times the model's lock time ...
LOCK_PAD_NS = 50       # ... and this much more after the first edge
LOCK_FIRST = 0.8       # the lock run is first judged at this share of the model's lock time (and its judged cycles):
                       # the transistors locked in 0.62, 0.40 and 0.68 of the model's time at tt / ss_hot / ff_cold
                       # (CI run at commit 98ad2dd). At 0.5 (a trial on the tree after commit 0844744) tt stopped 50
                       # ns earlier and ss_hot 100 ns, but ff_cold's judged cycles still held its lock (not
                       # settled: 12 cycles more), and the shorter ss_hot run moved step_error_pct from 22.6 to
                       # 25.7 % (the transistors' slow tail in each one's settled value)
RUN_CAP_US = 3.0       # and ends here at the latest (the bench fails if it is not settled by then)
MODEL_RUN_US = 6.0     # the model's step response against the transistors runs this long (cut to the run's edges)
PLAN_RUN_US = 2.5      # the model's runs that plan the lock run: about as long as the lock run, so that the lock
                       # time is judged as the run judges its own (against the mean of its last edges: a slow
                       # tail of the integral path, 10 ps over 5 us at ss_hot, would otherwise put it microseconds
                       # later than the run sees it)
TIE_CELL, LOGIC_IN, REF_LOAD, TILE_LOAD = ("sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1",
                                           "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16")
SAVE = "v(ref_in) v(xcore.smp) v(xcore.osc) v(xcore.vtrip) v(clk_out) v(vctrl) i(vdd)"
GAINS = ROOT / "benches" / "gains.py"
CHANNEL30 = ROOT / "benches" / "channel30.py"
RTL_MODEL = ROOT / "benches" / "rtl_model.py"
LOOP_LINEAR = ROOT / "model" / "loop_linear.py"
NOISE_BUDGET = ROOT / "model" / "noise_budget.py"
RUN_STEP = ROOT / "model" / "run_step.py"


class Missing(benchlib.BenchError):
    """A part of the bench that is not built: the bench fails on it by name."""


def bits(value, count=4):
    return [(value >> k) & 1 for k in range(count)]


# ---------------------------------------------------------------- the transistor deck

def deck(c, *, band, trim, vc0, ss_en, ref_delay_ns, stop_ns, data, save, step_ps=STEP_PS, ic=None, tstart_ns=0):
    """The deck of one transient. vc0 presets vctrl and the filter's capacitors (the preset that vc_mid gives
    in use); ic (node -> volts) replaces the presets with a whole state (a run continued from a snapshot)."""
    codes = {f"band{k}": b for k, b in enumerate(bits(band))} | {f"trim{k}": b for k, b in enumerate(bits(trim))} | \
            {f"nsel{k}": b for k, b in enumerate(bits(CHANNEL - 16))} | \
            {"fll_en": 0, "ss_en": ss_en, "clk_en": 1, "vc_mid": 0, "en": 1, "gear": 0, "fine": 0}
    ties = "\n".join(f"Xtie_{name} vss vss vlog vlog {name}_hi {name}_lo {TIE_CELL}" for name in codes)
    core_ports = ("ref_in clk_out ref_clk div_out up dn "
                  + " ".join(f"{name}_{'hi' if codes[name] else 'lo'}" for name in
                             [*(f"band{k}" for k in range(4)), *(f"trim{k}" for k in range(4)), *(f"nsel{k}" for k in range(4)),
                              "fll_en", "ss_en", "clk_en", "vc_mid", "en", "gear", "fine"])
                  + " win_hi win_lo vctrl vdd vss")
    if ic is None:
        # the filter at vc0 (its inner node behind R too: a settled preset); one ring node kicked so that the
        # ring starts at once; the PFD's stretchers and drill_lockdet's comparators at rest (benchlib.PFD_IDLE,
        # benchlib.LOCKDET_REST)
        initial = (f".ic v(vctrl)={vc0:.5f} v(xcore.xlpf.vc1)={vc0:.5f} v(xcore.osc)=0 "
                   f"{benchlib.pfd_idle_ic('xcore', c['vdd'])} {benchlib.lockdet_rest_ic('xcore', c['vdd'])}")
    else:
        initial = ".ic\n" + "\n".join(f"+ v({node})={volts:.9g}" for node, volts in ic.items())
    return f"""* DRILL loop bench: channel {CHANNEL}, band {band}, trim {trim}, ss_en {ss_en}, corner {c['name']}
.include {c['header']}
.include {c['netlist']}
.include {c['dir'] / 'bench_cells.spice'}
.include {ROOT / 'blocks/drill_div.spice'}
.include {ROOT / 'blocks/drill_core.spice'}
* DRILL's supply (measured), and the supply of what stands around it (tie cells, load, logic inputs)
Vdd vdd 0 {{vdd}}
Vlog vlog 0 {{vdd}}
Vss vss 0 0
* 40 MHz reference: square through 50 ohm, 0.5 ns edges
Vref refsrc 0 pulse(0 {{vdd}} {ref_delay_ns:.6f}n 0.5n 0.5n 12n 25n)
Rref refsrc ref_in 50
* the codes as the logic holds them after handover
{ties}
Xcore {core_ports} drill_core
* the tile clock's load: one clkbuf_16 input and 200 fF of wire
Xtile clk_out vss vss vlog vlog tile_clk {TILE_LOAD}
Ctile clk_out 0 200f
* the logic's inputs on ref_clk (its clock tree), div_out, up and dn
Xlref ref_clk vss vss vlog vlog lref {REF_LOAD}
Clref ref_clk 0 20f
Xldiv div_out vss vss vlog vlog ldiv {LOGIC_IN}
Xlup up vss vss vlog vlog lup {LOGIC_IN}
Xldn dn vss vss vlog vlog ldn {LOGIC_IN}
Xlwh win_hi vss vss vlog vlog lwh {LOGIC_IN}
Xlwl win_lo vss vss vlog vlog lwl {LOGIC_IN}
{initial}
.control
set num_threads=1
set wr_singlescale
set numdgt=15
option method=trap klu
save {save}
tran 1p {stop_ns:.6f}n {tstart_ns:.6f}n {step_ps}p
rusage all
wrdata {data} {save}
.endc
.end
"""


def run_deck(path, log_path):
    """Runs a deck written at path (benchlib.run_ngspice); if ngspice could not find its operating point, runs it
    once more with OP_AIDS on its option line, and says so. Any other failure, or a second failure, stands."""
    try:
        return benchlib.run_ngspice(path, log_path)
    except benchlib.BenchError as error:
        log = Path(log_path).read_text() if Path(log_path).is_file() else ""
        if not any(text in log for text in OP_FAILED):
            raise
        print(f"note: {Path(path).name}: no operating point by ngspice's own search ({error}); run again with "
              f"option {OP_AIDS}", flush=True)
    text = Path(path).read_text()
    if "option method=trap klu" not in text:
        raise benchlib.BenchError(f"{path}: no option line to add the operating point's search to")
    Path(path).write_text(text.replace("option method=trap klu", f"option method=trap klu {OP_AIDS}", 1))
    return benchlib.run_ngspice(path, log_path)


def simulate(c, name, keep=False, **kwargs):
    """Writes and runs one deck; returns its waveforms, its log and the data file. The data file is removed
    once read unless keep is set: the caller removes it after measuring, so that a run whose measurement
    fails leaves its waveforms to look at."""
    path = c["dir"] / f"{name}.sp"
    data = c["dir"] / f"{name}.dat"
    path.write_text(deck(c, data=data.name, **kwargs))
    log = run_deck(path, c["dir"] / f"{name}.log")
    note_effort(name, log)
    names = kwargs["save"].split()
    wave = drill_meas.read_wrdata(data, names)
    if not keep:
        data.unlink()
    return wave, log, data


def note_effort(name, log):
    """One line of what a run cost: time points, rejected ones, Newton iterations, seconds."""
    got = {}
    for key in ("Accepted timepoints", "Rejected timepoints", "Transient iterations", "Total elapsed time (seconds)"):
        for line in log.splitlines():
            if line.strip().startswith(key + " ="):
                got[key] = line.split("=")[1].strip()
    if got:
        print(f"note: run {name}: {got.get('Accepted timepoints', '?')} points accepted, "
              f"{got.get('Rejected timepoints', '?')} rejected, {got.get('Transient iterations', '?')} iterations, "
              f"{got.get('Total elapsed time (seconds)', '?')} s", flush=True)


class Session:
    """One ngspice in pipe mode (ngspice -p) on a deck with no .control section: commands go in, its output
    comes back up to a marker; an error line or the process's end raises BenchError. A transient runs until
    a stop condition, is measured, and resumes: a run that goes on until its figures are there."""

    def __init__(self, c, name, text):
        self.folder = c["dir"]
        self.name = name
        self.log_path = self.folder / f"{name}.log"
        (self.folder / f"{name}.sp").write_text(text)
        self.log = []
        self.marks = 0
        self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                     env=os.environ | {"OMP_NUM_THREADS": "1"})

    def do(self, *commands):
        """Runs the commands; returns their output."""
        self.marks += 1
        mark = f"drill_mark_{self.marks}"
        try:
            self.proc.stdin.write("".join(f"{line}\n" for line in commands) + f"echo {mark}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        out = []
        for line in self.proc.stdout:
            if line.strip() == mark:
                break
            out.append(line)
        else:
            self._fail(f"ngspice ended (exit {self.proc.wait()}) before its commands were done")
        text = "".join(out)
        self.log.append(text)
        bad = [line.strip() for line in benchlib.ERRORS.findall(text)]
        if bad:
            self._fail("; ".join(bad[:3]))
        return text

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.proc.communicate()[0] or ""
        self.log.append(rest)
        self.log_path.write_text("".join(self.log))
        if self.proc.returncode != 0:
            raise benchlib.BenchError(f"ngspice on {self.folder / self.name}.sp ended with exit {self.proc.returncode}; "
                                      f"see {self.log_path}")
        return "".join(self.log)

    def _fail(self, why):
        self.proc.kill()
        self.log.append(self.proc.communicate()[0] or "")
        self.log_path.write_text("".join(self.log))
        raise benchlib.BenchError(f"ngspice failed on {self.folder / self.name}.sp: {why}; see {self.log_path}")


def without_control(text):
    """A deck's netlist alone: its .control section and .end removed, for a Session."""
    head = text.split("\n.control\n")[0]
    return head + "\n.end\n"


def prepare(c):
    netlist = Path(c["netlist"]).read_text()
    (c["dir"] / "bench_cells.spice").write_text(benchlib.kit_cells([TIE_CELL, LOGIC_IN, REF_LOAD, TILE_LOAD], netlist))


# ---------------------------------------------------------------- the parts that the benches integrate

def _python(script, args, c, log_name, what):
    """Run one of the project's scripts (in the corner's environment) with its output in the run folder;
    its printed lines are returned, not passed on as this bench's figures. Fails plainly when the script is
    not there or fails."""
    if not Path(script).is_file():
        raise Missing(f"{what} ({Path(script).relative_to(ROOT)}) is not built: this bench cannot give its figures without it")
    done = subprocess.run([sys.executable, str(script), *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (c["dir"] / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stderr.strip() or done.stdout.strip()).splitlines()[-3:]
        raise benchlib.BenchError(f"{what} failed (exit {done.returncode}): {' / '.join(tail)}; see {c['dir'] / log_name}")
    return done.stdout


def printed_figures(text):
    """name = number lines of a script's output, as a dict; a line of that form that is no number fails."""
    out = {}
    for line in text.splitlines():
        if "=" not in line or line.lstrip().startswith(("note", "#")):
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name or " " in name:
            continue
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise benchlib.BenchError(f"a script printed {line.strip()!r}, not a number")
        if name in out:
            raise benchlib.BenchError(f"a script printed {name} twice")
        out[name] = number
    return out


def _module(path, what):
    """Import one of the project's modules by its file, failing plainly when it is not built."""
    if not Path(path).is_file():
        raise Missing(f"{what} ({Path(path).relative_to(ROOT)}) is not built: this bench cannot give its figures without it")
    folder = str(Path(path).parent)
    if folder not in sys.path:
        sys.path.insert(0, folder)
    return __import__(Path(path).stem)


def block_params(c, info=None, all_codes=False):
    """Bench model's block measurements at this corner (benches/gains.py) into drill_params.txt in the run folder;
    `info` (a dict) receives what else they found (gains.measure). The calibration stages first (the filter, the
    FLL pump and vmid, every band's curve, the PFD, the settling times); on them the logic's choice (an FLL-only
    cold start around the model, as bench loop makes it: the same band table and trims) gives the trim codes that
    the model samples at (model_codes); the sampler's stages then measure the detector and pump at those codes
    alone, with the ring-like edge, the aperture run and the window run. The other codes stay not measured ('-':
    a partial file, with which the model ends a run that samples at one of them). all_codes: every code 0..15
    measured (the gain-set record, make gain-set: bench logic's gain sets need every code)."""
    gains = _module(GAINS, "the block measurements")
    info = {} if info is None else info
    run = gains.Run(c)
    params = gains.measure(c, source=benchlib.params_source(), info=info, run=run, scope="calibration")
    if all_codes:
        codes = list(range(16))
    else:
        choice = logic_choices(c, choice_params(c, params), hops=False, mode="fll", folder="rtl_model_choice")
        codes = model_codes(choice)
        print(f"note: the logic's choice (FLL-only cold start on the calibration stages): trims "
              f"{', '.join(str(band_trim(choice, n)[1]) for n in range(16, 31))} at channels 16..30; the detector and "
              f"pump measured at codes {', '.join(str(k) for k in codes)} (with the handover's boost of "
              f"{handover_boost()})", flush=True)
    params = gains.sampler_stages(info, params, codes)
    path = c["dir"] / "drill_params.txt"
    gains.write_params(params, path, complete=len(codes) == 16, comments=[
        f"DRILL model parameters at corner {c['name']}, measured by benches/gains.py in this bench's run at commit "
        f"{benchlib.git_commit()}" + ("" if len(codes) == 16 else
                                      f"; the detector and pump at trim codes {', '.join(str(k) for k in codes)} "
                                      f"(the codes that the logic's choice uses, with the handover's boost), the "
                                      f"others not measured ('-')")])
    if not path.is_file():
        raise benchlib.BenchError(f"the block measurements wrote no {path}")
    return path, len(codes) == 16


def model_codes(logic):
    """The trim codes at which the model samples, from the logic's choice: each channel's trim (channels 16..30)
    and that trim with the handover's boost (drill_seq's TRIM_BOOST, at most 15), sorted."""
    trims = {band_trim(logic, n)[1] for n in range(16, 31)}
    boost = handover_boost()
    return sorted(trims | {min(15, t + boost) for t in trims})


def own_blocks(c):
    """Bench loop's own measurements of what the logic's choice of band and trim rests on, on this run's
    netlists: the calibration stages of benches/gains.py (scope "calibration": the filter, the FLL pump and vmid,
    every band's curve and the divider's delay, the ring with every load at channel 30 and its edge's shape, the
    PFD, the settling times), as bench model runs them. The sampler's, the window detector's and the trim codes'
    detector entries are not measured here (the choice's run is an FLL-only cold start, which never samples):
    loop_params measures the sampler, the detector and the pump at the chosen band and trim. Returns (the gains
    Run, dc, the partial parameter dict)."""
    gains = _module(GAINS, "the block measurements")
    run = gains.Run(c)
    info = {}
    params = gains.measure(c, source=benchlib.params_source(), info=info, run=run, scope="calibration")
    params["corner"] = c["name"]
    return run, info["dc"], params


def choice_params(c, params):
    """The parameter file that the logic's choice runs on (ring_params.txt in the run folder): partial, the
    sampler's keys not measured."""
    gains = _module(GAINS, "the block measurements")
    path = c["dir"] / "ring_params.txt"
    gains.write_params(params, path, complete=False, comments=[
        f"DRILL model parameters at corner {c['name']}: this bench's own block measurements (the calibration stages "
        f"of benches/gains.py; the sampler's, the window detector's and the trim codes' detector entries not "
        f"measured, '-') in this run at commit {benchlib.git_commit()}"])
    return path


def loop_params(c, band, trim, run, dc, params, extra_codes=()):
    """Bench loop's own block measurements at the band and trim that it runs, added to its own_blocks
    parameters into drill_params.txt in the run folder: channel30.operating_point (the sequence that bench
    offset runs too): the ring in that band at 1200 MHz with the sampler's loads (its falling slope, vtrip and
    shape); the ring-like edge matched to it; the aperture run with the sampler's memory; the detector and pump
    at that trim (kpd, q0, the saturating charges, the pulse's width and start). The other trim codes' entries
    and the window detector's, which the model's step response does not use, stay not measured ('-': a partial
    file, with which the model refuses a sample at another code). extra_codes: more trim codes whose detector
    and pump a record uses (the pull-in record's handover trim), each measured at the same operating point in a
    detector run of its own (its near cycles about the same centre, its saturating charges). The ring is read
    as it runs (channel30's settled ring: its first control voltage 80 ns after its start), since the preset
    rests on it. Returns (path, (v30, the ring's frequency there, its K_vco from the second secant, Hz/V))."""
    gains = _module(GAINS, "the block measurements")
    channel30 = _module(CHANNEL30, "the channel-30 operating point")
    params = dict(params)
    op = channel30.operating_point(run, band, trim, sat_codes=(trim,), settled=True)
    v30, ring, memory, g, rows = op["v30"], op["ring"], op["memory"], op["gains"], op["rows"]
    if op.get("aperture") is None:
        raise benchlib.BenchError("the operating point gave no aperture: the loop's model has no sampler without it")
    params["aperture_s"] = op["aperture"]
    params.update({"corner": c["name"], "sam_memory": memory, "sr_lock_v_per_s": ring["sr_fall"],
                   "wave_v": [float(x) for x in gains.wave_from_shape(ring["shape"])], "pul_start_s": g["pul_start"],
                   "ref_to_smp_s": float(np.mean([r["ref_to_smp"] for r in rows]))})
    at = {trim: g}
    for code in sorted(set(extra_codes) - {trim}):
        more = channel30.detector_run(run, ring, op["edge"], v30, code, (code,), op["center"], memory, f"detector_c{code}")
        at[code] = gains.code_gains([r for r in more if r["code"] == code], ring["sr_fall"])
    for key, name in (("tau_pul_s", "tau"), ("kpd_c_per_s", "kpd"), ("q0_c", "q0"), ("qsat_pos_c", "qsat_pos"),
                      ("qsat_neg_c", "qsat_neg")):
        values = list(params[key])
        for code, gc in at.items():
            values[code] = gc[name]
        params[key] = values
    path = c["dir"] / "drill_params.txt"
    gains.write_params(params, path, complete=False, comments=[
        f"DRILL model parameters at corner {c['name']}: bench loop's own measurements (filter, FLL pump, vmid, every "
        f"band's curve, the PFD, the settling times: the calibration stages of benches/gains.py; at band {band}, "
        f"trim {trim}: the ring's edge, the sampler's memory and aperture, the detector and pump, at the loop's "
        f"operating point{'' if len(at) == 1 else ', and the detector and pump at ' + ', '.join(str(k) for k in sorted(at) if k != trim)});"
        f" the other trim codes and the window detector not measured ('-'), in this run at commit "
        f"{benchlib.git_commit()}"])
    print(f"note: loop's block measurements: band {band} at {v30:.4f} V, falling slope {ring['sr_fall'] * 1e-9:.3f} V/ns, "
          f"sampler memory {memory:.3f}, trim {trim}: kpd {g['kpd']:.4g} C/s, q0 {g['q0'] * 1e15:.3f} fC, pulse "
          f"{g['tau'] * 1e9:.3f} ns; R {dc['r_ohm'] / 1e3:.3f} kohm; the running ring there {ring['f'] / 1e6:.4f} MHz "
          f"({(ring['f'] / F_OUT - 1) * 1e6:+.0f} ppm), K_vco {op['kvco'] / 1e6:.1f} MHz/V", flush=True)
    return path, (v30, ring["f"], op["kvco"])


def scale_band(path, band, vc, f_open):
    """The loop's parameter file with the band's curve scaled so that it passes through the open-loop check's
    point (vc, f_open): the curve's shape (K_vco relative to f) from this run's oscillator stage, its level from
    the check with every load of the loop."""
    gains = _module(GAINS, "the block measurements")
    params = gains.read_params(path, complete=False)
    key = f"fvco_hz_b{band:02d}"
    f_curve = float(np.interp(vc, params["vctrl_grid_v"], params[key]))
    if not f_curve > 0:
        raise benchlib.BenchError(f"band {band}'s curve gives {f_curve} Hz at {vc:.4f} V")
    params[key] = [x * f_open / f_curve for x in params[key]]
    gains.write_params(params, path, complete=False, comments=[line[2:] for line in Path(path).read_text().splitlines()
                                                               if line.startswith("# ")] +
                       [f"band {band}'s curve scaled by {f_open / f_curve:.6f} to pass through bench loop's open-loop "
                        f"check ({vc:.5f} V, {f_open / 1e6:.4f} MHz)"])


def loop_linear():
    return _module(LOOP_LINEAR, "the linear loop model")


def load_params(path, complete=True):
    """The parameter file through its reader in model/loop_linear.py; complete=False: a partial file of this
    run's own (benches/gains.py's reader, with the curves as arrays), for the preset's table."""
    if not complete:
        gains = _module(GAINS, "the block measurements")
        params = gains.read_params(path, complete=False)
        for key in ["vctrl_grid_v", "wave_v"] + [f"fvco_hz_b{b:02d}" for b in range(16)]:
            params[key] = np.asarray(params[key], float)
        return params
    linear = loop_linear()
    try:
        return linear.load_params(path)
    except linear.ModelError as error:
        raise benchlib.BenchError(f"the parameter file: {error}") from None


def logic_choices(c, params_path, hops, mode="", folder="rtl_model"):
    """The control logic closed around the model from a cold start to channel 30, and then (hops) a hop
    between every two channels, each way (benches/rtl_model.py): {'cold_start_us', 'hop_us',
    'assertion_failures', 'table', 'trims', 'choices' (the choices file), ...}; band_trim(logic, channel)
    reads its choice for a channel. mode "fll": the cold start in FLL-only mode (the calibration is the same;
    the sampler never acts), for a partial parameter file. folder: the run's subfolder."""
    rtl_model = _module(RTL_MODEL, "the logic-and-model runner")
    try:
        return rtl_model.model_figures(params_path, c["dir"] / folder, hops=hops, mode=mode)
    except rtl_model.RunError as error:
        raise benchlib.BenchError(f"the logic around the model: {error}") from None


def handover_boost():
    """drill_seq's TRIM_BOOST (rtl/drill_seq.sv): the trim codes that the logic adds while a handover pulls in."""
    text = (ROOT / "rtl" / "drill_seq.sv").read_text()
    found = re.findall(r"localparam\s+int\s+TRIM_BOOST\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise benchlib.BenchError("rtl/drill_seq.sv: no single TRIM_BOOST to read the handover's trim from")
    return int(found[0])


def band_trim(logic, channel):
    """The band that the logic's table holds for the channel and the trim that it calibrated for that band."""
    band, valid = logic["table"][channel]
    if not valid:
        raise benchlib.BenchError(f"the logic's band table holds no band for channel {channel}")
    return int(band), int(logic["trims"][band][0])


def model_step(c, params_path, *, band, trim, vctrl, f_start, error_s, name, stop_us=MODEL_RUN_US):
    """The model's response to a start (model/run_step.py): (time, sampling error) at each reference edge,
    the error as bench loop's (osc's crossing less the sampling edge)."""
    run_step = _module(RUN_STEP, "the model's step response")
    work = c["dir"] / name
    try:
        model = run_step.StepModel(work)
        rows = model.run(params_path, band=band, trim=trim, vc0=vctrl, f0_hz=f_start, first_error_s=error_s,
                         cycles=int(round(stop_us * 1e-6 / T_REF)), workdir=work, out_csv=work / "step.csv")
    except (run_step.StepError, subprocess.TimeoutExpired) as error:
        raise benchlib.BenchError(f"the model's step response: {error}") from None
    return np.asarray(rows["time_s"], float), np.asarray(rows["sampling_error_s"], float)


def model_capture_hz(c, params_path, *, band, trim, vctrl):
    """The sampler's capture range that the model uses (its capture_range_hz) at a band, trim and vctrl, as
    the step run prints it at its preset."""
    work = c["dir"] / "model_capture"
    model_step(c, params_path, band=band, trim=trim, vctrl=vctrl, f_start=F_OUT, error_s=-START_ERROR / F_OUT,
               name="model_capture", stop_us=2 * WANDER_CYCLES * T_REF * 1e6)
    found = re.findall(r"tb_step: capture_hz (\S+)", (work / "step.log").read_text())
    if len(found) != 1:
        raise benchlib.BenchError(f"the model's step run printed {len(found)} capture ranges (see {work / 'step.log'})")
    return float(found[0])


# ---------------------------------------------------------------- band, preset and phase

def table_vctrl(params, band, f):
    """The vctrl at which the band's measured f(vctrl) reaches f, and the slope there (Hz/V): as the linear
    loop model reads the table (loop_linear.lock_point), or linear through the bench's own two points."""
    grid = np.asarray(params["vctrl_grid_v"], float)
    if grid.size > 2:
        linear = loop_linear()
        try:
            return tuple(float(x) for x in linear.lock_point(params, band, f))
        except linear.ModelError as error:
            raise benchlib.BenchError(f"the preset: {error}") from None
    fv = np.asarray(params[f"fvco_hz_b{band:02d}"], float)
    k = np.flatnonzero((fv[:-1] <= f) & (fv[1:] > f))
    if not k.size and fv.size == 2 and fv[1] > fv[0]:
        k = np.array([0])   # the bench's own two points: the secant, extrapolated
    if not k.size:
        raise benchlib.BenchError(f"band {band} does not reach {f / 1e6:.1f} MHz on its measured curve "
                                  f"({fv.min() / 1e6:.1f}..{fv.max() / 1e6:.1f} MHz)")
    k = int(k[0])
    slope = (fv[k + 1] - fv[k]) / (grid[k + 1] - grid[k])
    return float(grid[k] + (f - fv[k]) / slope), float(slope)


def preset_state(state, vc):
    """A check's state with the filter preset anew to vc: vctrl and C1 at vc, and the filter's other nodes left
    to the operating point (kept, its series resistors' middle node vm and their bodies would stay at the old
    vctrl, 5 mV from the new one after check 0 at tt, commit a4c27fb, and pull vctrl back through C2 as they
    settle); every other node as the check before left it."""
    return {k: v for k, v in state.items() if not k.startswith("xcore.xlpf.")} | {"vctrl": vc, "xcore.xlpf.vc1": vc}


def check_run(c, band, trim, vc, tag, state=None):
    """The open-loop check of a preset: the deck with ss_en = 0 (the pump off, the sampler sampling, so that
    the ring sees its track and hold loads as in the loop), the reference's edges at LOCK_REF_NS + k T_REF.
    From the presets (state None) it runs CHECK_CYCLES reference cycles, so that the ring's start-up has
    settled; from a state (an earlier check's, with vctrl and the filter set to vc) CHECK_AGAIN_CYCLES. It
    ends 5 ns before a reference edge, keeping every node voltage there (the state that the next run starts
    from) and its last reference cycle. Returns {'f_open': the ring's mean frequency over that last cycle,
    'latency': the sampling edge after the reference source's edge, 'last_fall': osc's last locking crossing
    (relative to the end), 'state', 'vc'}."""
    cycles = CHECK_CYCLES if state is None else CHECK_AGAIN_CYCLES
    stop_ns = cycles * T_REF * 1e9
    if state is not None:
        state = preset_state(state, vc)
    data = c["dir"] / f"check_{tag}.dat"
    text = deck(c, band=band, trim=trim, vc0=vc, ss_en=0, ref_delay_ns=LOCK_REF_NS, stop_ns=stop_ns, data=data.name,
                save="all", tstart_ns=stop_ns - T_REF * 1e9 - 0.5, ic=state)
    path = c["dir"] / f"check_{tag}.sp"
    # every node gets CHECK_RSHUNT to ground (ngspice's rshunt): at ss_hot (commit 0ca80c9, when drill_lockdet took
    # ss_en and sat idle in the checks, its summing nodes held by off devices alone) check 0 met a singular matrix on
    # xcore.xlockdet.chp in its transient; drill_lockdet now takes en and runs in the checks, its comparators given
    # their rest state with the presets (deck, benchlib.LOCKDET_REST)
    text = text.replace("option method=trap klu", f"option method=trap klu rshunt={CHECK_RSHUNT:.0e}")
    path.write_text(text.replace("set wr_singlescale", "set wr_singlescale\nset wr_vecnames"))
    note_effort(f"check_{tag}", run_deck(path, c["dir"] / f"check_{tag}.log"))
    wave = drill_meas.read_wrdata_named(data, SAVE.split())
    # the state that the next run starts from must be a circuit's (benchlib.physical_state)
    got = {"state": benchlib.physical_state(drill_meas.read_state(data), c["vdd"]), "vc": vc}
    data.unlink()
    t, half = wave["time"], c["vdd"] / 2
    end = stop_ns * 1e-9
    out = drill_meas.crossings(t, wave["v(clk_out)"], half, "rise")
    got["f_open"] = drill_meas.mean_frequency(out, end - T_REF, end)
    smp_edges, osc_falls = sampling_series(wave, c["vdd"])
    last_edge = end - (T_REF * 1e9 - LOCK_REF_NS) * 1e-9   # the reference source's last edge in the run
    after = smp_edges[(smp_edges > last_edge) & (smp_edges < last_edge + 2e-9)]
    if after.size != 1 or not osc_falls.size:
        raise benchlib.BenchError(f"check {tag}: no sampling edge after the last reference edge, or no crossing of osc")
    got["latency"] = float(after[0] - last_edge)
    got["last_fall"] = float(osc_falls[-1] - end)
    print(f"note: check {tag}: band {band}, vctrl {vc:.5f} V: {got['f_open'] / 1e6:.4f} MHz open loop over its last "
          f"reference cycle ({(got['f_open'] / F_OUT - 1) * 1e6:+.0f} ppm), smp {got['latency'] * 1e12:.0f} ps after "
          f"the reference", flush=True)
    return got


def preset(c, params, band, trim, ring=None):
    """The preset vctrl, checked open loop and corrected (secant) while more than PRESET_TOL off, PRESET_CHECKS
    checks at most, each continuing from the check before. Returns (the last check, K_vco: from the last two
    checks, or from the first guess's slope after one). ring = (band, v30, f, K_vco): the loop's block
    measurements' running ring (channel30's settled ring, the sampler's loads on osc) at v30, where it runs at
    f; when its band is this one, the first preset is v30 moved by f's error along that K_vco, else the band's
    measured curve solved for 1200 MHz (as the linear model reads it) with the curve's slope. Neither the
    curve (its ramps start with the band bank's bias kicked) nor a reading in the first tens of ns after a start
    (channel30.SETTLE_NS) gives the running ring; the check reads its fourth reference cycle."""
    vc, slope = table_vctrl(params, band, F_OUT)
    if ring is not None and ring[0] == band:
        vc, slope = ring[1] + (F_OUT - ring[2]) / ring[3], ring[3]
    tried = []
    check = None
    for attempt in range(PRESET_CHECKS):
        vc = float(np.clip(vc, 0.4, 1.4))
        check = check_run(c, band, trim, vc, str(attempt), None if check is None else check["state"])
        tried.append((vc, check["f_open"]))
        if len(tried) >= 2 and tried[-1][0] != tried[-2][0]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if abs(check["f_open"] / F_OUT - 1) <= PRESET_TOL or attempt == PRESET_CHECKS - 1:
            break
        if not slope > 0:
            raise benchlib.BenchError(f"the ring's frequency does not rise with vctrl in band {band} near {vc:.3f} V")
        vc = vc + (F_OUT - check["f_open"]) / slope
    return check, slope


def first_edge(check, target=None):
    """The first reference edge (ns) of a run continued from a check's state: LOCK_REF_NS, moved later by
    less than a VCO period (a reference phase step) so that the first sample's error (osc's crossing less the
    sample) is `target` (s; by default -START_ERROR of a period: the sample that far after a locking crossing
    of osc), as the ring's crossings go on from the check's at its frequency."""
    period = 1 / check["f_open"]
    sample = LOCK_REF_NS * 1e-9 + check["latency"]
    x = (sample - check["last_fall"]) % period          # the sample this long after a crossing
    error = -x if x <= period / 2 else period - x      # osc's nearest crossing less the sample
    return LOCK_REF_NS + edge_shift(error, period, target) * 1e9


def edge_shift(error, period, target=None):
    """How much later (s, less than a period) the reference's first edge must come so that a first sample
    with this error (osc's crossing less the edge) has the error `target` instead (by default -START_ERROR
    periods: START_ERROR of a period after the crossing): moving the edge later by d makes the error d
    smaller."""
    target = -START_ERROR * period if target is None else target
    return (error - target) % period


# ---------------------------------------------------------------- measurements of the lock run

def sampling_series(wave, vdd):
    t = wave["time"]
    smp_edges = drill_meas.crossings(t, wave["v(xcore.smp)"], vdd / 2, "rise")
    osc_falls = drill_meas.crossings(t, wave["v(xcore.osc)"] - wave["v(xcore.vtrip)"], 0.0, "fall")
    return smp_edges, osc_falls


def measure(wave, vdd, folder):
    """Every figure of the lock run over its judged cycles (the last JUDGED_CYCLES reference cycles), from its
    waveforms; writes loop.csv (one row a reference cycle) for the plot. Whether the run was done (settled and
    locked before the judged cycles) is lock_run's judgement (lock_judgement), not this one's."""
    t = wave["time"]
    stop = t[-1]
    start = stop - JUDGED_CYCLES * T_REF
    half = vdd / 2
    ref_edges = drill_meas.crossings(t, wave["v(ref_in)"], half, "rise")
    out_rises = drill_meas.crossings(t, wave["v(clk_out)"], half, "rise")
    smp_edges, osc_falls = sampling_series(wave, vdd)
    sample_at, sample_errors = drill_meas.sampling_points(smp_edges, osc_falls)
    in_window = (t >= start)
    figures = {
        "freq_error_ppm": drill_meas.freq_error_ppm(out_rises, ref_edges, CHANNEL, start, stop),
        "phase_wander_ps": drill_meas.phase_wander_ps(smp_edges, out_rises, last=JUDGED_CYCLES),
        "power_mw": drill_meas.power_mw(t, wave["i(vdd)"], vdd, start, stop),
        "duty_pct": drill_meas.duty_pct(t, wave["v(clk_out)"], half, start, stop),
        "vctrl_settled_v": float(np.trapezoid(wave["v(vctrl)"][in_window], t[in_window]) / (t[-1] - t[in_window][0])),
        "vctrl_ripple_mv": float(np.ptp(wave["v(vctrl)"][in_window]) * 1e3),
    }
    figures.update(spur_figures(t, wave["v(clk_out)"], half, out_rises, start, stop))
    vctrl_at = np.interp(sample_at, t, wave["v(vctrl)"])
    np.savetxt(folder / "loop.csv", np.column_stack([sample_at, vctrl_at, sample_errors]),
               delimiter=",", header="time_s,vctrl_v,sampling_error_s", comments="")
    return figures, sample_at, sample_errors, start


def spur_figures(t, v, level, out_rises, start, stop, step_ps=STEP_PS):
    """spur_dbc where the run resolves the spur: above the fit's residual, above the linear interpolation's
    resolution of each crossing (drill_meas.crossing_resolution) and above what the time step resolves of
    the tone (STEP_TONE_ERROR_S at STEP_PS, as a crossing resolution of pi / 4 of it; a finer step is held to
    the crossings' own resolution alone); else spur_bound_dbc, the bound. The crossings' resolution too."""
    resolution = drill_meas.crossing_resolution(t, v, level, "rise", start, stop)
    out = {"crossing_resolution_ps": resolution * 1e12}
    if step_ps >= STEP_PS:
        resolution = max(resolution, STEP_TONE_ERROR_S * math.pi / 4)
    try:
        out["spur_dbc"] = drill_meas.spur_dbc(out_rises, F_REF, start, stop, resolution=resolution)
    except drill_meas.SpurUnresolved as error:
        print(f"note: the spur is not resolved, its bound is printed as spur_bound_dbc: {error}", flush=True)
        out["spur_bound_dbc"] = error.bound_dbc
    return out


def lock_judgement(sample_at, errors, stop):
    """Whether a lock run that stopped at `stop` (s) is done: its judged cycles (the last JUDGED_CYCLES sampling
    errors) have settled (settled_halves within SETTLED_TOL_S: a lock point still drifting is refused, the
    wander alone is not) and its lock time (drill_meas.settled_index: every error from then on within LOCK_TOL
    of the judged cycles' mean) lies before them. Returns {'done', 'lock' (s, or None where the errors never
    stay within LOCK_TOL), 'settled', 'moved' (s), 'window_start' (s)}."""
    at = np.asarray(sample_at, float)
    settled, moved = settled_halves(errors, JUDGED_CYCLES, SETTLED_TOL_S)
    try:
        lock = float(at[drill_meas.settled_index(errors, LOCK_TOL, JUDGED_CYCLES)])
    except ValueError:
        lock = None
    window_start = stop - JUDGED_CYCLES * T_REF
    done = settled and lock is not None and lock <= window_start
    return {"done": done, "lock": lock, "settled": settled, "moved": moved, "window_start": window_start}


def lock_run(c, *, band, trim, state, ref_ns, first_stop_ns):
    """The closed loop from the presets, in one ngspice that stops at first_stop_ns, is judged there
    (lock_judgement) and runs on until it is done (next_stop_ns), at most to RUN_CAP_US. Returns the waveforms at the
    last stop, the data file and the last judgement (the caller fails on one that is not done)."""
    data = c["dir"] / "lock.dat"
    text = without_control(deck(c, band=band, trim=trim, vc0=0, ss_en=1, ref_delay_ns=ref_ns,
                                stop_ns=RUN_CAP_US * 1e3, data=data.name, save=SAVE, ic=state))
    run = Session(c, "lock", text)
    stop_ns = min(quiet_ns(ref_ns, first_stop_ns), RUN_CAP_US * 1e3)
    out = run.do("set num_threads=1", "set wr_singlescale", "set numdgt=15", "option method=trap klu",
                 f"save {SAVE}", f"stop when time > {stop_ns:.3f}n", f"tran 1p {RUN_CAP_US * 1e3:.3f}n 0 {STEP_PS}p")
    while True:
        run.do(f"wrdata {data.name} {SAVE}")
        wave = drill_meas.read_wrdata(data, SAVE.split())
        t = wave["time"]
        sample_at, errors = drill_meas.sampling_points(*sampling_series(wave, c["vdd"]))
        judged = lock_judgement(sample_at, errors, t[-1])
        lock = judged["lock"]
        stopped = re.findall(r"(?m)^\s*(\d+)\s*:\s*condition met", out)
        print(f"note: lock run at {t[-1] * 1e9:.1f} ns: lock time "
              f"{'not yet' if lock is None else f'{lock * 1e6:.3f} us'}, the judged cycles from "
              f"{judged['window_start'] * 1e6:.3f} us, their halves {judged['moved'] * 1e12:+.2f} ps apart"
              f"{'' if judged['settled'] else ' (not settled)'}", flush=True)
        if judged["done"] or not stopped:
            break   # settled and locked before the judged cycles, or the run reached its cap
        stop_ns = next_stop_ns(t[-1] * 1e9, judged, ref_ns)
        if stop_ns >= RUN_CAP_US * 1e3:
            out = run.do(f"delete {stopped[-1]}", "resume")
        else:
            out = run.do(f"delete {stopped[-1]}", f"stop when time > {stop_ns:.3f}n", "resume")
    run.do("rusage all")
    note_effort("lock", run.close())
    return wave, data, judged


def next_stop_ns(end_ns, judged, ref_ns):
    """Where a lock run that is not done yet stops next (ns; quiet_ns): settled, with its lock time known, it
    needs only its judged cycles after the lock time; else MORE_CYCLES reference cycles more (and at least the
    lock time plus the judged cycles, once it is known)."""
    lock = judged["lock"]
    judged_ns = None if lock is None else (lock + JUDGED_CYCLES * T_REF) * 1e9
    if judged["settled"] and judged_ns is not None:
        return quiet_ns(ref_ns, max(judged_ns, end_ns + 1.0))
    stop_ns = end_ns + MORE_CYCLES * T_REF * 1e9
    return quiet_ns(ref_ns, stop_ns if judged_ns is None else max(stop_ns, judged_ns))


def quiet_ns(ref_ns, at_least_ns):
    """The first time (ns) from at_least_ns that lies 5 ns before a reference edge (edges at ref_ns + k T_REF):
    the sampler tracking and no pump pulse, where a stopped run resumes without a sampling event under the
    restart of its integration (a stop on a sampling edge moved that sample by about 1 ps)."""
    period = T_REF * 1e9
    k = math.ceil((at_least_ns + 5 - ref_ns) / period - 1e-9)
    return ref_ns + k * period - 5


# ---------------------------------------------------------------- bench loop

def start_of_run(c, handover_trim=False):
    """What the lock run starts from: the logic's band and trim for the channel (on the loop's own measurements
    block measurements: own_blocks), the loop's own block measurements at them, the preset and its check, the first reference edge and the model's
    lock time for that start."""
    s = {}
    run, dc, own = own_blocks(c)
    s["band"], s["trim"] = band_trim(logic_choices(c, choice_params(c, own), hops=False, mode="fll"), CHANNEL)
    extra = (min(15, s["trim"] + handover_boost()),) if handover_trim else ()
    s["params_path"], ring = loop_params(c, s["band"], s["trim"], run, dc, own, extra_codes=extra)
    s["params"] = load_params(s["params_path"], complete=False)
    s["check"], s["kvco"] = preset(c, s["params"], s["band"], s["trim"], ring=(s["band"], *ring))
    s["vc0"], s["f_open"] = s["check"]["vc"], s["check"]["f_open"]
    scale_band(s["params_path"], s["band"], s["vc0"], s["f_open"])
    s["params"] = load_params(s["params_path"], complete=False)
    # the model's lock point from a start START_ERROR of a period after the crossing; the run then starts
    # START_STEP of a period from that lock point (a phase step of that size), and the model plans its length
    _, probe_e = model_step(c, s["params_path"], band=s["band"], trim=s["trim"], vctrl=s["vc0"],
                            f_start=s["f_open"], error_s=-START_ERROR / s["f_open"], name="model_probe",
                            stop_us=PLAN_RUN_US)
    s["model_settled"] = float(np.mean(probe_e[-SETTLE_EDGES:]))
    s["target"] = s["model_settled"] - START_STEP / s["f_open"]
    s["ref_ns"] = first_edge(s["check"], s["target"])
    model_t, model_e = model_step(c, s["params_path"], band=s["band"], trim=s["trim"], vctrl=s["vc0"],
                                  f_start=s["f_open"], error_s=s["target"], name="model_plan", stop_us=PLAN_RUN_US)
    s["lock_model"] = model_t[drill_meas.settled_index(model_e, LOCK_TOL)] - model_t[0]
    return s


def run_loop():
    c = benchlib.corner()
    prepare(c)
    s = start_of_run(c)
    band, trim, vc0, f_open, ref_ns = s["band"], s["trim"], s["vc0"], s["f_open"], s["ref_ns"]
    start_freq_error_ppm = (f_open / F_OUT - 1) * 1e6
    # the model's lock time for this start plans the run: it is first judged after LOCK_FIRST of that and its
    # judged cycles, and runs on from there until it is settled and locked before them
    stop_ns = ref_ns + LOCK_FIRST * s["lock_model"] * 1e9 + JUDGED_CYCLES * T_REF * 1e9
    print(f"note: the model locks {s['lock_model'] * 1e6:.3f} us after the first sample: the lock run is first "
          f"measured at {stop_ns:.0f} ns", flush=True)

    wave, data, judged = lock_run(c, band=band, trim=trim, state=s["check"]["state"], ref_ns=ref_ns,
                                  first_stop_ns=stop_ns)
    figures, sample_at, sample_errors, window_start = measure(wave, c["vdd"], c["dir"])
    data.unlink()
    period = 1 / F_OUT
    start_error = float(sample_errors[0])
    benchlib.say("band", band, "{:d}")
    benchlib.say("trim", trim, "{:d}")
    benchlib.say("vctrl_preset_v", vc0)
    benchlib.say("kvco_mhz_per_v", s["kvco"] / 1e6)
    benchlib.say("start_freq_error_ppm", start_freq_error_ppm)
    benchlib.say("phase_error_start_ps", start_error * 1e12)
    benchlib.say("model_lock_time_us", s["lock_model"] * 1e6)
    lock = judged["lock"]
    if not judged["done"]:
        for name, value in figures.items():
            print(f"note: (not a figure: the run was not done by its cap) {name} {value:.6g}", flush=True)
        raise benchlib.BenchError(
            f"the lock run was not settled and locked before its judged cycles by {RUN_CAP_US} us: the judged "
            f"cycles' halves {judged['moved'] * 1e12:+.2f} ps apart (at most {SETTLED_TOL_S * 1e12:g}), lock time "
            f"{'missing' if lock is None else f'{lock * 1e6:.3f} us'} against their start {window_start * 1e6:.3f} us")
    lock *= 1e6
    benchlib.say("settled_moved_ps", judged["moved"] * 1e12)
    step = start_error - float(np.mean(sample_errors[-SETTLE_EDGES:]))
    benchlib.say("phase_step_ps", step * 1e12)
    if abs(step) < MIN_STEP * period:
        raise benchlib.BenchError(f"the run started only {step * 1e12:.1f} ps from its own lock point, under "
                                  f"{MIN_STEP} of a period")
    benchlib.say("lock_time_us", lock)
    for name, value in figures.items():
        benchlib.say(name, value)

    # the model from the run's own start, against the transistors
    model_t, model_e = model_step(c, s["params_path"], band=band, trim=trim, vctrl=vc0, f_start=f_open,
                                  error_s=start_error, name="model_step")
    # both over the same edges (the model's run is the longer), so that each one's settled value is the mean
    # over the same last cycles
    n = min(sample_errors.size, model_e.size)
    # the run's last JUDGED_CYCLES errors are judged settled and its lock lies before them (lock_judgement),
    # so the response is whole with a few edges before them: the run need not be twice their length
    pct = drill_meas.step_error_pct(sample_errors[:n], model_e[:n], settle=SETTLE_EDGES,
                                    least=SETTLE_EDGES + STEP_EDGES_BEFORE)
    np.savetxt(c["dir"] / "loop_step.csv",
               np.column_stack([np.arange(n), sample_at[:n] - sample_at[0], sample_errors[:n], model_e[:n]]),
               delimiter=",", header="edge,time_s,transistor_error_s,model_error_s", comments="")
    benchlib.say("step_error_pct", pct)


# ---------------------------------------------------------------- a run continued from its state

def snapshot(c, name, *, band, trim, state, ref_ns, at_ns):
    """The lock run (from a check's state) to at_ns, keeping every node voltage at its end only: the state
    that a run continued from it starts in (drill_meas.read_state). at_ns lies 5 ns before a reference edge."""
    path = c["dir"] / f"{name}.sp"
    data = c["dir"] / f"{name}.dat"
    text = deck(c, band=band, trim=trim, vc0=0, ss_en=1, ref_delay_ns=ref_ns, stop_ns=at_ns, data=data.name,
                save="all", tstart_ns=at_ns - 0.05, ic=state)
    path.write_text(text.replace("set wr_singlescale", "set wr_singlescale\nset wr_vecnames"))
    note_effort(name, run_deck(path, c["dir"] / f"{name}.log"))
    state = benchlib.physical_state(drill_meas.read_state(data), c["vdd"])
    data.unlink()
    return state


def settled_halves(errors, judged, tol_s):
    """Whether the last `judged` sampling errors have settled: the means of their first and second halves
    differ by at most tol_s (a lock point still moving shows as that difference, the wander alone does not).
    Returns (settled, the difference in s). Fewer errors than `judged` is not settled."""
    e = np.asarray(errors, float)
    if judged < 4 or e.size < judged or not np.all(np.isfinite(e[-judged:])):
        return False, math.inf
    tail = e[-judged:]
    half = judged // 2
    moved = float(np.mean(tail[half:]) - np.mean(tail[:half]))
    return abs(moved) <= tol_s, moved


def continued(c, name, state, *, band, trim, judged, step_ps):
    """A run from a snapshot's state (its first edge 5 ns in), at step_ps, in one ngspice (pipe mode): first
    measured after QUARTER_SETTLE_CYCLES plus `judged` reference cycles, then run on by QUARTER_MORE_CYCLES at a
    time while its last `judged` cycles have not settled (settled_halves within SETTLED_TOL_S), up to
    QUARTER_MAX_CYCLES; the figures over its last `judged` cycles: wander, frequency error, sampling offset
    (the mean sampling error) and its drift (the last error less the first of them), power, the spur (or its
    bound) and the reference tone's phasor, and how many cycles it ran and whether it settled."""
    data = c["dir"] / f"{name}.dat"
    cap_ns = 5 + QUARTER_MAX_CYCLES * T_REF * 1e9
    text = without_control(deck(c, band=band, trim=trim, vc0=0, ss_en=1, ref_delay_ns=5.0, stop_ns=cap_ns,
                                data=data.name, save=SAVE, step_ps=step_ps, ic=state))
    run = Session(c, name, text)
    cycles = QUARTER_SETTLE_CYCLES + judged
    out = run.do("set num_threads=1", "set wr_singlescale", "set numdgt=15", "option method=trap klu",
                 f"save {SAVE}", f"stop when time > {quiet_ns(5.0, 5 + cycles * T_REF * 1e9):.3f}n",
                 f"tran 1p {cap_ns:.3f}n 0 {step_ps}p")
    while True:
        run.do(f"wrdata {data.name} {SAVE}")
        wave = drill_meas.read_wrdata(data, SAVE.split())
        smp_edges, osc_falls = sampling_series(wave, c["vdd"])
        at, errors = drill_meas.sampling_points(smp_edges, osc_falls)
        settled, moved = settled_halves(errors, judged, SETTLED_TOL_S)
        stopped = re.findall(r"(?m)^\s*(\d+)\s*:\s*condition met", out)
        print(f"note: {name} at {wave['time'][-1] * 1e9:.1f} ns ({cycles} cycles): its last {judged} cycles' halves "
              f"differ by {moved * 1e12:+.2f} ps{'' if settled else ', not settled'}", flush=True)
        if settled or not stopped or cycles >= QUARTER_MAX_CYCLES:
            break
        cycles = min(cycles + QUARTER_MORE_CYCLES, QUARTER_MAX_CYCLES)
        if cycles >= QUARTER_MAX_CYCLES:
            out = run.do(f"delete {stopped[-1]}", "resume")
        else:
            out = run.do(f"delete {stopped[-1]}", f"stop when time > {quiet_ns(5.0, 5 + cycles * T_REF * 1e9):.3f}n",
                         "resume")
    run.do("rusage all")
    note_effort(name, run.close())
    t, half = wave["time"], c["vdd"] / 2
    stop = t[-1]
    start = stop - judged * T_REF
    out_rises = drill_meas.crossings(t, wave["v(clk_out)"], half, "rise")
    ref_edges = drill_meas.crossings(t, wave["v(ref_in)"], half, "rise")
    np.savetxt(c["dir"] / f"{name}.csv", np.column_stack([at, errors]), delimiter=",",
               header="time_s,sampling_error_s", comments="")
    tail = errors[-judged:]
    got = {
        "phase_wander_ps": drill_meas.phase_wander_ps(smp_edges, out_rises, last=judged),
        "freq_error_ppm": drill_meas.freq_error_ppm(out_rises, ref_edges, CHANNEL, start, stop),
        "offset_ps": float(np.mean(tail)) * 1e12,
        "drift_ps": float(tail[-1] - tail[0]) * 1e12,
        "halves_moved_ps": moved * 1e12,
        "cycles": float(round((stop * 1e9 - 5) / (T_REF * 1e9))),
        "settled": float(settled),
        "power_mw": drill_meas.power_mw(t, wave["i(vdd)"], c["vdd"], start, stop),
        "phasor": drill_meas.spur_phasor_s(out_rises, F_REF, start, stop),
    }
    got.update(spur_figures(t, wave["v(clk_out)"], half, out_rises, start, stop, step_ps=step_ps))
    data.unlink()
    return got


QUARTER_SETTLE_CYCLES = 24   # the quarter step's own lock point settles (the pump's zero-error charge moves with the
                             # step, 14.7 ps in the first record): each run is first measured after these and its
                             # judged cycles; 12 were too few (the first record still drifted by 33 ps), and the
                             # integral path's slow tail has the filter's R C1 (0.8 us, 32 cycles) ...
QUARTER_MORE_CYCLES = 12     # ... so a run goes on by this many cycles at a time while its judged cycles drift ...
QUARTER_MAX_CYCLES = 144     # ... up to this many in all (3.6 us; the quarter step costs four times the normal's)


def run_quarter():
    """One locked run at tt at a quarter of the time step against the normal step. A lock run at the normal
    step to a state after lock (a snapshot, 5 ns before a reference edge); from it, the normal step and a
    quarter of it each run QUARTER_SETTLE_CYCLES (their own lock point settles: the pump's zero-error charge
    moves with the step) and then WANDER_CYCLES reference cycles, and on while those have not settled
    (continued); each one's figures are taken over its last WANDER_CYCLES; printed: both, and how far they
    moved."""
    c = benchlib.corner()
    prepare(c)
    s = start_of_run(c)
    settle_ns = s["lock_model"] * 1e9 * LOCK_MARGIN + LOCK_PAD_NS
    k = math.ceil((settle_ns + 5) / (T_REF * 1e9))
    at_ns = s["ref_ns"] + k * T_REF * 1e9 - 5
    state = snapshot(c, "snapshot", band=s["band"], trim=s["trim"], state=s["check"]["state"], ref_ns=s["ref_ns"],
                     at_ns=at_ns)
    print(f"note: the state at {at_ns:.1f} ns, {len(state)} nodes", flush=True)
    runs = {}
    for tag, step in (("step", STEP_PS), ("quarter", STEP_PS / 4)):
        runs[tag] = continued(c, f"cont_{tag}", state, band=s["band"], trim=s["trim"], judged=WANDER_CYCLES,
                              step_ps=step)
    benchlib.say("band", s["band"], "{:d}")
    benchlib.say("trim", s["trim"], "{:d}")
    benchlib.say("step_ps", STEP_PS)
    benchlib.say("quarter_step_ps", STEP_PS / 4)
    benchlib.say("state_at_us", at_ns * 1e-3)
    for tag, got in runs.items():
        for name, value in got.items():
            if name != "phasor":
                benchlib.say(f"{name}_{tag}", value)
        benchlib.say(f"tone_{tag}_ps", abs(got["phasor"]) * 1e12)
    a, b = runs["step"], runs["quarter"]
    benchlib.say("wander_moved_ps", a["phase_wander_ps"] - b["phase_wander_ps"])
    benchlib.say("offset_moved_ps", a["offset_ps"] - b["offset_ps"])
    benchlib.say("freq_error_moved_ppm", a["freq_error_ppm"] - b["freq_error_ppm"])
    benchlib.say("power_moved_pct", (a["power_mw"] / b["power_mw"] - 1) * 100)
    # the step's own error of the reference tone: the phasors' difference, and the spur that it alone makes
    tone_error = abs(a["phasor"] - b["phasor"])
    benchlib.say("tone_error_ps", tone_error * 1e12)
    benchlib.say("tone_error_dbc", 20 * math.log10(math.pi * F_OUT * tone_error))
    if "spur_dbc" in a and "spur_dbc" in b:
        benchlib.say("spur_moved_db", a["spur_dbc"] - b["spur_dbc"])
    else:
        print("note: a spur not resolved in one of the runs: spur_moved_db is not given (their bounds are)", flush=True)


CAPTURE_FIRST_MHZ = 1.0   # each side of 1200 MHz: the first offset, doubled while the sampler captures it ...
CAPTURE_MAX_MHZ = 8.0     # ... up to this; then one run halfway between the last captured and the first missed
CAPTURE_US = 0.8          # each run; judged over its last CAPTURE_JUDGE_US
CAPTURE_JUDGE_US = 0.25


CAPTURE_TURN_S = 20e-12   # the sampling error must come back this far from its extreme


def captured(errors):
    """Whether a run from a frequency offset was captured by the sampler (the model's definition of its
    capture range: the offset taken out without a cycle slip): no slip (no two consecutive sampling errors
    more than half a VCO period apart: the sample passing from one locking crossing to the next), and the
    frequency error taken out within the run (the error past its extreme and back from it by at least
    CAPTURE_TURN_S: the ring has been pulled through N f_ref). A run that neither slips nor turns within its
    length is not counted as captured."""
    e = np.asarray(errors, float)
    if np.any(np.abs(np.diff(e)) > 0.5 / F_OUT):
        return False
    k = int(np.argmax(np.abs(e - e[0])))
    return bool(np.abs(e[k:] - e[k]).max() >= CAPTURE_TURN_S) and k > 0


def capture_one(c, s, vc, tag):
    """One closed-loop run (FLL off, sub-sampling on) from a check at vc continued from the preset's state:
    its offset (MHz), whether the sampler captured it (captured()), its slips, its frequency error over the
    last CAPTURE_JUDGE_US and its lock time (None if not settled within the run)."""
    band, trim = s["band"], s["trim"]
    check = check_run(c, band, trim, vc, tag, s["check"]["state"])
    wave, _, data = simulate(c, f"capture_{tag}", keep=True, band=band, trim=trim, vc0=0, ss_en=1,
                             ref_delay_ns=first_edge(check), stop_ns=CAPTURE_US * 1e3, save=SAVE, ic=check["state"])
    t = wave["time"]
    half = c["vdd"] / 2
    out_rises = drill_meas.crossings(t, wave["v(clk_out)"], half, "rise")
    ref_edges = drill_meas.crossings(t, wave["v(ref_in)"], half, "rise")
    smp_edges, osc_falls = sampling_series(wave, c["vdd"])
    at, errors = drill_meas.sampling_points(smp_edges, osc_falls)
    ppm = drill_meas.freq_error_ppm(out_rises, ref_edges, CHANNEL, t[-1] - CAPTURE_JUDGE_US * 1e-6, t[-1])
    try:
        lock_us = at[drill_meas.settled_index(errors, LOCK_TOL, last=10)] * 1e6
    except ValueError:
        lock_us = None
    # a cycle slip: the sample passes from one locking crossing to the next (the nearest crossing changes
    # sides: consecutive errors more than half a period apart)
    slips = int(np.sum(np.abs(np.diff(errors)) > 0.5 / F_OUT))
    np.savetxt(c["dir"] / f"capture_{tag}.csv", np.column_stack([at, errors]), delimiter=",",
               header="time_s,sampling_error_s", comments="")
    data.unlink()
    got = {"vc": vc, "f_open": check["f_open"], "offset_mhz": (check["f_open"] - F_OUT) / 1e6, "slips": slips,
           "ppm": ppm, "lock_us": lock_us, "captured": captured(errors)}
    print(f"note: capture {tag}: {got['offset_mhz']:+.3f} MHz from 1200 MHz: {slips} slip(s), "
          f"{ppm:.0f} ppm over the last {CAPTURE_JUDGE_US} us, "
          f"{'settled at %.3f us' % lock_us if lock_us is not None else 'not settled'}: "
          f"{'captured' if got['captured'] else 'not captured'}", flush=True)
    return got


def run_capture():
    """The sampler's capture range on transistors, against the one that the model uses: closed-loop runs
    (FLL off, sub-sampling on) from presets off 1200 MHz, above and below, each the first sample
    START_ERROR of a period after the locking crossing. The sampler captures an offset when it takes it out
    with no cycle slip (the model's definition of its capture range; captured()). Each
    side starts at CAPTURE_FIRST_MHZ and doubles while captured; then one run halfway between the last
    captured offset and the first missed. The preset for an offset comes from the local slope of the
    checks (each continued from the preset's state). Figures per side: the largest offset captured and the
    smallest missed (MHz, as measured open loop), and each run's."""
    c = benchlib.corner()
    prepare(c)
    s = start_of_run(c)
    model_hz = model_capture_hz(c, s["params_path"], band=s["band"], trim=s["trim"], vctrl=s["vc0"])
    benchlib.say("band", s["band"], "{:d}")
    benchlib.say("trim", s["trim"], "{:d}")
    benchlib.say("model_capture_mhz", model_hz / 1e6)
    for sign, side in ((+1, "above"), (-1, "below")):
        slope = s["kvco"]
        runs = []

        def run_at(mhz):
            vc = s["vc0"] + (F_OUT + sign * mhz * 1e6 - s["f_open"]) / slope
            got = capture_one(c, s, vc, f"{side}{len(runs) + 1}")
            runs.append(got)
            return got

        mhz, captured, missed = CAPTURE_FIRST_MHZ, None, None
        while mhz <= CAPTURE_MAX_MHZ:
            got = run_at(mhz)
            if got["vc"] != s["vc0"]:
                slope = (got["f_open"] - s["f_open"]) / (got["vc"] - s["vc0"])   # the local slope for the next
            if got["captured"]:
                captured = got
                mhz = 2 * abs(got["offset_mhz"])
            else:
                missed = got
                break
        if captured is not None and missed is not None:
            got = run_at((abs(captured["offset_mhz"]) + abs(missed["offset_mhz"])) / 2)
            if got["captured"] and abs(got["offset_mhz"]) > abs(captured["offset_mhz"]):
                captured = got
            elif not got["captured"] and abs(got["offset_mhz"]) < abs(missed["offset_mhz"]):
                missed = got
        for k, got in enumerate(runs, start=1):
            benchlib.say(f"offset_{side}{k}_mhz", got["offset_mhz"])
            benchlib.say(f"captured_{side}{k}", int(got["captured"]), "{:d}")
            benchlib.say(f"slips_{side}{k}", got["slips"], "{:d}")
            benchlib.say(f"freq_error_{side}{k}_ppm", got["ppm"])
            if got["lock_us"] is not None:
                benchlib.say(f"lock_{side}{k}_us", got["lock_us"])
        if captured is not None:
            benchlib.say(f"captured_{side}_mhz", abs(captured["offset_mhz"]))
        if missed is not None:
            benchlib.say(f"missed_{side}_mhz", abs(missed["offset_mhz"]))


PULLIN_SHARE = 0.5       # the pull-in record's offset: this share of the model's capture range at the handover's trim


def run_pullin():
    """One closed-loop run on transistors (FLL off, sub-sampling on, the pulser at the handover's trim: the logic's
    trim for channel 30 plus drill_seq's boost) from a preset PULLIN_SHARE of the model's capture range at that trim
    above 1200 MHz, the first sample START_ERROR of a period after the locking crossing: whether the sampler pulls
    it in alone (captured(): no slip, the error taken out), against the model's capture range there. A record (make
    pullin), no row."""
    c = benchlib.corner()
    prepare(c)
    s = start_of_run(c, handover_trim=True)
    boost = min(15, s["trim"] + handover_boost())
    model_hz = model_capture_hz(c, s["params_path"], band=s["band"], trim=boost, vctrl=s["vc0"])
    benchlib.say("band", s["band"], "{:d}")
    benchlib.say("trim", boost, "{:d}")
    benchlib.say("model_capture_mhz", model_hz / 1e6)
    target = F_OUT + PULLIN_SHARE * model_hz
    vc = s["vc0"] + (target - s["f_open"]) / s["kvco"]
    got = capture_one(c, dict(s, trim=boost), vc, "pullin")
    benchlib.say("offset_mhz", got["offset_mhz"])
    benchlib.say("captured", int(got["captured"]), "{:d}")
    benchlib.say("slips", got["slips"], "{:d}")
    benchlib.say("freq_error_ppm", got["ppm"])
    if got["lock_us"] is not None:
        benchlib.say("lock_us", got["lock_us"])


# ---------------------------------------------------------------- bench model

def run_model(all_codes=False):
    c = benchlib.corner()
    info = {}
    params_path, complete = block_params(c, info=info, all_codes=all_codes)
    params = load_params(params_path, complete)
    # the window detector after a handover, on transistors wired as drill_core wires it (its start-up, the
    # model's win_blind_samples)
    benchlib.say("window_misreads", info["handover"]["misreads"], "{:d}")
    benchlib.say("window_blind_samples", info["handover"]["blind_samples"], "{:d}")
    # the dead zone at this corner, and the capture range that the model uses
    benchlib.say("pfd_dz_up_ns", float(params["pfd_dz_up_s"]) * 1e9)
    benchlib.say("pfd_dz_dn_ns", float(params["pfd_dz_dn_s"]) * 1e9)
    logic = logic_choices(c, params_path, hops=True)
    benchlib.say("cold_start_us", logic["cold_start_us"])
    if logic["hop_us"] is None:
        # no figure for hop_time at this corner (its row has no value there and fails); the other rows go on
        text = (f"{logic['hops_unlocked']} of {len(logic['hops']) + logic['hops_unlocked']} hops never locked "
                f"within the logic bench's wait (rtl_model/hops.log): hop_us is not given")
        print(f"note: {text}", flush=True)
        print(f"bench model: {text}", file=sys.stderr, flush=True)
    else:
        benchlib.say("hop_us", logic["hop_us"])
    benchlib.say("assertion_failures", logic["assertion_failures"], "{:d}")
    for t_ns, text in logic["assertions"]:
        print(f"note: model assertion at {t_ns} ns: {text}", flush=True)
    band, trim = band_trim(logic, CHANNEL)
    vc, _ = table_vctrl(params, band, F_OUT)
    benchlib.say("capture_mhz", model_capture_hz(c, params_path, band=band, trim=trim, vctrl=vc) / 1e6)
    # and at the handover's trim (drill_seq's boost of TRIM_BOOST codes, at most 15), where the geared FLL's quiet run
    # hands over
    boost = min(15, trim + handover_boost())
    benchlib.say("capture_handover_mhz", model_capture_hz(c, params_path, band=band, trim=boost, vctrl=vc) / 1e6)
    # the model's detector gain at its own lock point over kpd (the real-number model's report_gain): at the
    # trims that the logic uses over channels 16..30, the worst, and at channel 30's
    used = sorted({band_trim(logic, n)[1] for n in range(16, 31)})
    if not logic.get("gains") or any(t not in logic["gains"] for t in used):
        raise benchlib.BenchError("the logic's run printed no model gain for a trim in use")
    worst = max(used, key=lambda t: abs(logic["gains"][t][0] - 1))
    print("note: the model's gain at its lock point over kpd: " +
          ", ".join(f"trim {t} {logic['gains'][t][0]:.4f}" for t in used), flush=True)
    benchlib.say("model_gain_ratio_ch30", logic["gains"][trim][0])
    benchlib.say("model_gain_error_pct", 100 * abs(logic["gains"][worst][0] - 1))
    linear = loop_linear()
    try:
        figs, rows = linear.figures(params_path, logic["choices"], complete=complete)
    except linear.ModelError as error:
        raise benchlib.BenchError(f"the linear loop model: {error}") from None
    for r in rows:
        print(f"note: channel {r['channel']} band {r['band']} trim {r['trim']}: vctrl {r['vctrl_v']:.4f} V, "
              f"K_vco {r['kvco_hz_per_v'] / 1e6:.1f} MHz/V, -3 dB {r['bw_hz'] / 1e6:.3f} MHz, "
              f"peaking {r['peaking_db']:.2f} dB", flush=True)
    for name in ("bw_min_mhz", "bw_max_mhz", "peaking_db"):
        benchlib.say(name, figs[name])
    got = printed_figures(_python(NOISE_BUDGET, [params_path, logic["choices"]] + ([] if complete else ["--partial"]),
                                  c, "noise_budget.log", "the noise budget"))
    for name in ("jitter_ps", "fom_db"):
        if name not in got:
            raise benchlib.BenchError(f"the noise budget printed no {name}")
        benchlib.say(name, got[name])


# ---------------------------------------------------------------- the records' configurations

RECORDS = {"quarter": 240, "capture": 360, "pullin": 90, "gainset": 60}   # minutes for sign-off's time-out of each record's run


def record_config(name, path):
    """A configuration for one of the records (make quarter, make capture), which are no sign-off benches:
    signoff/drill.toml as it stands plus a [[bench]] NAME running this script, with bench loop's cells."""
    import tomllib
    if name not in RECORDS:
        raise ValueError(f"no record {name!r}: one of {', '.join(RECORDS)}")
    source = ROOT / "signoff" / "drill.toml"
    text = source.read_text()
    benches = tomllib.loads(text).get("bench", [])
    loop = [b for b in benches if b.get("name") == "loop"]
    if len(loop) != 1 or not loop[0].get("cell"):
        raise ValueError(f"{source}: no bench loop with its cells")
    cells = ", ".join(f'"{cell}"' for cell in loop[0]["cell"])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + f"""
# Written by `python3 benches/loop.py --config {name} {path}`: a record, not a sign-off bench.
[[bench]]
name = "{name}"
cell = [{cells}]
command = "python3 benches/loop.py {name}"
minutes = {RECORDS[name]}
""")


# ---------------------------------------------------------------- plots

def plot(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.loadtxt(Path(folder) / "loop.csv", delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise ValueError(f"{folder}/loop.csv holds too few rows to plot")
    t_us = data[:, 0] * 1e6
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    settled = data[-1, 1]
    axes[0].plot(t_us, (data[:, 1] - settled) * 1e3, lw=1)
    axes[0].set_ylabel(f"vctrl - {settled:.4f} V (mV)")
    axes[1].plot(t_us, data[:, 2] * 1e12, lw=1)
    axes[1].set_ylabel("sampling-point error (ps)")
    axes[1].set_xlabel("time (us)")
    fig.suptitle(f"DRILL lock at 1200 MHz, transistor loop on {benchlib.netlist_source()}\n"
                 f"bench loop, {benchlib.run_label(folder)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def plot_step(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.loadtxt(Path(folder) / "loop_step.csv", delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < WANDER_CYCLES or data.shape[1] != 4:      # the judged cycles at least
        raise ValueError(f"{folder}/loop_step.csv holds too few rows or not 4 columns")
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot(data[:, 1] * 1e6, data[:, 2] * 1e12, lw=1, label="transistors")
    ax.plot(data[:, 1] * 1e6, data[:, 3] * 1e12, lw=1, ls="--", label="model")
    ax.set_xlabel("time from the first sample (us)")
    ax.set_ylabel("sampling error (ps)")
    ax.legend()
    fig.suptitle(f"DRILL at 1200 MHz: response to the start's phase step, transistors and the model on the block\n"
                 f"measurements of the same run ({benchlib.netlist_source()}):\nbench loop, {benchlib.run_label(folder)}",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", nargs="?", default="loop",
                        choices=["loop", "model", "quarter", "capture", "pullin", "gainset"])
    parser.add_argument("--plot", nargs=2, metavar=("RUN_FOLDER", "PNG"))
    parser.add_argument("--plot-step", nargs=2, metavar=("RUN_FOLDER", "PNG"))
    parser.add_argument("--config", nargs=2, metavar=("RECORD", "TOML"),
                        help="write the configuration of a record (quarter, capture) to TOML")
    arguments = parser.parse_args()
    if arguments.config:
        benchlib.main_guard(lambda: record_config(*arguments.config))
    elif arguments.plot:
        benchlib.main_guard(lambda: plot(*arguments.plot))
    elif arguments.plot_step:
        benchlib.main_guard(lambda: plot_step(*arguments.plot_step))
    else:
        benchlib.main_guard({"loop": run_loop, "model": run_model, "quarter": run_quarter,
                             "capture": run_capture, "pullin": run_pullin,
                             "gainset": lambda: run_model(all_codes=True)}[arguments.bench])
