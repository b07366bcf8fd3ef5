"""Bench `logic`: DRILL's control logic (rtl/*.sv, top drill_ctrl) closed around the real-number model of
drill_core (model/drill_core_model.sv), self-checking, in Icarus (iverilog -g2012). A command bench with
no_corners: the logic and the model are judged here on the model's gains from the three corners' block benches,
typed in as tests/cases/params_tt.txt, params_ss_hot.txt and params_ff_cold.txt (each names in its first comment
the run it came from), and on two rings of the bench's own derived from params_tt.txt at run time
(benches/logic/derive_params.py; the derived files are written into the run folder, labelled as derived).

Runs (each an Icarus run of benches/logic/tb_logic.sv through benches/rtl_model.py; the commands are that file's):
  for each of the three gain sets
    main   cold start to channel 30 with the tables read back; 5 us held; FLL-only mode by register and back;
           the trim override; a reference step of +200 ppm and back (a crystal's pull, inside what the loop
           follows: lock must hold through it); the reference stopped for 2 us (lock and clk_en low and lol_irq
           high within 300 ns of the last reference edge, with clk stopped), its return, re-acquisition, lol
           cleared;
    hops   cold start, then 30 -> 16 and 16 -> 30 (the ends of the range), and every pair of neighbouring
           channels whose bands differ, each way (benches/rtl_model.py, hop_plan; the walk between them counts);
  unreachable  the ring of params_tt.txt slowed until channel 30 is beyond every band (derive_params.py):
           calibration can't give channel 30 a band and must say so (STATUS.cal_fail, the table's valid bit);
           asked for channel 30 it must not lock and must say so (STATUS.chan_fault), with the tile clock gated,
           and every other channel must still lock; the channels it gives a band are checked against the
           tables (the ones the ring reaches, and only those). Channel 29 sits on the flat top of the ring's
           fastest band, where the sampler's capture range (about 0.5 MHz in the draft gains) is narrower than
           the FLL's 2 MHz handover bound: the logic's retry after 128 quiet cycles takes it. The model's
           handover and hop-time assertions are off in this run (their firings are listed as notes);
  deadpump the detector-and-pump of params_tt.txt too weak to hold against a leak: each sub-sampling lock
           drifts off and is lost again, so the logic must fall back to FLL-only mode (STATUS.fll_only) and lock
           there, on the start channel and after a hop (each channel tries the sampler anew). The model's
           handover and hop-time assertions are off in this run (a fallback is expected: its sampler has almost
           no capture range).

Figures (printed as "name = number"; sign-off reads them as logic.NAME), over every run above:
  logic.failures            failed self-checks (CHECK ... FAIL lines of tb_logic.sv: lock reached, held, the
                            register reads, the reference-loss checks, clk_en never high without lock ...), plus
                            the model's assertions that the logic answers for (a handover outside the sampler's
                            capture range, band or nsel changed with ss_en high) in every run but the two derived
                            ones (see above), plus
                            clk_out or clk_en glitches, plus the bench's own checks in Python: a complete band
                            table, every band in use given a measured trim (not the fallback) in the three gain
                            sets, and the unreachable ring's table as its ring allows
  logic.false_lock_cycles   reference cycles (ref_clk edge to edge) in which lock stood after the edge and the
                            model's mean ring frequency over the cycle (its phase advance over the cycle's length)
                            was more than 0.1 % from N over the cycle's length, N the channel written last; a gap in
                            the reference (an interval 1.5 times the one before) is no cycle
  logic.ungated_edges       rising clk_out edges while lock was low, less the tile clock gate's own shut-off tail
                            (4 VCO periods after clk_en falls; drill_clkbuf passes whole pulses for three)
  logic.hop_band_searches   band searches (an interval of vc_mid = 1 with two band changes or more) begun after a
                            run's first lock without a start command: hops, mode changes and losses of lock
  logic.unbanded_channels   over the three gain sets, channels 16..30 left without a band after calibration: the
                            table's entry invalid, or its band's curve not reaching N f_ref within vctrl 0.4..1.4 V
                            of the parameter file (the unreachable ring is judged by its own checks, in failures)

Anything that stops a run from giving its figures (a missing parameter file, no iverilog, a compile error, a
crash, a time-out, a line of output it does not know) ends the bench with exit status 1 and no figures.

    python3 benches/logic.py [--params-dir DIR] [--out DIR] [--allow-draft]
--params-dir takes params_tt.txt, params_ss_hot.txt, params_ff_cold.txt from DIR instead of tests/cases (design
runs); --out is the run folder when sign-off's SIGNOFF_DIR is not set. Each gain set's first line must be a
comment naming the run that it came from, and one that calls itself a draft is refused (--allow-draft takes
it, for design runs only).
"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import rtl_model  # noqa: E402
import derive_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
VCTRL_LO, VCTRL_HI = 0.4, 1.4      # the specification's control range
# model assertions the logic answers for (the model's texts: handover, and codes changed under the sampler)
LOGIC_ASSERTIONS = ("handover", "band or nsel changed")

MAIN = """reset
start 30
wait_lock 600
tables
expect_status 3c 04
hold 5 locked
mode fll
wait_lock 60
expect_status 41 41
hold 3 locked
mode normal
wait_lock 60
expect_status 41 01
write 2 05
write 0 04
expect_reg 4 f0 50
write 0 00
expect_reg 0 07 00
hold 2 locked
ref_step 200
hold 5 locked
ref_step -200
hold 3 locked
ref_stop 2 300
expect_lol 1
wait_lock 60
expect_status 03 03
clear_lol
expect_lol 0
expect_status 02 00
hold 2 locked
end
"""

UNREACHABLE = """reset
start 30
no_lock 600
expect_status 9d 94
expect_valid 30 0
expect_valid 29 1
tables
hop 29
wait_lock 200
hold 2 locked
hop 30
no_lock 20
expect_status 81 80
hop 16
wait_lock 60
hold 2 locked
end
"""

DEADPUMP = """reset
start 24
wait_status 41 41 800
expect_lol 1
clear_lol
hold 5 locked
hop 16
wait_status 41 41 400
clear_lol
hold 3 locked
end
"""


def load_params(path):
    """{key: value or list} of a parameter file, enough for the bench's own checks (the model reads it whole)."""
    out = {}
    for lineno, line in enumerate(Path(path).read_text().splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("#"):
            continue
        try:
            if tok[0] in ("corner", "source"):
                out[tok[0]] = tok[1]
            elif len(tok) == 2:
                out[tok[0]] = float(tok[1])
            else:
                n = int(tok[1])
                vals = [float(x) for x in tok[2:]]
                if len(vals) != n:
                    raise ValueError(f"count {n}, {len(vals)} values")
                out[tok[0]] = vals
        except (ValueError, IndexError) as error:
            raise rtl_model.RunError(f"{path} line {lineno}: {error}") from None
    for key in ["f_ref_hz", "vctrl_grid_v"] + [f"fvco_hz_b{b:02d}" for b in range(16)]:
        if key not in out:
            raise rtl_model.RunError(f"{path}: no {key}")
    return out


def check_source(path, allow_draft=False):
    """A gain set must say where it came from: its first line a comment naming the run (and not a draft)."""
    first = Path(path).read_text().splitlines()[:1]
    if not first or not first[0].startswith("#") or len(first[0].strip("# ")) < 8:
        raise rtl_model.RunError(f"{path}: its first line must be a comment naming the run it came from")
    if not allow_draft and any(w in first[0].upper() for w in ("DRAFT", "SYNTHETIC", "NOT A MEASUREMENT")):
        raise rtl_model.RunError(f"{path}: a draft, not a measured gain set: {first[0]}")


def _interp(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    raise ValueError("grid not increasing")


def reaches(params, band, f):
    """Whether band's curve (linear between grid points, as the model takes it) reaches f within 0.4..1.4 V."""
    xs = params["vctrl_grid_v"]
    ys = params[f"fvco_hz_b{band:02d}"]
    pts = [VCTRL_LO] + [x for x in xs if VCTRL_LO < x < VCTRL_HI] + [VCTRL_HI]
    fs = [_interp(xs, ys, x) for x in pts]
    return min(fs) <= f <= max(fs)


def unbanded(params, table):
    """Channels without a band: table entry invalid or its band not reaching N f_ref in 0.4..1.4 V."""
    bad = []
    for n in range(16, 31):
        band, valid = table[n]
        if not valid or not reaches(params, band, n * params["f_ref_hz"]):
            bad.append(n)
    return bad


class Tally:
    def __init__(self):
        self.failures = 0
        self.false_lock = 0
        self.ungated = 0
        self.searches = 0
        self.unbanded = 0
        self.lines = []

    def note(self, text):
        self.lines.append(text)
        print(f"logic: {text}", flush=True)

    def fail(self, text):
        self.failures += 1
        self.note(f"FAIL {text}")

    def add(self, res, logic_asserts=True):
        s = res.summary
        self.false_lock += s["false_lock"]
        self.ungated += s["ungated"]
        self.searches += s["searches_after_lock"]
        for name, ok, detail in res.checks:
            if not ok:
                self.fail(f"{res.name}: {name}: {detail}")
        if s["glitches"]:
            self.fail(f"{res.name}: {s['glitches']} glitches of clk_out or clk_en")
        for t_ns, text in res.assertions:
            if logic_asserts and any(text.startswith(k) for k in LOGIC_ASSERTIONS):
                self.fail(f"{res.name}: model assertion at {t_ns:.1f} ns: {text}")
            else:
                self.note(f"{res.name}: model assertion (not the logic's) at {t_ns:.1f} ns: {text}")
        for hop in res.hops:
            self.note(f"{res.name}: hop {hop.src} to {hop.dst}: settled in {hop.settle_us:.3f} us, lock flag at "
                      f"{hop.lock_us:.3f} us")
        for us in res.cold_us:
            self.note(f"{res.name}: cold start to the lock flag in {us:.2f} us")
        for what in ("false_lock", "ungated", "searches_after_lock"):
            if s[what]:
                self.note(f"{res.name}: {what.replace('_', ' ')}: {s[what]}")


def check_tables(tally, name, params, res):
    """A reachable ring: every channel banded (counted), every band in use with a measured trim."""
    if sorted(res.table) != list(range(16, 31)):
        tally.fail(f"{name}: no band table read back")
        return
    bad = unbanded(params, res.table)
    tally.unbanded += len(bad)
    if bad:
        tally.note(f"{name}: channels without a band: {bad}")
    used = sorted({res.table[n][0] for n in range(16, 31) if res.table[n][1]})
    for band in used:
        trim, measured, default, count = res.trims.get(band, (0, 0, 1, 0))
        if not measured or default:
            tally.fail(f"{name}: band {band} in use has no measured trim (measured {measured}, default {default})")
    tally.note(f"{name}: bands " + ", ".join(f"{n}:{res.table[n][0]}" for n in range(16, 31)) +
               "; trims " + ", ".join(f"{b}:{res.trims[b][0]} (count {res.trims[b][3]})" for b in used))


def run(params_dir, out_dir, allow_draft=False):
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    files = {c: Path(params_dir) / f"params_{c}.txt" for c in CORNERS}
    for c, f in files.items():
        if not f.is_file():
            raise rtl_model.RunError(f"missing the {c} gain set {f}")
        check_source(f, allow_draft)
    vvp = rtl_model.compile_bench(out_dir)
    tally = Tally()
    for c in CORNERS:
        params = load_params(files[c])
        main = rtl_model.run_case(vvp, files[c], MAIN, out_dir, f"{c}_main")
        tally.add(main)
        check_tables(tally, f"{c}_main", params, main)
        if len(main.table) == 15:
            pairs = rtl_model.hop_plan(main.table)
            script = "\n".join(rtl_model.cold_script(30, tables=False) + rtl_model.hop_lines(pairs) + ["end"]) + "\n"
            hops = rtl_model.run_case(vvp, files[c], script, out_dir, f"{c}_hops")
            tally.add(hops)
            if len(hops.hops) != len(pairs):
                tally.fail(f"{c}_hops: {len(hops.hops)} of {len(pairs)} hops reached lock")
    # the bench's own rings, derived from the typical gain set
    derived = {}
    for kind in ("unreachable", "deadpump"):
        derived[kind] = out_dir / f"derived_{kind}.txt"
        derived[kind].write_text(derive_params.derive(files["tt"], kind))
    un = rtl_model.run_case(vvp, derived["unreachable"], UNREACHABLE, out_dir, "unreachable",
                            plusargs=("no_hop_check", "no_handover_check"))
    tally.add(un, logic_asserts=False)
    up = load_params(derived["unreachable"])
    if sorted(un.table) != list(range(16, 31)):
        tally.fail("unreachable: no band table read back")
    else:
        for n in range(16, 31):
            can = any(reaches(up, b, n * up["f_ref_hz"]) for b in range(16))
            band, valid = un.table[n]
            if can and not (valid and reaches(up, band, n * up["f_ref_hz"])):
                tally.fail(f"unreachable: channel {n} is within the ring's reach but got no band that reaches it")
            if not can and valid:
                tally.fail(f"unreachable: channel {n} is beyond every band but the table gives it band {band}")
    dp = rtl_model.run_case(vvp, derived["deadpump"], DEADPUMP, out_dir, "deadpump",
                            plusargs=("no_hop_check", "no_handover_check"))
    tally.add(dp, logic_asserts=False)
    tally.note(f"{len(CORNERS) * 2 + 2} runs in {time.time() - t0:.0f} s")
    return tally


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params-dir", default=str(ROOT / "tests" / "cases"))
    ap.add_argument("--out", default=None)
    ap.add_argument("--allow-draft", action="store_true",
                    help="design runs only: take gain sets whose first comment says they are drafts")
    args = ap.parse_args(argv)
    out = os.environ.get("SIGNOFF_DIR") or args.out
    if not out:
        print("bench failed: no run folder (SIGNOFF_DIR unset and no --out)", file=sys.stderr)
        return 1
    try:
        tally = run(args.params_dir, out, allow_draft=args.allow_draft)
    except (rtl_model.RunError, derive_params.DeriveError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"failures = {tally.failures}")
    print(f"false_lock_cycles = {tally.false_lock}")
    print(f"ungated_edges = {tally.ungated}")
    print(f"hop_band_searches = {tally.searches}")
    print(f"unbanded_channels = {tally.unbanded}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
