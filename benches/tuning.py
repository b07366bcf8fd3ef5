"""Bench `tuning`: the oscillator drill_vco with its band bank, loaded as in the loop, at the corner that
sign-off gives: the frequency of `osc` against vctrl 0.4..1.4 V for each of the 16 bands.

Run by sign-off from the project's root (`signoff sim signoff/drill.toml tuning --corner tt`, or whole in
`signoff run`), with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. The leaf blocks
(drill_vco, drill_sampler, drill_tspc23, drill_clkbuf) come from $SIGNOFF_NETLIST; the level above, drill_div,
is included from blocks/; the kit cells that only this deck uses (inverters, the tie cell, the clkbuf_16 load)
are taken from the kit's cell netlist.

The deck (one ngspice process, one transient a band):
  - drill_vco on its own supply source, so that its current is the ring's, the band inverters' and the
    buffers' (the replica stage included), and nothing else's;
  - band0..3 from kit inverters whose inputs are bench sources, altered between the bands;
  - drill_sampler on osc with smp held low by a kit inverter (tracking: one C_sam on osc, the dummy off);
  - drill_div on ck with nsel from a tie cell (N = 16); drill_clkbuf on ck with clk_en tied high and its
    load, one sky130_fd_sc_hd__clkbuf_16 input and 200 fF of wire;
  - vctrl a staircase 0.4, 0.5, ... 1.4 V through 1 kohm, smooth 0.5 ns steps from a bench source without
    breakpoints; each level settles SETTLE_NS, then the mean frequency of osc is taken over the next
    WINDOW_NS from its falling crossings of its mid level (half way between its least and greatest value
    in the window).

Figures (stdout, `name = number`), from the curves f_k(vctrl) of bands k = 0..15:
  channels_missed    channels N = 16..30 (f = 40 N MHz) that lie inside no band's range of f over 0.4..1.4 V
  f_lowest_mhz       the lowest frequency of any band (band 0 at 0.4 V when the curves are in order)
  f_highest_mhz      the highest frequency of any band (band 15 at 1.4 V)
  overlap_mhz        least over k of f_max(band k) - f_min(band k+1)
  kvco_bandK_mhz_per_v   the slope of band K at 0.9 V (central difference over 0.8..1.0 V)
  kvco_1200_mhz_per_v, i_vco_1200_ma   slope and supply current of drill_vco at 1200 MHz, in the band that
                     holds 1200 MHz nearest its 0.9 V point (linear between grid points)
The curves go to $SIGNOFF_DIR/tuning.csv. Any simulation error, missing or garbled value ends the bench with a
non-zero exit.

`python3 benches/tuning.py --plot CSV PNG` draws the curves of a run's tuning.csv with the channel grid.
"""

import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402

NBANDS = 16
VCTRL = [round(0.4 + 0.1 * i, 3) for i in range(11)]      # V, the control range of the specification
CHANNELS_MHZ = [40.0 * n for n in range(16, 31)]          # channels N = 16..30
V_MID = 0.9                                                # where each band's K_vco is taken
F_KVCO_MHZ = 1200.0                                        # where the loop's K_vco and current are reported
START_NS = 16.0      # first level: the ring starts and the bias settles (its window is the last WINDOW_NS)
EDGE_NS = 0.5        # vctrl step edge
SETTLE_NS = 3.0      # each level settles this long before its window
WINDOW_NS = 10.0     # mean frequency window (>= 3 periods at 300 MHz)
STEP_PS = 16.0       # largest time step: >= 50 a period up to 1.25 GHz, >= 30 up to 2 GHz
JOBS = 2             # ngspice processes, each a share of the bands


class CurveError(ValueError):
    """Tuning curves that can't give a figure."""


# ---------------------------------------------------------------- measurement on a waveform

