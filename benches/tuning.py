"""Bench `tuning`: the oscillator drill_vco with its band bank, loaded as in the loop, at the corner that
sign-off gives: the frequency of `osc` against vctrl 0.4..1.4 V for each of the 16 bands.

Run by sign-off from the project's root (`signoff sim signoff/drill.toml tuning --corner tt`, or whole in
`signoff run`), with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. The leaf blocks
(drill_vco, drill_sampler, drill_tspc23, drill_clkbuf) come from $SIGNOFF_NETLIST; the level above, drill_div,
is included from blocks/; the kit cells that only this deck uses (inverters, the tie cell, the clkbuf_16 load)
are taken from the kit's cell netlist.

The deck (one transient a band, one ngspice process a run):
  - drill_vco on its own supply source, so that its current is the ring's, the band inverters' and the
    buffers' (the replica stage included), and nothing else's;
  - band0..3 from kit inverters whose inputs are bench sources;
  - drill_sampler on osc with smp held low by a kit inverter (tracking: one C_sam on osc, the dummy off);
  - drill_div on ck with nsel from a tie cell (N = 16); drill_clkbuf on ck with clk_en tied high and its
    load, one sky130_fd_sc_hd__clkbuf_16 input and 200 fF of wire;
  - vctrl a staircase 0.4, 0.5, ... 1.4 V through 1 kohm, smooth EDGE_NS steps from a bench source without
    breakpoints. The ring starts from a kick (osc at 0 V in the operating point). Each level settles, then
    the mean frequency of osc is taken over its window from the falling crossings of its mid level (half way
    between its least and greatest value in the window), over whole periods, and the mean supply current
    over the same whole periods.

Timing of a band's transient, in periods of the ring rather than in fixed time: the slowest and fastest
bands differ by about 4 in frequency, the corners and temperatures by about 3 more, so one fixed schedule
would be long at the bottom or coarse at the top. Each band's run is planned from a period for each level (an
upper bound) and the band's least period:
    first window   opens START_NS + START_PERIODS periods after the start, lasts WINDOW_PERIODS periods;
    other windows  open SETTLE_NS + SETTLE_PERIODS periods after their vctrl edge, last WINDOW_PERIODS;
    time step      the least period / PLAN_STEPS (ngspice's largest step; trap takes it throughout).
The bands run from the fastest down, in JOBS chains (15, 13, .. 1 and 14, 12, .. 0). The first band of a
chain starts with a pilot run of three levels (PILOT_VCTRL, planned from GUESS_*_NS; no figure comes from
it), whose periods plan its first full run; every other band is planned from the periods that the band before
it in its chain gave, scaled by the ratio of the two before (RHO_*). A run's windows must then meet the
measuring rules with the periods that they measured: at least MIN_PERIODS whole periods, a swing of at least
SWING_MIN of vdd, periods equal within STEADY_TOL (settled), and at least MIN_STEPS time steps a period. A
run that breaks a rule is run again, planned from its own measured periods (REPLAN_MARGIN above them, with
doubled settling after an unsettled window); a band that still breaks one after MAX_RUNS runs ends the bench
with the rule that failed. Planning only decides how long a run takes: no figure comes from a pilot or from
a run that broke a rule.

Figures (stdout, `name = number`), from the curves f_k(vctrl) of bands k = 0..15:
  channels_missed    channels N = 16..30 (f = 40 N MHz) that lie inside no band's range of f over 0.4..1.4 V
  f_lowest_mhz       the lowest frequency of any band (band 0 at 0.4 V when the curves are in order)
  f_highest_mhz      the highest frequency of any band (band 15 at 1.4 V)
  overlap_mhz        least over k of f_max(band k) - f_min(band k+1)
  kvco_bandK_mhz_per_v   the slope of band K at the middle of the control range, 0.9 V (central difference
                     over 0.8..1.0 V)
  kvco_1200_mhz_per_v, i_vco_1200_ma   slope and supply current of drill_vco at 1200 MHz, in the band that
                     holds 1200 MHz nearest its 0.9 V point (linear between grid points)
The curves go to $SIGNOFF_DIR/tuning.csv; stderr gets each band's runs, time step and wall time. Any
simulation error, missing or garbled value ends the bench with a non-zero exit.

`python3 benches/tuning.py --plot CSV [CSV ...] PNG` draws the curves of one or more runs' tuning.csv with the
channel grid.
"""

