"""Bench `tuning`: the oscillator drill_vco with its band bank, loaded as in the loop, at the corner that
sign-off gives: the frequency of `osc` against vctrl for each of the 16 bands.

Run by sign-off from the project's root (`signoff sim signoff/drill.toml tuning --corner tt`, or whole in
`signoff run`), with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. The leaf blocks
(drill_vco, drill_sampler, drill_tspc23, drill_clkbuf) come from $SIGNOFF_NETLIST; the kit cells that only this deck uses (inverters, the tie cell, the clkbuf_16 load)
are taken from the kit's cell netlist.

Two measurements, one deck:
  sign-off run (no option)  each band at vctrl 0.4, 0.9 and 1.4 V (EDGES): the ends of the control range,
                            where a rising curve has its least and greatest frequency, and the middle, which
                            checks that the curve rises; only the four figures of the tuning rows
  full curves (--curves)    each band at vctrl 0.4, 0.5, ... 1.4 V (VCTRL), for the datasheet and the plot,
                            with the figures of the rows and the oscillator gain and current; `make
                            tuning-curves` runs it at every corner at -40 and 105 C

The deck (loaded once; one transient a band's run, one ngspice process):
  - drill_vco on its own supply source, so that its current is the ring's, the band inverters' and the
    buffers' (the replica stage included), and nothing else's;
  - band0..3 from kit inverters whose inputs are bench sources;
  - drill_sampler on osc with smp held low by a kit inverter (tracking: one C_sam on osc, the dummy off);
  - on ck the divider's first cell, drill_tspc23, toggling with its outputs on kit inverter inputs (the next
    cell's clock and the logic's load: the rest of drill_div does not load ck; with the whole divider at N = 16
    band 15 at tt -40 C ran at the same 1026.17 / 1381.34 / 1793.00 MHz and took 17.2 s against 11.9 s: the
    deck of the CI run at commit 431c383 run once each way), and drill_clkbuf on ck with clk_en tied high and its
    load, one sky130_fd_sc_hd__clkbuf_16 input and 200 fF of wire;
  - vctrl a staircase through the levels through 1 kohm, smooth EDGE_NS steps from a bench source without
    breakpoints. The ring starts from a kick (osc at 0 V in the operating point). Each level settles, then
    the mean frequency of osc is taken over its window from the falling crossings of its mid level (half way
    between its least and greatest value in the window), over whole periods, and the mean supply current
    over the same whole periods (crossings, wrdata reading and the average from benches/drill_meas.py).

Timing of a band's transient, in periods of the ring rather than in fixed time: the slowest and fastest
bands differ by about 4 in frequency, the corners and temperatures by about 3 more, so one fixed schedule
would be long at the bottom or coarse at the top. Each band's run is planned from a period for each level (an
upper bound) and the band's least period:
    first window   opens START_NS + START_PERIODS periods after the start, lasts WINDOW_PERIODS periods;
    other windows  open SETTLE_NS + SETTLE_PERIODS + SETTLE_PERIODS_PER_V |step| periods after their vctrl
                   edge (a larger step settles over more periods of the ring), last WINDOW_PERIODS;
    time step      the least period / PLAN_STEPS (ngspice's largest step; trap takes it throughout).
The bands run one after the other from the fastest code down (15, 14, .. 0), in one ngspice process that
loads the deck once and runs each band's transient on its own commands (`ngspice -p`, commands on its input:
the band code and the staircase's step times are bench sources that each run sets with `alter`; the circuit
and every analysis option stay as loaded). The first band is planned from GUESS_PERIODS_NS and GUESS_FAST_NS:
in the sign-off run that plan is its first run; for the full curves it is a pilot run at EDGES
(no figure comes from it) whose periods plan the band's first full run. Every other band is planned from the
periods that the band before it gave, scaled by the ratio of the two before (RHO_*). A run's windows must
then meet the measuring rules with the periods that they measured: at least MIN_PERIODS whole periods, a
swing of at least SWING_MIN of vdd, periods equal within STEADY_TOL (settled), and at least MIN_STEPS time
steps a period. A run that breaks a rule is run again, planned from its own measured periods (REPLAN_MARGIN
above them, with doubled settling after an unsettled window); a band that still breaks one after MAX_RUNS
runs ends the bench with the rule that failed. Planning only decides how long a run takes: no figure comes
from a pilot or from a run that broke a rule.

Figures (stdout, `name = number`), from the measured points f_k(vctrl) of bands k = 0..15:
  channels_missed    channels N = 16..30 (f = 40 N MHz) that lie inside no band's range: a band's range runs
                     from its least to its greatest measured point (the curve is continuous, so it reaches
                     every frequency in between), and a channel is reached when any band's range holds it
                     (the union of the ranges, whatever the order of the band codes)
  f_lowest_mhz       the lowest frequency of any band
  f_highest_mhz      the highest frequency of any band
  overlap_mhz        the least overlap of bands adjacent in frequency: the bands are put in order of their
                     ranges, a band whose range lies within another's left out (it adds no end to the union
                     and has no neighbour of its own), and each pair next to each other in that order
                     overlaps by f_max(lower) - f_min(upper) (negative: a gap)
Every band's points must rise with vctrl (each at most RISE_TOL below the one before: a flat stretch passes,
a fall does not), else the bench fails: the tuning rows take a rising curve's range from its ends, and a band
that falls is no curve that the loop can use. With a rising curve the range at EDGES is exact at its ends; the
middle point checks the rise, and the full curves show it between the points.
Supply pushing (both measurements; a printed figure, no row):
  pushing_mhz_per_v  the frequency change per volt of vdd at the channel-30 operating point: the band and vctrl
                     where the measured points reach 1200 MHz (at_frequency: the crossing nearest 0.9 V, linear
                     between points), run twice in the pushing deck (the tuning deck with vctrl from a DC
                     source) with every supply source at the corner's vdd - PUSH_DV and + PUSH_DV; each run's
                     window (PUSH_START_NS, then PUSH_PERIODS periods) is measured by the bands' rules, and
                     the figure is (f(vdd + PUSH_DV) - f(vdd - PUSH_DV)) / (2 PUSH_DV)
Full curves only (--curves), as the datasheet gives them:
  kvco_bandK_mhz_per_v   the slope of band K at the middle of the control range, 0.9 V (central difference
                     over 0.8..1.0 V)
  kvco_1200_mhz_per_v, i_vco_1200_ma   slope and supply current of drill_vco at 1200 MHz, in the band that
                     holds 1200 MHz nearest its 0.9 V point (linear between grid points)
The points go to $SIGNOFF_DIR/tuning.csv; stderr gets each band's runs, time step and wall time, its
frequencies and the pair of bands that overlap least. Any simulation error, missing or garbled value ends the
bench with a non-zero exit.

`python3 benches/tuning.py --plot CSV [CSV ...] PNG` draws the curves of one or more runs' tuning.csv with the
channel grid. `python3 benches/tuning.py --curves-config TOML` writes the configuration that `make tuning-curves`
runs: signoff/drill.toml included, and a bench `tuning_curves` (no row) with bench tuning's cells and this
script with --curves.
"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
import drill_meas  # noqa: E402

NBANDS = 16
VCTRL = [round(0.4 + 0.1 * i, 3) for i in range(11)]      # V, the control range of the specification (full curves)
EDGES = [0.4, 0.9, 1.4]                                    # V, the sign-off run's levels: the ends and the middle
CHANNELS_MHZ = [40.0 * n for n in range(16, 31)]          # channels N = 16..30
V_MID = 0.9                                                # where each band's K_vco is taken
F_KVCO_MHZ = 1200.0                                        # where the loop's K_vco and current are reported
RISE_TOL = 0.002       # a band's point may lie this share below the one before it (a flat stretch's scatter)
EDGE_NS = 0.3          # vctrl step edge
SETTLE_NS = 3.0        # bias settling after an edge (V-I stage and mirrors: 1 ns time constant at ff 105 C), before the ring's periods
START_NS = 6.0         # bias settling from the kick at the start (0.8 ns at tt, slower at ss -40 C)
START_PERIODS = 2.0    # planned periods after START_NS to the first window
SETTLE_PERIODS = 0.5   # planned periods after the end of a vctrl edge and SETTLE_NS to the window, and
SETTLE_PERIODS_PER_V = 3.0   # this many more for each volt of the step (0.1 V: 0.8 periods; 0.5 V: 2; tt 105 C,
                       # band 14 after 0.4 -> 0.9 V: 729, 682, 675, 673.2, 672.8 ps, within 0.25 % after 2 periods)
WINDOW_PERIODS = 3.0   # window length in planned periods: >= MIN_PERIODS whole periods between crossings
MIN_PERIODS = 2        # whole periods a window must hold
STEADY_TOL = 0.0025    # the periods of a window may differ by this share of their mean (else: not settled)
SWING_MIN = 0.5        # least swing of osc in a window, as a share of vdd (below: the ring does not run)
PLAN_STEPS = 56        # planned time steps in the band's least period
MIN_STEPS = 50         # least time steps a measured period (trap read up to 312 / N^2 % low with N steps)
GUESS_PERIODS_NS = (1.2, 0.9, 0.8)   # first band: planned periods at EDGES (ss -40 C, band 15: 1.36, 1.54, 1.76 GHz)
GUESS_FAST_NS = 0.28   # first band: planned least period (ff -40 C, band 15 at 1.4 V: about 0.30 ns)
RHO_FIRST = 1.35       # second band: its periods over the first band's (15 -> 14: 1.22 at tt, 0.9 V)
RHO_MARGIN = 1.1       # later bands: this times the ratio of the two bands before
RHO_MIN, RHO_MAX = 1.05, 1.6
REPLAN_MARGIN = 1.15   # a run again: planned periods this much above the measured ones
MAX_RUNS = 3           # runs of one band before the bench gives up
CURVES_MINUTES = 90    # sign-off's time-out for one corner and temperature of the full curves
PUSH_DV = 0.05         # V: the pushing runs at the corner's vdd - PUSH_DV and + PUSH_DV
PUSH_START_NS = 12.0   # pushing run: settling from the kick before its window (bias, replica, off plates)
PUSH_PERIODS = 12      # pushing run: the window's length in periods at 1200 MHz


class CurveError(ValueError):
    """Tuning curves that can't give a figure."""