def falling_crossings(t, v, level):
    """Times where v falls through level, linearly interpolated between samples."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if a > level >= b and a != b:
            out.append(t[i - 1] + (a - level) / (a - b) * (t[i] - t[i - 1]))
    return out


def mid_level(t, v, t0, t1):
    """Half way between the least and the greatest value of v over [t0, t1]."""
    sel = [b for a, b in zip(t, v) if t0 <= a <= t1]
    if not sel:
        raise CurveError(f"no samples in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns")
    return 0.5 * (min(sel) + max(sel))


def mean_frequency(t, v, level, t0, t1, min_periods=2):
    """Mean frequency (Hz) of v over [t0, t1] from its falling crossings of level: (n - 1) / (t_last - t_first).
    Raises CurveError when fewer than min_periods whole periods lie in the window (a ring that stopped)."""
    if len(t) != len(v) or len(t) < 2:
        raise CurveError("waveform is empty or its time and value columns differ in length")
    sel = [(a, b) for a, b in zip(t, v) if t0 <= a <= t1]
    ts = [a for a, _ in sel]
    vs = [b for _, b in sel]
    cross = falling_crossings(ts, vs, level)
    if len(cross) < min_periods + 1:
        raise CurveError(f"only {len(cross)} falling crossings of {level:.3g} V in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns:"
                         " the oscillator does not run there")
    return (len(cross) - 1) / (cross[-1] - cross[0])


# ---------------------------------------------------------------- figures of the curves

def check_curves(vctrl, curves):
    """Validate a grid and its curves: vctrl strictly rising, at least 3 points, every band a curve of finite
    positive frequencies on that grid. Returns (vctrl, curves) as lists of floats."""
    try:
        vc = [float(x) for x in vctrl]
    except (TypeError, ValueError):
        raise CurveError(f"vctrl grid is not numeric: {vctrl!r}") from None
    if len(vc) < 3:
        raise CurveError(f"vctrl grid has {len(vc)} points, needs at least 3")
    if any(b <= a for a, b in zip(vc, vc[1:])):
        raise CurveError(f"vctrl grid is not strictly rising: {vc}")
    if len(curves) < 2:
        raise CurveError(f"{len(curves)} band curve(s): need at least 2 bands")
    out = []
    for k, c in enumerate(curves):
        if c is None or len(c) != len(vc):
            raise CurveError(f"band {k}: {0 if c is None else len(c)} points for a grid of {len(vc)}")
        row = []
        for j, f in enumerate(c):
            try:
                f = float(f)
            except (TypeError, ValueError):
                raise CurveError(f"band {k} at {vc[j]} V: frequency {f!r} is not a number") from None
            if not math.isfinite(f) or f <= 0:
                raise CurveError(f"band {k} at {vc[j]} V: frequency {f!r} is not a finite positive number")
            row.append(f)
        out.append(row)
    return vc, out


def band_ranges(vctrl, curves):
    """(f_min, f_max) of each band over the grid."""
    _, cs = check_curves(vctrl, curves)
    return [(min(c), max(c)) for c in cs]


def channels_missed(vctrl, curves, channels=CHANNELS_MHZ):
    """Channels (same unit as the curves) that lie inside no band's [f_min, f_max] (a continuous curve reaches
    every frequency between its least and greatest point)."""
    ranges = band_ranges(vctrl, curves)
    return [ch for ch in channels if not any(lo <= ch <= hi for lo, hi in ranges)]


def f_lowest(vctrl, curves):
    return min(lo for lo, _ in band_ranges(vctrl, curves))


def f_highest(vctrl, curves):
    return max(hi for _, hi in band_ranges(vctrl, curves))


def overlaps(vctrl, curves):
    """f_max(band k) - f_min(band k+1) for k = 0 .. n-2 (negative: a gap)."""
    r = band_ranges(vctrl, curves)
    return [r[k][1] - r[k + 1][0] for k in range(len(r) - 1)]


def least_overlap(vctrl, curves):
    """(overlap, k): the least overlap of adjacent bands and the lower band k of that pair."""
    ov = overlaps(vctrl, curves)
    k = min(range(len(ov)), key=lambda i: ov[i])
    return ov[k], k


def slope_at(vctrl, curve, v0=V_MID):
    """df/dvctrl of one curve at v0: central difference of the grid points either side of v0 when v0 is a
    grid point, else the slope of the grid interval that holds v0."""
    vc, (c, _) = check_curves(vctrl, [curve, curve])
    if not vc[0] <= v0 <= vc[-1]:
        raise CurveError(f"{v0} V lies outside the grid {vc[0]}..{vc[-1]} V")
    for j, x in enumerate(vc):
        if abs(x - v0) < 1e-9 and 0 < j < len(vc) - 1:
            return (c[j + 1] - c[j - 1]) / (vc[j + 1] - vc[j - 1])
    j = min(max(i for i in range(len(vc)) if vc[i] <= v0 + 1e-12), len(vc) - 2)
    return (c[j + 1] - c[j]) / (vc[j + 1] - vc[j])


def at_frequency(vctrl, curves, f_target, extra=None, v_pref=V_MID):
    """Where f_target is reached: the band whose crossing of f_target (linear between grid points, on a rising
    stretch) lies nearest v_pref. Returns (band, vctrl_at, slope, extra_at), extra_at interpolated from the
    band's row of `extra` (e.g. supply current) when given. Raises CurveError if no band reaches it."""
    vc, cs = check_curves(vctrl, curves)
    best = None
    for k, c in enumerate(cs):
        for j in range(len(vc) - 1):
            lo, hi = c[j], c[j + 1]
            if lo <= f_target <= hi and hi > lo:
                x = (f_target - lo) / (hi - lo)
                v = vc[j] + x * (vc[j + 1] - vc[j])
                slope = (hi - lo) / (vc[j + 1] - vc[j])
                e = None if extra is None else extra[k][j] + x * (extra[k][j + 1] - extra[k][j])
                cand = (abs(v - v_pref), k, v, slope, e)
                if best is None or cand[0] < best[0]:
                    best = cand
    if best is None:
        raise CurveError(f"no band reaches {f_target} on a rising stretch")
    return best[1], best[2], best[3], best[4]