import argparse
import csv
import math
import sys
import threading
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
EDGE_NS = 0.3          # vctrl step edge
SETTLE_NS = 1.0        # bias settling after an edge (V-I stage and mirrors, about 0.5 ns), before the ring's periods
START_NS = 6.0         # bias settling from the kick at the start (0.8 ns at tt, slower at ss -40 C)
START_PERIODS = 2.0    # planned periods after START_NS to the first window
SETTLE_PERIODS = 0.5   # planned periods after the end of a vctrl edge and SETTLE_NS to the window
WINDOW_PERIODS = 3.0   # window length in planned periods: >= MIN_PERIODS whole periods between crossings
MIN_PERIODS = 2        # whole periods a window must hold
STEADY_TOL = 0.0025    # the periods of a window may differ by this share of their mean (else: not settled)
SWING_MIN = 0.5        # least swing of osc in a window, as a share of vdd (below: the ring does not run)
PLAN_STEPS = 34        # planned time steps in the band's least period
MIN_STEPS = 30         # least time steps a measured period (trap read up to 312 / N^2 % low with N steps)
PILOT_VCTRL = (0.4, 0.9, 1.4)   # levels of a chain's first run (its pilot), before anything is measured
GUESS_SLOW_NS = 2.0    # pilot: planned period of each level (slow corner's band 14 at 0.4 V)
GUESS_FAST_NS = 0.4    # pilot: planned least period (its time step: a coarse one costs more iterations)
RHO_FIRST = 1.7        # second band of a chain: its periods over the first band's (15 -> 13: 1.57)
RHO_MARGIN = 1.1       # later bands: this times the ratio of the two bands before
RHO_MIN, RHO_MAX = 1.05, 1.8
REPLAN_MARGIN = 1.15   # a run again: planned periods this much above the measured ones
MAX_RUNS = 3           # runs of one band before the bench gives up
JOBS = 2               # ngspice processes at once, each a chain of bands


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


def window_crossings(t, v, t0, t1):
    """Falling crossings of v through its mid level in [t0, t1] and its swing (max - min) there."""
    if len(t) != len(v) or len(t) < 2:
        raise CurveError("waveform is empty or its time and value columns differ in length")
    sel = [(a, b) for a, b in zip(t, v) if t0 <= a <= t1]
    if not sel:
        raise CurveError(f"no samples in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns")
    ts = [a for a, _ in sel]
    vs = [b for _, b in sel]
    return falling_crossings(ts, vs, 0.5 * (min(vs) + max(vs))), max(vs) - min(vs)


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


# ---------------------------------------------------------------- plan of a band's transient

def plan(periods, fastest, slow=1.0, vctrl=VCTRL):
    """The schedule of one band's transient from a planned period (s) for each vctrl level and the band's
    least period (s): {'vctrl', 'periods', 'fastest', 'slow', 'step', 'levels': [(edge_end, w0, w1)],
    'steps': [(centre, dv)], 'tstop'}, in seconds. Level 0 holds from the start (its edge_end is 0); step i
    is centred EDGE_NS / 2 after the previous window closes. `slow` stretches START_NS and SETTLE_NS (a run
    again after a window that had not settled); `vctrl` the levels (the pilot run has three)."""
    try:
        ps = [float(p) for p in periods]
        fastest, slow = float(fastest), float(slow)
    except (TypeError, ValueError):
        ps = None
    if ps is None or len(ps) != len(vctrl) or not all(math.isfinite(p) and p > 0 for p in ps + [fastest, slow]):
        raise CurveError(f"a plan needs {len(vctrl)} finite positive periods, a least period and a stretch:"
                         f" {periods!r}, {fastest!r}, {slow!r}")
    ns = 1e-9
    w0 = slow * START_NS * ns + START_PERIODS * ps[0]
    levels = [(0.0, w0, w0 + WINDOW_PERIODS * ps[0])]
    steps = []
    for j in range(1, len(vctrl)):
        prev_w1 = levels[-1][2]
        steps.append((prev_w1 + EDGE_NS * ns / 2, vctrl[j] - vctrl[j - 1]))
        edge_end = prev_w1 + EDGE_NS * ns
        w0 = edge_end + slow * SETTLE_NS * ns + SETTLE_PERIODS * ps[j]
        levels.append((edge_end, w0, w0 + WINDOW_PERIODS * ps[j]))
    return {"vctrl": list(vctrl), "periods": ps, "fastest": fastest, "slow": slow, "step": fastest / PLAN_STEPS,
            "levels": levels, "steps": steps, "tstop": levels[-1][2]}