# ---------------------------------------------------------------- measurement on a waveform

def window_crossings(t, v, t0, t1):
    """Falling crossings of v through its mid level (half way between its least and greatest value) in
    [t0, t1], and its swing (max - min) there."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CurveError("waveform is empty or its time and value columns differ in length")
    sel = (t >= t0) & (t <= t1)
    if not sel.any():
        raise CurveError(f"no samples in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns")
    ts, vs = t[sel], v[sel]
    lo, hi = float(vs.min()), float(vs.max())
    if ts.size < 2:
        return [], hi - lo
    return [float(x) for x in drill_meas.crossings(ts, vs, 0.5 * (lo + hi), "fall")], hi - lo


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


def check_rising(vctrl, curves, tol=RISE_TOL):
    """Raise CurveError unless every band's points rise with vctrl: each at most `tol` (a share) below the one
    before it (a flat stretch's scatter passes; a fall does not)."""
    vc, cs = check_curves(vctrl, curves)
    for k, c in enumerate(cs):
        for j in range(1, len(vc)):
            if c[j] < c[j - 1] * (1 - tol):
                raise CurveError(
                    f"band {k} falls from {c[j - 1]:.1f} MHz at {vc[j - 1]:g} V to {c[j]:.1f} MHz at {vc[j]:g} V"
                    f" (more than {100 * tol:g} %): the tuning rows take a rising curve's range, and the loop"
                    f" can't use a falling one (run `make tuning-curves` to see the whole curve)")


def band_ranges(vctrl, curves):
    """(f_min, f_max) of each band over its measured points."""
    _, cs = check_curves(vctrl, curves)
    return [(min(c), max(c)) for c in cs]


def channels_missed(vctrl, curves, channels=CHANNELS_MHZ):
    """Channels (same unit as the curves) that lie inside no band's [f_min, f_max] (a continuous curve reaches
    every frequency between its least and greatest point): the channels outside the union of the ranges."""
    ranges = band_ranges(vctrl, curves)
    return [ch for ch in channels if not any(lo <= ch <= hi for lo, hi in ranges)]


def f_lowest(vctrl, curves):
    return min(lo for lo, _ in band_ranges(vctrl, curves))


def f_highest(vctrl, curves):
    return max(hi for _, hi in band_ranges(vctrl, curves))


def frequency_order(ranges):
    """Band codes in order of their ranges (f_min, then f_max), less every band whose range lies within
    another's (of equal ranges the lowest code stays): the bands that make the ends of the union."""
    keep = []
    for i, (lo, hi) in enumerate(ranges):
        inside = any(j != i and lo2 <= lo and hi <= hi2 and ((lo2, hi2) != (lo, hi) or j < i)
                     for j, (lo2, hi2) in enumerate(ranges))
        if not inside:
            keep.append(i)
    return sorted(keep, key=lambda i: ranges[i])


def overlaps(vctrl, curves):
    """[(overlap, lower, upper)]: for each pair of bands next to each other in frequency order
    (frequency_order), f_max(lower) - f_min(upper), negative for a gap; lower and upper are band codes (indices
    into curves)."""
    r = band_ranges(vctrl, curves)
    order = frequency_order(r)
    return [(r[a][1] - r[b][0], a, b) for a, b in zip(order, order[1:])]


def least_overlap(vctrl, curves):
    """(overlap, (lower, upper)): the least overlap of bands adjacent in frequency and that pair's codes."""
    ov = overlaps(vctrl, curves)
    if not ov:
        raise CurveError("no two bands are adjacent in frequency: every band's range lies within one other's")
    o, a, b = min(ov, key=lambda x: x[0])
    return o, (a, b)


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


def figures(vctrl, curves, current=None, full=False):
    """The printed figures, from curves in MHz (and the supply current in mA, optional): the four of the
    tuning rows; with `full` (the full curves) also each band's K_vco at V_MID and K_vco and current at
    F_KVCO_MHZ. Every band's points must rise (check_rising)."""
    check_rising(vctrl, curves)
    missed = channels_missed(vctrl, curves)
    ov, _ = least_overlap(vctrl, curves)
    out = {"channels_missed": len(missed), "f_lowest_mhz": f_lowest(vctrl, curves),
           "f_highest_mhz": f_highest(vctrl, curves), "overlap_mhz": ov}
    if not full:
        return out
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
    again after a window that had not settled); `vctrl` the levels."""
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
        w0 = edge_end + slow * SETTLE_NS * ns + settle_periods(vctrl[j] - vctrl[j - 1]) * ps[j]
        levels.append((edge_end, w0, w0 + WINDOW_PERIODS * ps[j]))
    return {"vctrl": list(vctrl), "periods": ps, "fastest": fastest, "slow": slow, "step": fastest / PLAN_STEPS,
            "levels": levels, "steps": steps, "tstop": levels[-1][2]}


def settle_periods(dv):
    """Planned periods of the ring from SETTLE_NS after a vctrl step of dv (V) to its window."""
    return SETTLE_PERIODS + SETTLE_PERIODS_PER_V * abs(dv)


def guess_plan():
    """The first band, nothing measured yet: at EDGES, planned from GUESS_PERIODS_NS and GUESS_FAST_NS (the
    sign-off run's first run, and the pilot of the full curves)."""
    return plan([p * 1e-9 for p in GUESS_PERIODS_NS], GUESS_FAST_NS * 1e-9, vctrl=EDGES)


def plan_from_pilot(pilot, measured, vctrl=VCTRL):
    """A band's plan at the levels `vctrl` from its pilot run's measured periods (s, None where a level showed
    fewer than two crossings): each level takes the period of the highest pilot level at or below it (the
    ring is slower at a lower vctrl), REPLAN_MARGIN above it; the least period is the least measured one."""
    spans = _periods_or_spans(pilot, measured)
    periods = []
    for v in vctrl:
        below = [n for n, pv in enumerate(pilot["vctrl"]) if pv <= v + 1e-9]
        if not below:
            raise CurveError(f"{v} V lies below the pilot's levels {pilot['vctrl']}")
        periods.append(spans[max(below)])
    return plan(periods, min(p for p in measured if p is not None) / REPLAN_MARGIN, vctrl=vctrl)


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


def predict_plan(prev, before=None, vctrl=VCTRL):
    """A band's plan at the levels `vctrl` from the measured periods of the band run before it (`prev`) and,
    when there is one, of the band before that (`before`): each level's period is prev's times rho, rho the
    ratio prev / before times RHO_MARGIN, within RHO_MIN..RHO_MAX (RHO_FIRST with no `before`); the least
    period is prev's least (the bands run from the fastest code down, and a lower code is slower)."""
    n = len(vctrl)
    for name, ps in (("prev", prev), ("before", before)):
        if ps is not None and (len(ps) != n or
                               not all(isinstance(p, (int, float)) and math.isfinite(p) and p > 0 for p in ps)):
            raise CurveError(f"{name}: {n} finite positive periods needed, got {ps!r}")
    if before is None:
        rho = [RHO_FIRST] * n
    else:
        rho = [min(RHO_MAX, max(RHO_MIN, RHO_MARGIN * a / b)) for a, b in zip(prev, before)]
    return plan([r * p for r, p in zip(rho, prev)], min(prev), vctrl=vctrl)


def replan(old, measured, unsteady=False):
    """A band's plan again, from the periods (s) that its own run measured at each level (None where a level
    showed fewer than two falling crossings: its period is then taken as the whole span it was given);
    `unsteady` (a window had not settled) doubles the settling times."""
    periods = _periods_or_spans(old, measured)
    return plan(periods, min(p for p in measured if p is not None) / REPLAN_MARGIN,
                old["slow"] * (2 if unsteady else 1), vctrl=old["vctrl"])


def staircase(dvs, v0):
    """The vctrl source's expression: v0 and a smooth (tanh) step of dvs[i] for each level change, centred at
    the time v(tc<i+1>) ns (bench sources that each run sets), 10-90 % in about EDGE_NS / 4, within 0.04 % of
    the step from its levels EDGE_NS / 2 either side of its centre (in no window). It has no breakpoints (a PWL
    corner late in a long run can make ngspice stop with 'timestep too small' one rounding step before the
    corner)."""
    tau = EDGE_NS / 8
    terms = "".join(f" + {dv / 2:.4f}*(1 + tanh((time - v(tc{n + 1})*1e-9)/{tau:.4f}e-9))"
                    for n, dv in enumerate(dvs))
    return f"{v0:.4f}{terms}"


# ---------------------------------------------------------------- the deck and its runs

def band_bits(code):
    return [(code >> b) & 1 for b in range(4)]


def deck_text(header, netlist, kit, levels):
    """The tuning deck, loaded once for every band's run: header and netlist by path, kit cells file by path;
    vctrl's staircase through `levels`. It holds no analysis: each run's
    commands (run_commands) set the band code and the step times and run the transient."""
    dvs = [b - a for a, b in zip(levels, levels[1:])]
    L = [
        "* tuning: drill_vco with its band bank, loaded as in the loop (schematic)",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        ".options method=trap klu",
        "Vdd vdd 0 {vdd}",
        "Vddo vddo 0 {vdd}",
        "Vss vss 0 0",
        f"* control voltage: a smooth staircase {', '.join(f'{v:g}' for v in levels)} V (no breakpoints) through"
        " 1 kohm; its step times (ns) from bench sources that each run sets",
        f"Bc vcs 0 V = {staircase(dvs, levels[0])}",
        "Rc vcs vctrl 1k",
    ]
    for n in range(len(dvs)):
        L.append(f"Vtc{n + 1} tc{n + 1} 0 DC 1e6")
    L.append("* band code from kit inverters; each bench source is the inverse of its bit, set by each run")
    for b in range(4):
        L.append(f"Vb{b} bs{b} 0 DC {{vdd}}")
        L.append(f"Xib{b} bs{b} vss vss vdd vdd band{b} sky130_fd_sc_hd__inv_1")
        L.append(f"Cw_band{b} band{b} vss 1f")
    L += [
        "XDUT vctrl band0 band1 band2 band3 osc ck vtrip vddo vss drill_vco",
        "* sampler and its dummy on osc; smp held low (tracking) by a kit inverter",
        "Vsmp smps 0 DC {vdd}",
        "Xismp smps vss vss vdd vdd smp sky130_fd_sc_hd__inv_1",
        "Xsam osc smp vsam vdd vss drill_sampler",
        "* the pump's input pair and the window detector's two comparators on vsam and vtrip (1 fF a gate) and",
        "* the wires between blocks",
        "Cw_vsam vsam vss 3f",
        "Cw_vtrip vtrip vss 3f",
        "Cw_vctrl vctrl vss 1f",
        "Cw_osc osc vss 2f",
        "Cw_ck ck vss 2f",
        "* the divider's first cell on ck (drill_tspc23 toggling: mi and p low; its co and mo each on a kit",
        "* inverter input, as the next cell's clock and the logic load them: the rest of drill_div does not load",
        "* ck) and the clock buffer (clk_en tied high) on ck",
        "Xtie vss vss vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1",
        "Xdiv ck tielo tielo co mo vdd vss drill_tspc23",
        "Xlco co vss vss vdd vdd lco sky130_fd_sc_hd__inv_1",
        "Xlmo mo vss vss vdd vdd lmo sky130_fd_sc_hd__inv_1",
        "Xcb ck tiehi clk_out vdd vss drill_clkbuf",
        "Xld clk_out vss vss vdd vdd ldout sky130_fd_sc_hd__clkbuf_16",
        "Cld clk_out vss 200f",
        "* a start from a kick: osc held at 0 V in each run's operating point",
        ".ic v(osc)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "echo tuning_loaded = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


def pushing_deck_text(header, netlist, kit):
    """The pushing deck: the tuning deck (deck_text) with vctrl from a DC bench source (Vc, set by each run)
    through 1 kohm in place of the staircase; vdd and vddo (the ring's own source) are bench sources that each run
    sets, and so are the band code's sources."""
    text = deck_text(header, netlist, kit, EDGES)
    lines = []
    for ln in text.splitlines():
        if ln.startswith("Bc vcs 0 V =") or ln.startswith("Vtc"):
            continue
        if ln.startswith("* control voltage: a smooth staircase"):
            lines.append("* control voltage: a DC bench source (set by each run) through 1 kohm")
            lines.append("Vc vcs 0 DC 0.9")
            continue
        lines.append(ln)
    return "\n".join(lines) + "\n"


def pushing_mhz_per_v(f_lo_mhz, f_hi_mhz, vdd_lo, vdd_hi):
    """Supply pushing (MHz/V): the frequency change per volt of vdd from two runs, f_lo_mhz at vdd_lo and f_hi_mhz
    at vdd_hi (vdd_hi > vdd_lo, both frequencies finite and positive)."""
    try:
        fl, fh, vl, vh = (float(x) for x in (f_lo_mhz, f_hi_mhz, vdd_lo, vdd_hi))
    except (TypeError, ValueError):
        raise CurveError(f"pushing: inputs {f_lo_mhz!r}, {f_hi_mhz!r}, {vdd_lo!r}, {vdd_hi!r} are not numbers") from None
    if not all(math.isfinite(x) for x in (fl, fh, vl, vh)) or fl <= 0 or fh <= 0 or vl <= 0:
        raise CurveError(f"pushing: frequencies {fl}, {fh} MHz and vdd {vl}, {vh} V must be finite and positive")
    if not vh > vl:
        raise CurveError(f"pushing: the upper supply {vh} V is not above the lower {vl} V")
    return (fh - fl) / (vh - vl)


def pushing_plan(vctrl):
    """The plan of one pushing run at a fixed vctrl: one level from the start, its window from PUSH_START_NS over
    PUSH_PERIODS periods of 1200 MHz (about), the time step as the bands' (PLAN_STEPS a period)."""
    p = 1e-6 / F_KVCO_MHZ
    w0 = PUSH_START_NS * 1e-9
    return {"vctrl": [float(vctrl)], "periods": [p], "fastest": p / REPLAN_MARGIN, "slow": 1.0,
            "step": p / REPLAN_MARGIN / PLAN_STEPS, "levels": [(0.0, w0, w0 + PUSH_PERIODS * p)], "steps": [],
            "tstop": w0 + PUSH_PERIODS * p}


def pushing_commands(code, vctrl, vdd, the_plan, wave):
    """The commands of one pushing run: vdd and vddo at `vdd`, the band code's sources (vdd for a 0 bit), vctrl."""
    L = [f"alter vdd dc={vdd:.6g}", f"alter vddo dc={vdd:.6g}", f"alter vsmp dc={vdd:.6g}"]
    L += [f"alter vb{b} dc={0 if bit else vdd:.6g}" for b, bit in enumerate(band_bits(code))]
    L += [f"alter vc dc={vctrl:.6f}",
          f"tran {the_plan['step'] * 1e12 / 10:.4g}p {the_plan['tstop'] * 1e9:.4f}n 0 {the_plan['step'] * 1e12:.4g}p",
          f"wrdata {wave} v(osc) i(vddo)",
          "echo tuning_done = 1",
          "destroy all"]
    return L


def pushing(run_dir, header, netlist, kit, vdd, code, vctrl, note=lambda s: None):
    """The pushing figure at (band `code`, `vctrl`): two runs of the pushing deck at vdd - PUSH_DV and
    vdd + PUSH_DV, each measured as a band's window (measure_band's rules); returns (pushing in MHz/V, f_lo, f_hi)."""
    run_dir = Path(run_dir)
    deck = run_dir / "pushing.sp"
    deck.write_text(pushing_deck_text(Path(header).resolve(), Path(netlist).resolve(), Path(kit).resolve()))
    the_plan = pushing_plan(vctrl)
    fs = []
    with Session(run_dir, deck.name, vdd, EDGES) as sim:
        for n, v in enumerate((vdd - PUSH_DV, vdd + PUSH_DV)):
            stem = f"pushing_{n}"
            lines = pushing_commands(code, vctrl, v, the_plan, f"{stem}.txt")
            (run_dir / f"{stem}.cmd").write_text("\n".join(["source pushing.sp"] + lines + ["quit"]) + "\n")
            log = sim.run(lines, run_dir / f"{stem}.log", stem)
            if "tuning_done = 1" not in log:
                raise benchlib.BenchError(f"ngspice did not reach the end of {stem}")
            t, w, i = read_wave(run_dir / f"{stem}.txt")
            f, _, _, problems, _ = measure_band(t, w, i, the_plan, v)
            if problems:
                raise CurveError(f"pushing run at vdd {v:g} V: {problems[0]}")
            fs.append(f[0])
            note(f"pushing: band {code}, vctrl {vctrl:.4f} V, vdd {v:g} V: {f[0]:.2f} MHz")
    return pushing_mhz_per_v(fs[0], fs[1], vdd - PUSH_DV, vdd + PUSH_DV), fs[0], fs[1]


def step_times(the_plan, deck_levels):
    """The time (s) of each of the deck's steps (deck_levels[n - 1] -> deck_levels[n]) for a plan whose levels
    are some of the deck's, from its first: each deck step at the centre of the plan's step that passes it, so
    that coincident deck steps make one larger step (the pilot at EDGES in the deck of VCTRL)."""
    deck = [round(float(x), 6) for x in deck_levels]
    levels = [round(float(x), 6) for x in the_plan["vctrl"]]
    if len(the_plan["steps"]) + 1 != len(levels):
        raise CurveError(f"a plan of {len(levels)} levels has {len(the_plan['steps'])} steps")
    if levels[0] != deck[0] or not set(levels) <= set(deck) or levels != sorted(set(levels)):
        raise CurveError(f"the plan's levels {levels} are not the deck's {deck} from its first, rising")
    out = []
    for n in range(1, len(deck)):
        j = next((j for j in range(1, len(levels)) if levels[j - 1] < deck[n] <= levels[j]), None)
        out.append(the_plan["steps"][j - 1][0] if j is not None else None)
    return out


def run_commands(code, the_plan, wave, vdd, deck_levels):
    """The commands of one band's run in the loaded deck of deck_levels: the band code's sources (vdd for a 0
    bit, 0 V for a 1 bit), the step times of the plan (step_times; a deck step above the plan's last level is
    put off past the run's end), the transient, its waveform to `wave` (time, v(osc), i(vddo)), and the run's
    vectors dropped."""
    times = step_times(the_plan, deck_levels)
    L = [f"alter vb{b} dc={0 if bit else vdd:g}" for b, bit in enumerate(band_bits(code))]
    L += [f"alter vtc{n + 1} dc={1e6 if tc is None else tc * 1e9:.4f}" for n, tc in enumerate(times)]
    L += [f"tran {the_plan['step'] * 1e12 / 10:.4g}p {the_plan['tstop'] * 1e9:.4f}n 0 {the_plan['step'] * 1e12:.4g}p",
          f"wrdata {wave} v(osc) i(vddo)",
          "echo tuning_done = 1",
          "destroy all"]
    return L


# Lines of ngspice's output in pipe mode that void a run, besides benchlib.ERRORS (after an interrupted
# command ngspice prints its output on the prompt's line, so the prompt is taken off each line first).
PROMPT = re.compile(r"(?m)^ngspice \d+ -> ")
SESSION_ERRORS = re.compile(r"(?im)^\s*(?:command '.*' failed.*|.*simulation interrupted due to error.*)$")


class Session:
    """One ngspice process in pipe mode (`ngspice -p`, one thread) in run_dir that loads `deck` (whose
    staircase runs through `levels`) once; run()
    sends one run's commands and reads ngspice's output up to an echo that ends them. Any error line
    (benchlib.ERRORS, SESSION_ERRORS), or ngspice ending before that echo, raises BenchError. No time-out of its
    own: sign-off's minutes for the bench stop a run that hangs."""

    def __init__(self, run_dir, deck, vdd, levels):
        self.run_dir, self.vdd, self.levels = Path(run_dir), float(vdd), list(levels)
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.run_dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                     env=os.environ | {"OMP_NUM_THREADS": "1"})
        try:
            log = self.run([f"source {deck}"], self.run_dir / "tuning_load.log", "load")
            if "tuning_loaded = 1" not in log:
                raise benchlib.BenchError(f"ngspice did not load {deck}: see {self.run_dir / 'tuning_load.log'}")
        except BaseException:
            self.close()
            raise

    def run(self, lines, log_path, tag):
        end = f"tuning_end_{tag}"
        out = []
        try:
            self.proc.stdin.write("\n".join(list(lines) + [f"echo {end}"]) + "\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            pass                                   # ngspice has ended: its output says why
        while True:
            line = self.proc.stdout.readline()
            if not line:
                break
            out.append(line)
            if PROMPT.sub("", line).strip() == end:
                break
        log = "".join(out)
        Path(log_path).write_text(log)
        if not out or PROMPT.sub("", out[-1]).strip() != end:
            rc = self.proc.wait()
            raise benchlib.BenchError(f"ngspice ended (exit {rc}) before the end of {tag}: see {log_path}")
        bare = PROMPT.sub("", log)
        bad = [line.strip() for line in benchlib.ERRORS.findall(bare) + SESSION_ERRORS.findall(bare)]
        if bad:
            raise benchlib.BenchError(f"ngspice failed in {tag}: {'; '.join(bad[:3])} (see {log_path})")
        return log

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.proc.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.proc.kill()
                self.proc.wait()
        self.proc.stdout.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def read_wave(path):
    """(t, v_osc, i_vddo) arrays of one wrdata file (drill_meas.read_wrdata, time then the two vectors)."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"ngspice wrote no waveform {path}")
    try:
        d = drill_meas.read_wrdata(path, ["v(osc)", "i(vddo)"], layout="single")
    except ValueError as e:
        raise CurveError(str(e)) from None
    if d["time"].size < 100:
        raise CurveError(f"{path}: {d['time'].size} samples, the transient did not run")
    return d["time"], d["v(osc)"], d["i(vddo)"]


def window_current_ma(t, i, t0, t1, vdd):
    """Mean current drawn from the supply source (mA, positive when drawn) over [t0, t1]: drill_meas.power_mw
    (the trapezoid mean of the source's current, as ngspice reports it into its + terminal) over vdd."""
    try:
        return drill_meas.power_mw(t, i, vdd, t0, t1) / vdd
    except ValueError as e:
        raise CurveError(f"supply current over {t0:.4g}..{t1:.4g} s: {e}") from None


def measure_band(t, v, i, the_plan, vdd):
    """One band's run against its plan: (f_mhz, i_ma, periods, problems, unsteady). f_mhz and i_ma (mean supply
    current over the window's whole periods, positive when drawn) are None at a level whose window breaks a
    measuring rule; periods (s) are the measured ones (from the window, else from the whole level after its
    edge; None with fewer than two crossings); problems lists the broken rules; unsteady is True when the
    periods of a window with a short enough time step differ by more than STEADY_TOL."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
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
            inside = (t[:-1] >= cross[0]) & (t[1:] <= cross[-1])
            dts = np.diff(t)[inside]
            dt = float(dts.max()) if dts.size else float("inf")
            if dt > period / MIN_STEPS * (1 + 1e-9):
                broken.append(f"time step {dt * 1e12:.3g} ps is more than the period / {MIN_STEPS}"
                              f" ({period * 1e12:.0f} ps / {MIN_STEPS})")
            each = np.diff(cross)
            spread = float(each.max() - each.min()) / period
            if spread > STEADY_TOL:
                # with too long a time step the periods scatter anyway: then it is not taken as unsettled
                unsteady = unsteady or not broken
                broken.append(f"periods {each.min() * 1e12:.1f}..{each.max() * 1e12:.1f} ps differ by"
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
            cs.append(window_current_ma(t, i, cross[0], cross[-1], vdd))
        periods.append(period)
    return fs, cs, periods, problems, unsteady


def run_band(sim, code, the_plan, n):
    """Band `code`'s run `n` in the session `sim`: its commands (also written to band<code>_<n>.cmd, which
    replays it: `ngspice -p < band<code>_<n>.cmd` in the run folder), its log; return its waveform."""
    stem = f"band{code:02d}_{n}"
    lines = run_commands(code, the_plan, f"{stem}.txt", sim.vdd, sim.levels)
    (sim.run_dir / f"{stem}.cmd").write_text("\n".join(["source tuning.sp"] + lines + ["quit"]) + "\n")
    log = sim.run(lines, sim.run_dir / f"{stem}.log", stem)
    if "tuning_done = 1" not in log:
        raise benchlib.BenchError(f"ngspice did not reach the end of {stem}")
    return read_wave(sim.run_dir / f"{stem}.txt")


def _fmt_periods(periods):
    return ", ".join("-" if p is None else f"{p * 1e12:.0f}" for p in periods) + " ps"


def pilot(sim, code, vdd, note=lambda s: None):
    """The pilot run of the full curves' first band (run 0: EDGES only, planned from the guesses, no figure
    taken from it): the plan of its full run."""
    t0 = time.time()
    the_plan = guess_plan()
    t, v, i = run_band(sim, code, the_plan, 0)
    periods = measure_band(t, v, i, the_plan, vdd)[2]
    note(f"band {code} pilot: step {the_plan['step'] * 1e12:.3g} ps, {the_plan['tstop'] * 1e9:.1f} ns, {len(t)} points,"
         f" {time.time() - t0:.0f} s; periods {_fmt_periods(periods)}")
    try:
        return plan_from_pilot(the_plan, periods, VCTRL)
    except CurveError as e:
        raise CurveError(f"band {code}, pilot run: {e}") from None


def tune_band(sim, code, vdd, first_plan, note=lambda s: None):
    """Band `code` from first_plan, run again from its own measured periods while a rule is broken:
    (f_mhz, i_ma, periods) at every level of the plan."""
    the_plan = first_plan
    for n in range(1, MAX_RUNS + 1):
        t0 = time.time()
        t, v, i = run_band(sim, code, the_plan, n)
        fs, cs, periods, problems, unsteady = measure_band(t, v, i, the_plan, vdd)
        note(f"band {code} run {n}: step {the_plan['step'] * 1e12:.3g} ps, {the_plan['tstop'] * 1e9:.1f} ns,"
             f" {len(t)} points, {time.time() - t0:.0f} s"
             + (f"; {len(problems)} rule(s) broken, first: {problems[0]}" if problems else
                "; f " + ", ".join(f"{f:.1f}" for f in fs) + " MHz"))
        if not problems:
            return fs, cs, periods
        if n == MAX_RUNS:
            break
        try:
            the_plan = replan(the_plan, periods, unsteady)
        except CurveError as e:
            raise CurveError(f"band {code}: {e}; {problems[0]}") from None
    raise CurveError(f"band {code}: after {MAX_RUNS} runs, {'; '.join(problems[:3])}")


def run(run_dir, header, netlist, vdd, codes=None, levels=EDGES, note=lambda s: None):
    """Write the deck and the kit cells it needs into run_dir and run the bands one after the other in one
    ngspice session (Session), from the highest code down, at the vctrl `levels` (EDGES: the sign-off run; VCTRL: the
    full curves); return (curves, current) in the order of `codes` (MHz, mA)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    levels = [float(x) for x in levels]
    if levels not in ([float(x) for x in EDGES], [float(x) for x in VCTRL]):
        raise CurveError(f"levels {levels}: the bench runs at EDGES {EDGES} or VCTRL {VCTRL}")
    have = Path(netlist).read_text()
    kit = run_dir / "tuning_kit.spice"
    kit.write_text("* kit cells used by the tuning deck itself\n" + benchlib.kit_cells(
        ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__clkbuf_16"], have))
    codes = list(range(NBANDS)) if codes is None else list(codes)
    for old in [p for pat in ("band*.txt", "band*.cmd", "band*.log", "band*.sp") for p in run_dir.glob(pat)]:
        old.unlink()
    deck = run_dir / "tuning.sp"
    deck.write_text(deck_text(Path(header).resolve(), Path(netlist).resolve(), kit.resolve(), levels))

    results, measured = {}, []
    with Session(run_dir, deck.name, vdd, levels) as sim:
        for code in sorted(codes, reverse=True):
            if measured:
                first = predict_plan(measured[-1], measured[-2] if len(measured) > 1 else None, levels)
            elif levels == EDGES:
                first = guess_plan()
            else:
                first = pilot(sim, code, vdd, note)
            fs, cs, periods = tune_band(sim, code, vdd, first, note)
            results[code] = (fs, cs)
            measured.append(periods)
    return [results[c][0] for c in codes], [results[c][1] for c in codes]


def report(vctrl, curves, current, out=print, full=False):
    figs = figures(vctrl, curves, current, full)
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
        labels = sorted({benchlib.run_label(p.parent.parent) for p, _, _ in runs})
        title = (f"drill_vco tuning on {benchlib.netlist_source()} (16 bands; grey: channels 16..30, dashed 640 and "
                 f"1200 MHz)\n{'; '.join(labels)}")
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


def curves_config(config="signoff/drill.toml", bench="tuning"):
    """The text of the configuration of the full curves: `config` (a path from the project's root) included,
    and a bench tuning_curves with the cells of its bench `bench` and this script with --curves."""
    import tomllib
    path = benchlib.ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CurveError(f"{config}: can't be read ({e})") from None
    found = [b for b in data.get("bench", []) if b.get("name") == bench]
    if len(found) != 1:
        raise CurveError(f"{config}: {len(found)} benches named {bench!r}, need one")
    cells = found[0].get("cell")
    cells = [cells] if isinstance(cells, str) else list(cells or [])
    if not cells or not all(isinstance(c, str) and c for c in cells):
        raise CurveError(f"{config}: bench {bench!r} names no cells")
    return "\n".join([
        f"# The full tuning curves (make tuning-curves): written by benches/tuning.py --curves-config from {config}.",
        f"# Bench tuning_curves has no row: it is bench {bench} (the same cells) at every vctrl level.",
        f"include = {json.dumps(config)}",
        "",
        "[[bench]]",
        'name = "tuning_curves"',
        f"cell = [{', '.join(json.dumps(c) for c in cells)}]",
        'command = "python3 benches/tuning.py --curves"',
        f"minutes = {CURVES_MINUTES}",
        ""])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--plot", nargs="+", metavar="CSV", help="CSV [CSV ...] PNG: draw runs' tuning.csv into a PNG")
    ap.add_argument("--title", help="figure title for --plot")
    ap.add_argument("--curves", action="store_true",
                    help="the full curves (every band at vctrl 0.4, 0.5, .. 1.4 V), with K_vco and current")
    ap.add_argument("--curves-config", metavar="TOML", help="write the configuration of the full curves")
    a = ap.parse_args()
    if a.curves_config:
        Path(a.curves_config).parent.mkdir(parents=True, exist_ok=True)
        Path(a.curves_config).write_text(curves_config())
        return
    if a.plot:
        if len(a.plot) < 2:
            ap.error("--plot needs at least one CSV and the PNG")
        plot(a.plot[:-1], a.plot[-1], a.title)
        return
    c = benchlib.corner()
    t0 = time.time()
    levels = VCTRL if a.curves else EDGES

    def note(s):
        print(f"tuning: {s}", file=sys.stderr, flush=True)

    curves, current = run(c["dir"], c["header"], c["netlist"], c["vdd"], levels=levels, note=note)
    write_csv(c["dir"] / "tuning.csv", levels, curves, current)
    for k, fs in enumerate(curves):
        note(f"band {k}: " + ", ".join(f"{f:.1f}" for f in fs) + f" MHz at {', '.join(f'{v:g}' for v in levels)} V")
    report(levels, curves, current, lambda s: print(s, flush=True), full=a.curves)
    # supply pushing at the channel-30 operating point: the band and vctrl of 1200 MHz (linear between points)
    code, v30, _, _ = at_frequency(levels, curves, F_KVCO_MHZ)
    push, f_lo, f_hi = pushing(c["dir"], c["header"], c["netlist"], c["dir"] / "tuning_kit.spice", c["vdd"], code,
                               v30, note)
    print(f"pushing_mhz_per_v = {push:.6g}", flush=True)
    note(f"pushing {push:.1f} MHz/V at band {code}, vctrl {v30:.4f} V ({f_lo:.2f} and {f_hi:.2f} MHz at vdd"
         f" {c['vdd'] - PUSH_DV:g} and {c['vdd'] + PUSH_DV:g} V)")
    ov, (lo, hi) = least_overlap(levels, curves)
    note(f"least overlap {ov:.1f} MHz, between bands {lo} and {hi} (in frequency order)")
    print(f"tuning: {c['name']} {c['temp']:g} C, {'full curves' if a.curves else 'sign-off levels'},"
          f" {time.time() - t0:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    benchlib.main_guard(main)