def figures(vctrl, curves, current=None):
    """Every printed figure of the bench, from curves in MHz (and the supply current in mA, optional)."""
    missed = channels_missed(vctrl, curves)
    ov, _ = least_overlap(vctrl, curves)
    out = {"channels_missed": len(missed), "f_lowest_mhz": f_lowest(vctrl, curves),
           "f_highest_mhz": f_highest(vctrl, curves), "overlap_mhz": ov}
    for k, c in enumerate(curves):
        out[f"kvco_band{k}_mhz_per_v"] = slope_at(vctrl, c)
    try:
        _, _, slope, cur = at_frequency(vctrl, curves, F_KVCO_MHZ, current)
        out["kvco_1200_mhz_per_v"] = slope
        if cur is not None:
            out["i_vco_1200_ma"] = cur
    except CurveError:
        pass  # 1200 MHz unreached: f_highest_mhz already fails its row; these two stay unprinted
    return out


# ---------------------------------------------------------------- CSV of the curves

CSV_FIELDS = ["band", "vctrl_v", "f_mhz", "i_vco_ma"]


def write_csv(path, vctrl, curves, current):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(CSV_FIELDS)
        for k, c in enumerate(curves):
            for j, v in enumerate(vctrl):
                w.writerow([k, f"{v:.3f}", f"{c[j]:.3f}", f"{current[k][j]:.5f}"])


def read_csv(path):
    """(vctrl, curves, current) from a tuning.csv; raises CurveError on a missing column, a garbled number,
    or bands that don't share one grid."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no curve file {path}")
    rows = {}
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames is None or any(f not in rd.fieldnames for f in CSV_FIELDS[:3]):
            raise CurveError(f"{path}: columns {rd.fieldnames}, need {CSV_FIELDS[:3]}")
        for n, r in enumerate(rd, start=2):
            try:
                k, v, f = int(r["band"]), float(r["vctrl_v"]), float(r["f_mhz"])
                i = float(r["i_vco_ma"]) if r.get("i_vco_ma") not in (None, "") else float("nan")
            except (TypeError, ValueError):
                raise CurveError(f"{path} line {n}: garbled row {r}") from None
            rows.setdefault(k, []).append((v, f, i))
    if not rows:
        raise CurveError(f"{path}: no rows")
    if sorted(rows) != list(range(len(rows))):
        raise CurveError(f"{path}: bands {sorted(rows)} are not 0..{len(rows) - 1}")
    grids = {tuple(v for v, _, _ in rows[k]) for k in rows}
    if len(grids) != 1:
        raise CurveError(f"{path}: bands have different vctrl grids")
    vctrl = list(next(iter(grids)))
    curves = [[f for _, f, _ in rows[k]] for k in sorted(rows)]
    current = [[i for _, _, i in rows[k]] for k in sorted(rows)]
    check_curves(vctrl, curves)
    return vctrl, curves, current


# ---------------------------------------------------------------- the deck

def band_bits(code):
    return [(code >> b) & 1 for b in range(4)]


def schedule():
    """The measurement window (t_start, t_end) of each vctrl level, the steps of vctrl as (centre, rise) and
    the stop time, all in seconds. Level 0 holds from the start; step i is centred EDGE_NS / 2 after the
    previous window closes, and its level's window opens SETTLE_NS after the step ends."""
    ns = 1e-9
    windows = [((START_NS - WINDOW_NS) * ns, START_NS * ns)]
    steps = []
    t = START_NS
    for v0, v1 in zip(VCTRL, VCTRL[1:]):
        steps.append(((t + EDGE_NS / 2) * ns, v1 - v0))
        t += EDGE_NS + SETTLE_NS
        windows.append((t * ns, (t + WINDOW_NS) * ns))
        t += WINDOW_NS
    return windows, steps, t * ns