def pilot_plan():
    """The first band of a chain, nothing measured yet: a pilot run of PILOT_VCTRL only, planned from GUESS_*_NS."""
    return plan([GUESS_SLOW_NS * 1e-9] * len(PILOT_VCTRL), GUESS_FAST_NS * 1e-9, vctrl=PILOT_VCTRL)


def plan_from_pilot(pilot, measured):
    """A band's plan from its pilot run's measured periods (s, None where a level showed fewer than two
    crossings): each level takes the period of the highest pilot level at or below it (the ring is slower
    at a lower vctrl), REPLAN_MARGIN above it; the least period is the least measured one."""
    spans = _periods_or_spans(pilot, measured)
    periods = []
    for v in VCTRL:
        k = max(n for n, pv in enumerate(pilot["vctrl"]) if pv <= v + 1e-9)
        periods.append(spans[k])
    return plan(periods, min(p for p in measured if p is not None) / REPLAN_MARGIN)


def _periods_or_spans(old, measured):
    """REPLAN_MARGIN times each measured period; where none was measured, the whole span that the level had."""
    if len(measured) != len(old["levels"]):
        raise CurveError(f"{len(measured)} measured periods for a plan of {len(old['levels'])} levels")
    if not any(p is not None for p in measured):
        raise CurveError("no level shows two falling crossings of osc: the oscillator does not run")
    out = []
    for j, p in enumerate(measured):
        if p is not None:
            out.append(REPLAN_MARGIN * p)
        else:
            edge_end, _, w1 = old["levels"][j]
            out.append(max(w1 - edge_end, REPLAN_MARGIN * old["periods"][j]))
    return out


def predict_plan(prev, before=None):
    """A band's plan from the measured periods of the faster band before it in its chain (`prev`) and, when
    there is one, of the band before that (`before`): each level's period is prev's times rho, rho the ratio
    prev / before times RHO_MARGIN, within RHO_MIN..RHO_MAX (RHO_FIRST with no `before`); the least period
    is prev's least (a slower band's periods are longer)."""
    for name, ps in (("prev", prev), ("before", before)):
        if ps is not None and (len(ps) != len(VCTRL) or
                               not all(isinstance(p, (int, float)) and math.isfinite(p) and p > 0 for p in ps)):
            raise CurveError(f"{name}: {len(VCTRL)} finite positive periods needed, got {ps!r}")
    if before is None:
        rho = [RHO_FIRST] * len(VCTRL)
    else:
        rho = [min(RHO_MAX, max(RHO_MIN, RHO_MARGIN * a / b)) for a, b in zip(prev, before)]
    return plan([r * p for r, p in zip(rho, prev)], min(prev))


def replan(old, measured, unsteady=False):
    """A band's plan again, from the periods (s) that its own run measured at each level (None where a level
    showed fewer than two falling crossings: its period is then taken as the whole span it was given);
    `unsteady` (a window had not settled) doubles the settling times."""
    periods = _periods_or_spans(old, measured)
    return plan(periods, min(p for p in measured if p is not None) / REPLAN_MARGIN,
                old["slow"] * (2 if unsteady else 1))


def staircase(steps, v0=VCTRL[0]):
    """The vctrl source's expression: v0 and a smooth (tanh) step for each level change, 10-90 % in about
    EDGE_NS / 4, within 0.04 % of the step from its levels EDGE_NS / 2 either side of its centre (in no
    window). It has no breakpoints (a PWL corner late in a long run can make ngspice stop with 'timestep too
    small' one rounding step before the corner)."""
    tau = EDGE_NS / 8
    terms = "".join(f" + {dv / 2:.4f}*(1 + tanh((time - {tc * 1e9:.4f}e-9)/{tau:.4f}e-9))" for tc, dv in steps)
    return f"{v0:.4f}{terms}"


# ---------------------------------------------------------------- the deck

def band_bits(code):
    return [(code >> b) & 1 for b in range(4)]


def deck_text(header, netlist, div, kit, code, the_plan, wave):
    """The tuning deck of one band: header and netlist by path, drill_div by absolute path, kit cells file by
    path; the waveform goes to `wave` (time, v(osc), i(vddo))."""
    L = [
        f"* tuning: drill_vco band {code} with its band bank, loaded as in the loop (schematic)",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {div}",
        ".options method=trap klu",
        "Vdd vdd 0 {vdd}",
        "Vddo vddo 0 {vdd}",
        "Vss vss 0 0",
        "* control voltage: a smooth staircase (no breakpoints) through 1 kohm",
        f"Bc vcs 0 V = {staircase(the_plan['steps'], the_plan['vctrl'][0])}",
        "Rc vcs vctrl 1k",
        f"* band code {code} from kit inverters; the bench source is the inverse of the bit",
    ]
    for b, bit in enumerate(band_bits(code)):
        L.append(f"Vb{b} bs{b} 0 DC " + ("0" if bit else "{vdd}"))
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
        f"tran {the_plan['step'] * 1e12 / 10:.4g}p {the_plan['tstop'] * 1e9:.4f}n 0 {the_plan['step'] * 1e12:.4g}p",
        f"wrdata {wave} v(osc) i(vddo)",
        "echo tuning_done = 1",
        ".endc",
        ".end",
    ]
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
    if any(b <= a for a, b in zip(t, t[1:])):
        raise CurveError(f"{path}: time does not rise from sample to sample")
    return t, v, i


def window_current(t, i, t0, t1):
    """Mean of i over [t0, t1] (trapezoid in time, as the samples are not evenly spaced)."""
    acc, span = 0.0, 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b > a:
            # the trapezoid of the part of the interval inside [t0, t1], with i linear in between
            ia = i[k - 1] + (i[k] - i[k - 1]) * (a - t[k - 1]) / (t[k] - t[k - 1])
            ib = i[k - 1] + (i[k] - i[k - 1]) * (b - t[k - 1]) / (t[k] - t[k - 1])
            acc += 0.5 * (ia + ib) * (b - a)
            span += b - a
    if span <= 0:
        raise CurveError(f"no samples in {t0}..{t1}")
    return acc / span


def measure_band(t, v, i, the_plan, vdd):
    """One band's run against its plan: (f_mhz, i_ma, periods, problems, unsteady). f_mhz and i_ma (mean supply
    current over the window's whole periods, positive when drawn) are None at a level whose window breaks a
    measuring rule; periods (s) are the measured ones (from the window, else from the whole level after its
    edge; None with fewer than two crossings); problems lists the broken rules; unsteady is True when the
    periods of a window with a short enough time step differ by more than STEADY_TOL."""
    fs, cs, periods, problems = [], [], [], []
    unsteady = False
    for j, (edge_end, w0, w1) in enumerate(the_plan["levels"]):
        where = f"vctrl {the_plan['vctrl'][j]} V ({w0 * 1e9:.2f}..{w1 * 1e9:.2f} ns)"
        cross, swing = window_crossings(t, v, w0, w1)
        broken = []
        period = None
        if swing < SWING_MIN * vdd:
            broken.append(f"osc swings {swing:.3g} V, less than {SWING_MIN:g} vdd: the oscillator does not run there")
        elif len(cross) < MIN_PERIODS + 1:
            broken.append(f"{max(0, len(cross) - 1)} whole periods, fewer than {MIN_PERIODS}")
        else:
            period = (cross[-1] - cross[0]) / (len(cross) - 1)
            dt = max((b - a for a, b in zip(t, t[1:]) if a >= cross[0] and b <= cross[-1]), default=float("inf"))
            if dt > period / MIN_STEPS * (1 + 1e-9):
                broken.append(f"time step {dt * 1e12:.3g} ps is more than the period / {MIN_STEPS}"
                              f" ({period * 1e12:.0f} ps / {MIN_STEPS})")
            each = [b - a for a, b in zip(cross, cross[1:])]
            spread = (max(each) - min(each)) / period
            if spread > STEADY_TOL:
                # with too long a time step the periods scatter anyway: then it is not taken as unsettled
                unsteady = unsteady or not broken
                broken.append(f"periods {min(each) * 1e12:.1f}..{max(each) * 1e12:.1f} ps differ by"
                              f" {100 * spread:.2f} % (> {100 * STEADY_TOL:g} %): not settled")
        if period is None and swing >= SWING_MIN * vdd:
            span_cross, span_swing = window_crossings(t, v, edge_end, w1)
            if span_swing >= SWING_MIN * vdd and len(span_cross) >= 2:
                period = (span_cross[-1] - span_cross[0]) / (len(span_cross) - 1)
        if broken:
            fs.append(None)
            cs.append(None)
            problems += [f"{where}: {b}" for b in broken]
        else:
            fs.append(1e-6 / period)
            cs.append(-window_current(t, i, cross[0], cross[-1]) * 1e3)
        periods.append(period)
    return fs, cs, periods, problems, unsteady