def staircase(steps, v0=VCTRL[0]):
    """The vctrl source's expression: v0 and a smooth (tanh) step for each level change, 10-90 % in about
    EDGE_NS / 2. It has no breakpoints (a PWL corner late in a long run can make ngspice stop with 'timestep
    too small' one rounding step before the corner)."""
    tau = EDGE_NS / 4
    terms = "".join(f" + {dv / 2:.4f}*(1 + tanh((time - {tc * 1e9:.4f}e-9)/{tau:.4f}e-9))" for tc, dv in steps)
    return f"{v0:.4f}{terms}"


def deck_text(header, netlist, div, kit, wave_prefix="band", codes=None):
    """The tuning deck: header and netlist by path, drill_div by absolute path, kit cells file by path."""
    windows, steps, tstop = schedule()
    L = [
        "* tuning: drill_vco with its band bank, loaded as in the loop (schematic)",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {div}",
        ".csparam vddc={vdd}",
        ".options method=trap",
        "Vdd vdd 0 {vdd}",
        "Vddo vddo 0 {vdd}",
        "Vss vss 0 0",
        "* control voltage: a smooth staircase (no breakpoints) through 1 kohm",
        f"Bc vcs 0 V = {staircase(steps)}",
        "Rc vcs vctrl 1k",
        "* band bits from kit inverters; the bench source is the inverse of the bit",
    ]
    for b in range(4):
        L.append(f"Vb{b} bs{b} 0 DC 0")
        L.append(f"Xib{b} bs{b} vss vss vdd vdd band{b} sky130_fd_sc_hd__inv_1")
        L.append(f"Cw_band{b} band{b} vss 1f")
    L += [
        "XDUT vctrl band0 band1 band2 band3 osc ck vtrip vddo vss drill_vco",
        "* sampler and its dummy on osc; smp held low (tracking) by a kit inverter",
        "Vsmp smps 0 DC {vdd}",
        "Xismp smps vss vss vdd vdd smp sky130_fd_sc_hd__inv_1",
        "Xsam osc smp vsam vdd vss drill_sampler",
        "* the pump's input pair on vsam and vtrip (1 fF a gate) and the wires between blocks",
        "Cw_vsam vsam vss 1f",
        "Cw_vtrip vtrip vss 1f",
        "Cw_vctrl vctrl vss 1f",
        "Cw_osc osc vss 2f",
        "Cw_ck ck vss 2f",
        "* divider N = 16 (nsel from a tie cell) and the clock buffer (clk_en tied high) on ck",
        "Xtie vss vss vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1",
        "Xdiv ck tielo tielo tielo tielo div_out vdd vss drill_div",
        "Xpfdin div_out vss vss vdd vdd pfdin sky130_fd_sc_hd__inv_1",
        "Cw_divout div_out vss 1f",
        "Xcb ck tiehi clk_out vdd vss drill_clkbuf",
        "Xld clk_out vss vss vdd vdd ldout sky130_fd_sc_hd__clkbuf_16",
        "Cld clk_out vss 200f",
        "* a start from a kick: osc held at 0 V in the operating point",
        ".ic v(osc)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "echo tuning_started = 1",
    ]
    for code in (range(NBANDS) if codes is None else codes):
        for b, bit in enumerate(band_bits(code)):
            L.append(f"alter vb{b} dc = " + ("0" if bit else "$&vddc"))
        L.append(f"tran {STEP_PS / 10:g}p {tstop * 1e9:.3f}n 0 {STEP_PS:g}p")
        L.append(f"wrdata {wave_prefix}{code:02d}.txt v(osc) i(vddo)")
        L.append("destroy all")
    L += ["echo tuning_done = 1", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_wave(path):
    """(t, v_osc, i_vddo) columns of one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"ngspice wrote no waveform {path}")
    t, v, i = [], [], []
    with open(path) as fh:
        head = fh.readline().split()
        if len(head) < 3:
            raise CurveError(f"{path}: header {head} lacks time, v(osc), i(vddo)")
        for n, line in enumerate(fh, start=2):
            parts = line.split()
            if len(parts) < 3:
                raise CurveError(f"{path} line {n}: {line.strip()!r}")
            try:
                t.append(float(parts[0])); v.append(float(parts[1])); i.append(float(parts[2]))
            except ValueError:
                raise CurveError(f"{path} line {n}: garbled {line.strip()!r}") from None
    if len(t) < 100:
        raise CurveError(f"{path}: {len(t)} samples, the transient did not run")
    return t, v, i


def window_current(t, i, t0, t1):
    """Mean of i over [t0, t1] (trapezoid in time, as the samples are not evenly spaced)."""
    acc, span = 0.0, 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b > a:
            acc += 0.5 * (i[k - 1] + i[k]) * (b - a)
            span += b - a
    if span <= 0:
        raise CurveError(f"no samples in {t0}..{t1}")
    return acc / span


def measure(run_dir, vdd, wave_prefix="band", codes=None):
    """Curves (MHz) and VCO supply current (mA) from the run's waveform files."""
    windows, _, _ = schedule()
    curves, current = [], []
    for code in (range(NBANDS) if codes is None else codes):
        t, v, i = read_wave(Path(run_dir) / f"{wave_prefix}{code:02d}.txt")
        fs, cs = [], []
        for j, (t0, t1) in enumerate(windows):
            try:
                fs.append(mean_frequency(t, v, mid_level(t, v, t0, t1), t0, t1) / 1e6)
            except CurveError as e:
                raise CurveError(f"band {code}, vctrl {VCTRL[j]} V: {e}") from None
            cs.append(-window_current(t, i, t0, t1) * 1e3)
        curves.append(fs)
        current.append(cs)
    return curves, current


def run(run_dir, header, netlist, vdd, div=None, codes=None, jobs=JOBS):
    """Write the decks and the kit cells they need into run_dir, run ngspice (the bands split over `jobs`
    processes), return (curves, current) in band order."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    div = Path(div) if div else benchlib.ROOT / "blocks" / "drill_div.spice"
    if not div.is_file():
        raise benchlib.BenchError(f"no {div}: drill_div is a level above the leaf blocks and must exist")
    have = Path(netlist).read_text()
    kit = run_dir / "tuning_kit.spice"
    kit.write_text("* kit cells used by the tuning deck itself\n" + benchlib.kit_cells(
        ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__clkbuf_16"], have))
    codes = list(range(NBANDS)) if codes is None else list(codes)
    for old in run_dir.glob("band*.txt"):
        old.unlink()
    parts = [codes[i::jobs] for i in range(jobs) if codes[i::jobs]]
    decks = []
    for n, part in enumerate(parts):
        deck = run_dir / f"tuning{n}.sp"
        deck.write_text(deck_text(Path(header).resolve(), Path(netlist).resolve(), div.resolve(), kit.resolve(),
                                  codes=part))
        decks.append(deck)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = list(pool.map(lambda d: benchlib.run_ngspice(d, d.with_suffix(".log"), minutes=20), decks))
    for deck, log in zip(decks, logs):
        if "tuning_done = 1" not in log:
            raise benchlib.BenchError(f"ngspice did not reach the end of {deck}")
    return measure(run_dir, vdd, codes=codes)


def report(vctrl, curves, current, out=print):
    figs = figures(vctrl, curves, current)
    for name, value in figs.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise CurveError(f"figure {name} is {value}")
        out(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figs


def plot(csv_path, png_path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vctrl, curves, _ = read_csv(csv_path)
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for ch in CHANNELS_MHZ:
        ax.axhline(ch, color="0.85", lw=0.6, zorder=0)
    cmap = plt.get_cmap("viridis")
    for k, c in enumerate(curves):
        ax.plot(vctrl, c, color=cmap(k / max(1, len(curves) - 1)), lw=1.1, marker=".", ms=3,
                label=f"{k}" if k in (0, len(curves) - 1) else None)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f(osc) (MHz)")
    ax.set_xlim(vctrl[0], vctrl[-1])
    ax.set_title(title or f"drill_vco tuning, schematic: {Path(csv_path).parent.name}", fontsize=9)
    ax.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(png_path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"), help="draw a run's tuning.csv into a PNG")
    ap.add_argument("--title", help="figure title for --plot")
    a = ap.parse_args()
    if a.plot:
        plot(a.plot[0], a.plot[1], a.title)
        return
    c = benchlib.corner()
    t0 = time.time()
    curves, current = run(c["dir"], c["header"], c["netlist"], c["vdd"])
    write_csv(c["dir"] / "tuning.csv", VCTRL, curves, current)
    report(VCTRL, curves, current, lambda s: print(s, flush=True))
    print(f"tuning: {c['name']} {c['temp']:g} C, {time.time() - t0:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    benchlib.main_guard(main)