def run_band(run_dir, files, code, the_plan, n):
    """Write and run band `code`'s deck, run `n` of it; return its waveform."""
    stem = f"band{code:02d}_{n}"
    deck = run_dir / f"{stem}.sp"
    deck.write_text(deck_text(*files, code, the_plan, f"{stem}.txt"))
    log = benchlib.run_ngspice(deck, deck.with_suffix(".log"))
    if "tuning_done = 1" not in log:
        raise benchlib.BenchError(f"ngspice did not reach the end of {deck}")
    return read_wave(run_dir / f"{stem}.txt")


def pilot(run_dir, files, code, vdd, note=lambda s: None):
    """The pilot run of a chain's first band (run 0: PILOT_VCTRL only, no figure taken from it): its plan."""
    t0 = time.time()
    the_plan = pilot_plan()
    t, v, i = run_band(run_dir, files, code, the_plan, 0)
    periods = measure_band(t, v, i, the_plan, vdd)[2]
    note(f"band {code} pilot: step {the_plan['step'] * 1e12:.3g} ps, {the_plan['tstop'] * 1e9:.1f} ns, {len(t)} points,"
         f" {time.time() - t0:.0f} s; periods " + ", ".join("-" if p is None else f"{p * 1e12:.0f}" for p in periods)
         + " ps")
    try:
        return plan_from_pilot(the_plan, periods)
    except CurveError as e:
        raise CurveError(f"band {code}, pilot run: {e}") from None


def tune_band(run_dir, files, code, vdd, first_plan, note=lambda s: None):
    """Band `code` from first_plan, run again from its own measured periods while a rule is broken:
    (f_mhz, i_ma, periods) at every level."""
    the_plan = first_plan
    for n in range(1, MAX_RUNS + 1):
        t0 = time.time()
        t, v, i = run_band(run_dir, files, code, the_plan, n)
        fs, cs, periods, problems, unsteady = measure_band(t, v, i, the_plan, vdd)
        note(f"band {code} run {n}: step {the_plan['step'] * 1e12:.3g} ps, {the_plan['tstop'] * 1e9:.1f} ns,"
             f" {len(t)} points, {time.time() - t0:.0f} s"
             + (f"; {len(problems)} rule(s) broken, first: {problems[0]}" if problems else ""))
        if not problems:
            return fs, cs, periods
        if n == MAX_RUNS:
            break
        try:
            the_plan = replan(the_plan, periods, unsteady)
        except CurveError as e:
            raise CurveError(f"band {code}: {e}; {problems[0]}") from None
    raise CurveError(f"band {code}: after {MAX_RUNS} runs, {'; '.join(problems[:3])}")


def chains(codes, jobs):
    """Bands from the fastest (highest code) down, dealt into `jobs` chains: 15, 13, .. and 14, 12, .."""
    order = sorted(codes, reverse=True)
    return [order[k::jobs] for k in range(jobs) if order[k::jobs]]


def run(run_dir, header, netlist, vdd, div=None, codes=None, jobs=JOBS, note=lambda s: None):
    """Write the decks and the kit cells they need into run_dir, run the bands in `jobs` chains at once,
    return (curves, current) in the order of `codes` (MHz, mA)."""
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
    for old in list(run_dir.glob("band*.txt")) + list(run_dir.glob("band*.sp")) + list(run_dir.glob("band*.log")):
        old.unlink()
    files = (Path(header).resolve(), Path(netlist).resolve(), div.resolve(), kit.resolve())

    failed = threading.Event()

    def chain(part):
        out, measured = {}, []
        for code in part:
            if failed.is_set():
                break                       # another chain has failed: the bench ends with its error
            try:
                fs, cs, periods = one(code, measured)
            except Exception:
                failed.set()
                raise
            out[code] = (fs, cs)
            measured.append(periods)
        return out

    def one(code, measured):
        if measured:
            first = predict_plan(measured[-1], measured[-2] if len(measured) > 1 else None)
        else:
            first = pilot(run_dir, files, code, vdd, note)
        return tune_band(run_dir, files, code, vdd, first, note)

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for part in pool.map(chain, chains(codes, jobs)):
            results.update(part)
    return [results[c][0] for c in codes], [results[c][1] for c in codes]


def report(vctrl, curves, current, out=print):
    figs = figures(vctrl, curves, current)
    for name, value in figs.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise CurveError(f"figure {name} is {value}")
    for name, value in figs.items():
        out(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figs


def plot(csv_paths, png_path, title=None):
    """The curves of one or more runs' tuning.csv side by side, with the channels 16..30; the title names the
    run folders and says that the curves are from the schematic."""
    import io
    try:
        import matplotlib
    except ImportError:
        raise benchlib.BenchError("--plot needs matplotlib: run it with build/venv/bin on PATH (make venv)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if isinstance(csv_paths, (str, Path)):
        csv_paths = [csv_paths]
    runs = [(Path(p), *read_csv(p)[:2]) for p in csv_paths]
    fig, axes = plt.subplots(1, len(runs), figsize=(3.6 * len(runs) + 0.8, 4.2), dpi=90, sharey=True,
                             squeeze=False)
    cmap = plt.get_cmap("viridis")
    for ax, (path, vctrl, curves) in zip(axes[0], runs):
        for ch in CHANNELS_MHZ:
            ax.axhline(ch, color="0.8", lw=0.5, zorder=0)
        for ch in (CHANNELS_MHZ[0], CHANNELS_MHZ[-1]):
            ax.axhline(ch, color="0.45", lw=0.7, ls="--", zorder=0)
        for k, c in enumerate(curves):
            ax.plot(vctrl, c, color=cmap(k / max(1, len(curves) - 1)), lw=1.0, marker=".", ms=2.5,
                    label=f"band {k}" if k in (0, len(curves) - 1) else None)
        ax.set_xlim(vctrl[0], vctrl[-1])
        ax.set_xlabel("vctrl (V)")
        ax.set_title(path.parent.name, fontsize=8)
        ax.grid(False)
    axes[0][0].set_ylabel("f(osc) (MHz)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    if title is None:
        parents = sorted({str(_shown(p.parent.parent)) for p, _, _ in runs})
        title = (f"drill_vco tuning, schematic (16 bands; grey: channels 16..30, dashed 640 and 1200 MHz)\n"
                 f"run folder {', '.join(parents)}")
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    plt.close(fig)
    try:
        from PIL import Image                   # a palette PNG is a quarter of the size
        buf.seek(0)
        Image.open(buf).convert("RGB").quantize(colors=96).save(png_path, optimize=True)
    except ImportError:
        Path(png_path).write_bytes(buf.getvalue())


def _shown(path):
    """A run folder as the project names it: relative to the project's root where it lies inside it."""
    try:
        return Path(path).resolve().relative_to(benchlib.ROOT)
    except ValueError:
        return Path(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--plot", nargs="+", metavar="CSV", help="CSV [CSV ...] PNG: draw runs' tuning.csv into a PNG")
    ap.add_argument("--title", help="figure title for --plot")
    a = ap.parse_args()
    if a.plot:
        if len(a.plot) < 2:
            ap.error("--plot needs at least one CSV and the PNG")
        plot(a.plot[:-1], a.plot[-1], a.title)
        return
    c = benchlib.corner()
    t0 = time.time()
    curves, current = run(c["dir"], c["header"], c["netlist"], c["vdd"],
                          note=lambda s: print(f"tuning: {s}", file=sys.stderr, flush=True))
    write_csv(c["dir"] / "tuning.csv", VCTRL, curves, current)
    report(VCTRL, curves, current, lambda s: print(s, flush=True))
    print(f"tuning: {c['name']} {c['temp']:g} C, {time.time() - t0:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    benchlib.main_guard(main)
