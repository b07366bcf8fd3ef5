"""Measurements of DRILL's loop benches on waveforms that ngspice writes with `wrdata`.

Each function takes plain numpy arrays (times in s, voltages in V, currents in A) and returns a figure in the
unit that its name gives. Every function checks its inputs and raises ValueError with a message that says
what is wrong: an empty, non-finite, mismatched or unsorted input, a window that holds too few events, a file
that cannot be read. No function returns 0 or NaN in place of a figure that it could not measure.

Definitions (the rows of the specification that use them say the same):
  freq_error_ppm   |f_out / (n f_ref) - 1| * 1e6, both mean frequencies over one window, each from its
                   crossings as (n - 1) / (t_last - t_first)
  sampling error   for each reference sampling edge, (nearest output crossing) - (edge), signed
  phase_wander_ps  peak-to-peak of the sampling errors over the last 20 reference edges
  lock_time        the first reference edge from which every sampling error stays within tol of the mean
                   of the last 20
  spur_dbc         time-interval error of the output crossings against their straight-line fit, fitted
                   with sinusoids at k f_ref; phase amplitude phi = 2 pi f_out A; spur = 20 log10(phi / 2)
                   (narrow-band phase modulation of peak phi puts phi / 2 of the carrier in each sideband);
                   a spur not resolved above 3 standard errors of the fit, or above what the crossing times
                   resolve (resolution, below), raises, with its upper bound
  resolution       of a crossing time: the largest difference, over the crossings in a window, between the
                   linear interpolation of each crossing and a quadratic through three samples about it (the
                   leading term of the interpolation's error); a timing modulation whose every crossing errs by
                   at most d fits a sinusoid of amplitude at most 4 d / pi, so a spur is resolved only above
                   that
  step_error_pct   of two responses to one phase step, each a series of sampling errors at the same reference
                   edges (the first edge the step): each taken from its own settled value (the mean of its last
                   20), the largest difference between them as a percentage of the first one's deviation at
                   the first edge (the step)
  duty_pct         mean high time over mean period, in percent
  power_mw         -vdd * (time average of the supply source's current) * 1e3; ngspice reports the current
                   into the source's + terminal, so a supply that delivers power shows a negative current
"""

import math
import os

import numpy as np

__all__ = [
    "read_wrdata",
    "read_state",
    "read_wrdata_named",
    "crossings",
    "mean_frequency",
    "freq_error_ppm",
    "sampling_errors",
    "sampling_points",
    "phase_wander_ps",
    "lock_time",
    "settled_index",
    "spur_phasor_s",
    "spur_dbc",
    "SpurUnresolved",
    "spur_harmonics_dbc",
    "crossing_resolution",
    "step_error_pct",
    "duty_pct",
    "power_mw",
]


# ---------------------------------------------------------------- input checks

def _vector(x, what, min_len=1):
    """x as a finite 1-D float array of at least min_len values."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{what}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{what}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{what}: {a.size} values, at least {min_len} needed")
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise ValueError(f"{what}: non-finite value {float(a[bad[0]])} at index {bad[0]}")
    return a


def _increasing(a, what):
    """Raise unless a is strictly increasing."""
    d = np.diff(a)
    bad = np.flatnonzero(d <= 0)
    if bad.size:
        i = bad[0]
        raise ValueError(f"{what}: not strictly increasing at index {i + 1} ({a[i]:.9g} then {a[i + 1]:.9g})")
    return a


def _times(x, what, min_len=1):
    return _increasing(_vector(x, what, min_len), what)


def _scalar(x, what, positive=False):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a number ({x!r})") from None
    if not math.isfinite(v):
        raise ValueError(f"{what}: not finite ({v})")
    if positive and v <= 0:
        raise ValueError(f"{what}: must be positive, got {v}")
    return v


def _window(start, stop):
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not stop > start:
        raise ValueError(f"window: stop ({stop}) must be after start ({start})")
    return start, stop


def _waveform(t, v, what="waveform"):
    t = _times(t, f"{what} time", 2)
    v = _vector(v, f"{what} values", 2)
    if t.size != v.size:
        raise ValueError(f"{what}: {t.size} times but {v.size} values")
    return t, v


def _in_window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# ---------------------------------------------------------------- wrdata

def _plain(name):
    """A vector name without case and without a v( ) around it, for matching a wrdata header."""
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    return n


def read_wrdata(path, names, layout=None):
    """Read an ngspice `wrdata` file into {'time': t, name: values, ...}.

    names: the saved vectors in the order that wrdata was given them. Two layouts are read: one time column
    then the values (`set wr_singlescale`), or a time and value pair for each vector (the default). With one
    vector both are the same two columns. layout None takes it from the column count; 'single' or 'pairs'
    requires that one. A header line (`set wr_vecnames`) is allowed as the first line and must name the
    vectors (a name matches with or without v( ) around it, in any case). Blank lines are skipped.
    In the pairs layout every time column must equal the first.
    """
    path = os.fspath(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError(f"{path}: no vector names given")
    for n in names:
        if not isinstance(n, str) or not n.strip():
            raise ValueError(f"{path}: vector name {n!r} is not a non-empty string")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: vector names repeat: {names}")
    if "time" in names:
        raise ValueError(f"{path}: 'time' is the scale, not a vector name")
    if layout not in (None, "single", "pairs"):
        raise ValueError(f"{path}: layout must be None, 'single' or 'pairs', got {layout!r}")
    nv = len(names)
    widths = {"single": nv + 1, "pairs": 2 * nv}
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            lines = fh.readlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot be read as a text file ({exc})") from None

    rows = []
    linenos = []
    width = None
    header_seen = False
    for lineno, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            values = [float(tok) for tok in tokens]
        except ValueError:
            values = None
        if values is None and not rows and not header_seen:
            layout = _check_header(path, lineno, tokens, names, layout)
            header_seen = True
            continue
        if values is None:
            bad = next(tok for tok in tokens if not _is_float(tok))
            raise ValueError(f"{path}:{lineno}: non-numeric value {bad!r}")
        if width is None:
            if layout is not None:
                width = widths[layout]
            elif len(values) in widths.values():
                width = len(values)
            else:
                raise ValueError(
                    f"{path}:{lineno}: {len(values)} columns, expected {widths['single']} (single time "
                    f"column) or {widths['pairs']} (time and value pairs) for {nv} vectors")
        if len(values) != width:
            raise ValueError(f"{path}:{lineno}: {len(values)} columns, expected {width}")
        for tok, val in zip(tokens, values):
            if not math.isfinite(val):
                raise ValueError(f"{path}:{lineno}: non-finite value {tok!r}")
        rows.append(values)
        linenos.append(lineno)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows, dtype=float)
    out = {"time": data[:, 0].copy()}
    if width == nv + 1:  # single time column (with one vector, the same as one pair)
        for j, n in enumerate(names):
            out[n] = data[:, j + 1].copy()
    else:
        for j, n in enumerate(names):
            tj = data[:, 2 * j]
            differ = np.flatnonzero(tj != out["time"])
            if differ.size:
                i = differ[0]
                raise ValueError(
                    f"{path}:{linenos[i]}: time column of {n!r} ({tj[i]:.9g}) differs from the first "
                    f"({out['time'][i]:.9g})")
            out[n] = data[:, 2 * j + 1].copy()
    step = np.diff(out["time"])
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        i = bad[0] + 1
        raise ValueError(
            f"{path}:{linenos[i]}: time {out['time'][i]:.9g} does not increase on {out['time'][i - 1]:.9g}")
    return out


def read_state(path):
    """The node voltages at the last time point of an ngspice `wrdata` file of `save all` with a header line
    (`set wr_vecnames`, `set wr_singlescale`): {node: volts}. The time column, branch currents (NAME#branch)
    and the internal nodes of device models (m.INSTANCE#body and the like) are left out; each of them
    stands wherever the others put it. Raises on a missing header, a row of another width, a token that is
    no number, a repeated node or no node at all."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            lines = [line.split() for line in fh if line.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot be read as a text file ({exc})") from None
    if len(lines) < 2:
        raise ValueError(f"{path}: {max(len(lines) - 1, 0)} data rows after the header, at least 1 needed")
    header = lines[0]
    if any(_is_float(tok) for tok in header) or header[0].lower() != "time":
        raise ValueError(f"{path}:1: no header line of vector names starting with time")
    for lineno, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{lineno}: {len(row)} columns, expected {len(header)}")
    last = lines[-1]
    state = {}
    for name, tok in zip(header, last):
        low = name.lower()
        if low == "time" or low.startswith("m.") or low.endswith("#branch"):
            continue
        if not _is_float(tok) or not math.isfinite(float(tok)):
            raise ValueError(f"{path}:{len(lines)}: {name} = {tok!r}, not a finite number")
        if name in state:
            raise ValueError(f"{path}:1: node {name} repeats")
        state[name] = float(tok)
    if not state:
        raise ValueError(f"{path}: no node voltage in the header")
    return state


def _plain_vector(name):
    """A vector name as a header of `save all` writes it: v(x) as x, i(src) as src#branch, in lower case."""
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        return n[2:-1]
    if n.startswith("i(") and n.endswith(")"):
        return n[2:-1] + "#branch"
    return n


def read_wrdata_named(path, names):
    """The named vectors of a `wrdata` file that has a header line (`set wr_vecnames`, `set wr_singlescale`),
    such as one of `save all`: {'time': t, name: values, ...}. A name matches the header with or without
    v( ) around it, and i(SRC) matches SRC#branch, in any case; each must stand in the header once (time
    is the first column). Raises on a missing file or header, a name missing or repeated, a row of another
    width, a token that is no finite number, or times that do not increase."""
    path = os.fspath(path)
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise ValueError(f"{path}: no vector names given")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        header = fh.readline().split()
        if not header or header[0].lower() != "time" or any(_is_float(tok) for tok in header):
            raise ValueError(f"{path}:1: no header line of vector names starting with time")
        low = [tok.lower() for tok in header]
        cols = []
        for name in names:
            hits = [k for k, tok in enumerate(low) if tok == _plain_vector(name)]
            if len(hits) != 1:
                raise ValueError(f"{path}:1: vector {name} stands {len(hits)} times in the header, once needed")
            cols.append(hits[0])
        rows = []
        for lineno, line in enumerate(fh, start=2):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != len(header):
                raise ValueError(f"{path}:{lineno}: {len(tokens)} columns, expected {len(header)}")
            try:
                values = [float(tokens[0])] + [float(tokens[k]) for k in cols]
            except ValueError:
                raise ValueError(f"{path}:{lineno}: a value that is not a number") from None
            if not all(math.isfinite(v) for v in values):
                raise ValueError(f"{path}:{lineno}: a value that is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        i = int(np.flatnonzero(np.diff(data[:, 0]) <= 0)[0]) + 1
        raise ValueError(f"{path}: time {data[i, 0]:.9g} does not increase on {data[i - 1, 0]:.9g}")
    out = {"time": data[:, 0].copy()}
    for j, name in enumerate(names):
        out[name] = data[:, j + 1].copy()
    return out


def _is_float(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def _check_header(path, lineno, tokens, names, layout):
    """Check a wrdata header line against names; return the layout that it shows."""
    low = [_plain(t) for t in tokens]
    want = [_plain(n) for n in names]
    forms = {"single": ["time"] + want, "pairs": [x for n in want for x in ("time", n)]}
    for form in ("single", "pairs"):
        if low == forms[form] and layout in (None, form):
            return form
    raise ValueError(f"{path}:{lineno}: header {' '.join(tokens)!r} does not name the vectors {names}"
                     + (f" in the {layout} layout" if layout else ""))


# ---------------------------------------------------------------- edges and frequency

def crossings(t, v, level, edge):
    """Times at which v crosses level on a rising ('rise') or falling ('fall') edge, linearly interpolated.

    A rising crossing lies between samples i and i + 1 with v[i] < level <= v[i + 1]; a falling one with
    v[i] > level >= v[i + 1]. Returns a (possibly empty) increasing array.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if edge == "rise":
        idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        idx = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(times, start, stop):
    """Mean frequency of the crossings inside [start, stop]: (n - 1) / (t_last - t_first)."""
    times = _times(times, "crossing times")
    start, stop = _window(start, stop)
    sel = _in_window(times, start, stop)
    if sel.size < 3:
        raise ValueError(f"mean_frequency: {sel.size} crossings in [{start:g}, {stop:g}] s, at least 3 needed")
    return (sel.size - 1) / (sel[-1] - sel[0])


def freq_error_ppm(out_times, ref_times, n, start, stop):
    """|f_out / (n f_ref) - 1| * 1e6, both mean frequencies over [start, stop]."""
    n = _scalar(n, "n", positive=True)
    f_out = mean_frequency(_times(out_times, "output crossing times"), start, stop)
    f_ref = mean_frequency(_times(ref_times, "reference crossing times"), start, stop)
    return abs(f_out / (n * f_ref) - 1.0) * 1e6


# ---------------------------------------------------------------- sampling point

def sampling_points(ref_edges, out_edges):
    """Signed time from each reference sampling edge to the nearest output crossing (out - ref).

    Returns (edges, errors): the reference edges kept and their errors, in s (sampling_errors gives the
    errors alone). Inside the span of the output crossings every edge is kept: the nearer of the crossings
    on either side of it lies within half their spacing; a spacing over 1.5 times the median (a missing
    crossing) raises. Outside the span (before the first crossing or after the last) an edge is kept only
    when a crossing lies within half an output period (the median spacing) of it.
    """
    ref = _times(ref_edges, "reference edges")
    out = _times(out_edges, "output crossings", 2)
    period = float(np.median(np.diff(out)))
    j = np.searchsorted(out, ref)
    lo = np.clip(j - 1, 0, out.size - 1)
    hi = np.clip(j, 0, out.size - 1)
    d_lo = out[lo] - ref
    d_hi = out[hi] - ref
    err = np.where(np.abs(d_hi) < np.abs(d_lo), d_hi, d_lo)
    inside = (ref >= out[0]) & (ref <= out[-1])
    lost = np.flatnonzero(inside & (out[hi] - out[lo] > 1.5 * period))
    if lost.size:
        r = ref[lost[0]]
        raise ValueError(
            f"sampling errors: reference edge at {r:.6e} s has no output crossing within half an output "
            f"period ({0.5 * period:.3e} s); {lost.size} such edge(s) inside the output's span")
    keep = inside | (np.abs(err) <= 0.5 * period)
    if not keep.any():
        raise ValueError("sampling errors: no reference edge has an output crossing within half an output period")
    return ref[keep], err[keep]


def sampling_errors(ref_edges, out_edges):
    """Signed time (s) from each reference sampling edge to the nearest output crossing (out - ref), the
    edges with no output crossing within half an output period dropped as sampling_points says (which
    also gives the edges that were kept)."""
    return sampling_points(ref_edges, out_edges)[1]


def phase_wander_ps(ref_edges, out_edges, last=20):
    """Peak-to-peak of the sampling errors over the last `last` reference edges, in ps.

    Where the output crossing sits about half an output period from the edges, the nearest crossing can
    change sides from one edge to the next; the errors are therefore taken modulo the output period (the
    median spacing of out_edges) about their circular mean before the peak-to-peak."""
    last = _count(last, "last", 2)
    err = sampling_errors(ref_edges, out_edges)
    if err.size < last:
        raise ValueError(f"phase_wander_ps: {err.size} sampling errors, the last {last} needed")
    tail = err[-last:]
    period = float(np.median(np.diff(_times(out_edges, "output crossings", 2))))
    angle = 2.0 * np.pi * tail / period
    centre = float(np.angle(np.mean(np.exp(1j * angle)))) * period / (2.0 * np.pi)
    tail = centre + (tail - centre + 0.5 * period) % period - 0.5 * period
    return float(tail.max() - tail.min()) * 1e12


def lock_time(ref_edges, out_edges, tol, last=20):
    """Time (s) of the first reference edge from which every sampling error stays within tol of the mean of
    the last `last` errors. Raises if the last errors themselves leave that band (the run has not settled)."""
    edges, err = sampling_points(ref_edges, out_edges)
    return float(edges[settled_index(err, tol, last)])


def settled_index(errors, tol, last=20):
    """Index of the first of a series of sampling errors (s, one a reference edge) from which every error
    stays within tol of the mean of the last `last`. Raises if the last errors themselves leave that band
    (the series has not settled)."""
    tol = _scalar(tol, "tol", positive=True)
    last = _count(last, "last", 2)
    err = _vector(errors, "sampling errors")
    if err.size < last:
        raise ValueError(f"lock_time: {err.size} sampling errors, the last {last} needed")
    m = err[-last:].mean()
    outside = np.abs(err - m) > tol
    if outside[-last:].any():
        worst = float(np.abs(err[-last:] - m).max())
        raise ValueError(
            f"lock_time: not settled, the last {last} sampling errors reach {worst:.3e} s from their mean, "
            f"more than tol = {tol:.3e} s")
    bad = np.flatnonzero(outside)
    return int(bad[-1] + 1) if bad.size else 0


def _count(x, what, minimum):
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)):
        raise ValueError(f"{what}: must be an integer, got {x!r}")
    if x < minimum:
        raise ValueError(f"{what}: must be at least {minimum}, got {x}")
    return int(x)


# ---------------------------------------------------------------- spur

class SpurUnresolved(ValueError):
    """A spur that the fit does not resolve above 3 standard errors; bound_dbc is the upper bound that
    those 3 standard errors put on it."""

    def __init__(self, message, bound_dbc):
        super().__init__(message)
        self.bound_dbc = bound_dbc


def _tie_fit(out_times, f_ref, start, stop, kmax, check, resolution=0.0, phasors=False):
    times = _times(out_times, "output crossing times")
    resolution = _scalar(resolution, "resolution")
    if resolution < 0:
        raise ValueError(f"resolution: must not be negative, got {resolution}")
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    start, stop = _window(start, stop)
    kmax = _count(kmax, "kmax", 1)
    sel = _in_window(times, start, stop)
    ncol = 2 + 2 * kmax
    if sel.size < 4 * ncol:
        raise ValueError(f"spur: {sel.size} crossings in [{start:g}, {stop:g}] s, at least {4 * ncol} needed")
    span = sel[-1] - sel[0]
    if span * f_ref < 1.0:
        raise ValueError(f"spur: the crossings span {span:.3e} s, less than one reference period")
    idx = np.arange(sel.size, dtype=float)
    f_out = (sel.size - 1) / span
    if kmax * f_ref >= 0.5 * f_out:
        raise ValueError(
            f"spur: {kmax} x f_ref = {kmax * f_ref:.4g} Hz is not below half the crossing rate ({f_out:.4g} Hz)")
    # Joint least squares: t_i = a + b i + sum_k (c_k cos + s_k sin)(2 pi k f_ref t_i); the straight line
    # (mean period b) and the sinusoids are fitted together so that a window of a fractional number of
    # reference periods does not leak the spur into the line.
    tc = sel - sel[0]
    ic = idx - idx.mean()
    cols = [np.ones_like(tc), ic / ic.max()]
    for k in range(1, kmax + 1):
        arg = 2.0 * np.pi * k * f_ref * tc
        cols += [np.cos(arg), np.sin(arg)]
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, tc, rcond=None)
    period = coef[1] / ic.max()
    if not period > 0:
        raise ValueError("spur: the crossings give no positive mean period")
    f_out = 1.0 / period
    if phasors:
        return coef[2::2] - 1j * coef[3::2]
    amp = np.hypot(coef[2::2], coef[3::2])
    # Standard error of each sinusoid's amplitude from the fit's residual (each cos or sin column carries
    # about n/2 of the signal): a spur under 3 of it is not resolved, and then no figure is given. The
    # residual has a floor of the crossing times' own resolution, so that a clean clock is refused too.
    resid = tc - a @ coef
    floor = 1e-15 * max(abs(sel[-1]), abs(sel[0]))
    sigma = max(math.sqrt(float(resid @ resid) / (sel.size - ncol)), floor)
    se = sigma * math.sqrt(2.0 / sel.size)
    # the least amplitude resolved: 3 standard errors of the fit, and 4 / pi of the crossing times' resolution
    # (an error of at most d at every crossing fits a sinusoid of amplitude at most 4 d / pi)
    least = max(3.0 * se, 4.0 * resolution / np.pi)
    why = ("3 standard errors of the fit" if least == 3.0 * se else
           f"what crossing times resolved to {resolution:.3e} s give (4 / pi of it)")
    phi = 2.0 * np.pi * f_out * amp
    for k in range(check):
        if not (math.isfinite(phi[k]) and amp[k] > least):
            bound = 20.0 * math.log10(2.0 * np.pi * f_out * least / 2.0)
            raise SpurUnresolved(
                f"spur: the timing modulation at {k + 1} x f_ref ({amp[k]:.3e} s) is not resolved above "
                f"{why} ({least:.3e} s): the spur there is below {bound:.1f} dBc, with no figure", bound)
    return 20.0 * np.log10(phi / 2.0)


def spur_dbc(out_times, f_ref, start, stop, resolution=0.0):
    """Reference spur (dBc) at f_ref offset from the output clock, from its crossing times in [start, stop].
    The sinusoids at 2 and 3 f_ref are fitted with it (not checked); raises SpurUnresolved, with its bound,
    if the spur at f_ref is not resolved above the fit's residual or above the crossing times' resolution
    (s, as crossing_resolution gives it)."""
    return float(_tie_fit(out_times, f_ref, start, stop, 3, 1, resolution)[0])


def spur_harmonics_dbc(out_times, f_ref, start, stop, kmax=3, resolution=0.0):
    """Spurs (dBc) at k f_ref, k = 1..kmax, fitted together; the worst is their max(). Raises if any of
    them is not resolved above the fit's residual or the crossing times' resolution."""
    kmax = _count(kmax, "kmax", 1)
    return _tie_fit(out_times, f_ref, start, stop, kmax, kmax, resolution)


def spur_phasor_s(out_times, f_ref, start, stop):
    """The timing modulation at f_ref of the crossings in [start, stop] as a phasor (s): c - j s of the fit
    c cos + s sin (2 pi f_ref (t - t_first)), fitted as spur_dbc fits it, with no test of resolution. Two
    runs over the same window (the same first crossing) compare by the size of their phasors' difference."""
    return complex(_tie_fit(out_times, f_ref, start, stop, 3, 0, phasors=True)[0])


def crossing_resolution(t, v, level, edge, start, stop):
    """The resolution (s) of the crossing times of v through level on edge ('rise' or 'fall') inside
    [start, stop], as crossings() interpolates them: for each crossing, the largest difference between the
    linear interpolation and the crossing of a parabola through three samples about it (the bracketing
    pair and the sample before, and the pair and the sample after); the largest over the window. A parabola
    with no crossing inside the bracketing step counts as that step's whole length. Raises if the window
    holds no crossing with a sample on either side of its pair."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    start, stop = _window(start, stop)
    x = v - level
    if edge == "rise":
        idx = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    elif edge == "fall":
        idx = np.flatnonzero((x[:-1] > 0) & (x[1:] <= 0))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    idx = idx[(idx >= 1) & (idx + 2 < t.size)]
    t0, t1 = t[idx], t[idx + 1]
    lin = t0 - x[idx] * (t1 - t0) / (x[idx + 1] - x[idx])
    keep = (lin >= start) & (lin <= stop)
    idx, t0, t1, lin = idx[keep], t0[keep], t1[keep], lin[keep]
    if not idx.size:
        raise ValueError(f"crossing_resolution: no crossing in [{start:g}, {stop:g}] s with samples about it")
    worst = np.zeros(idx.size)
    for first in (idx - 1, idx):
        # the parabola through samples first, first + 1, first + 2, in Newton's form about t0
        ta, tb, tc = t[first], t[first + 1], t[first + 2]
        xa, xb, xc = x[first], x[first + 1], x[first + 2]
        d1 = (xb - xa) / (tb - ta)
        d2 = ((xc - xb) / (tc - tb) - d1) / (tc - ta)
        # x(s) = xa + d1 (s - ta) + d2 (s - ta)(s - tb): as a polynomial in u = s - t0
        a = d2
        b = d1 + d2 * ((t0 - ta) + (t0 - tb))
        c = xa + d1 * (t0 - ta) + d2 * (t0 - ta) * (t0 - tb)
        h = t1 - t0
        disc = b * b - 4 * a * c
        with np.errstate(divide="ignore", invalid="ignore"):
            root = np.sqrt(np.maximum(disc, 0.0))
            # the numerically stable pair of roots, then the one inside the step
            q = -0.5 * (b + np.copysign(root, b))
            u1 = np.where(q != 0, c / q, np.nan)
            u2 = np.where(a != 0, q / a, np.nan)
        in1 = (u1 >= 0) & (u1 <= h) & (disc >= 0)
        in2 = (u2 >= 0) & (u2 <= h) & (disc >= 0)
        u = np.where(in1, u1, np.where(in2, u2, np.nan))
        err = np.where(np.isfinite(u), np.abs(t0 + u - lin), h)
        worst = np.maximum(worst, err)
    return float(worst.max())


def step_error_pct(errors_a, errors_b, settle=20, least=None):
    """Two responses to one phase step, each a series of sampling errors (s) at the same reference edges,
    the first of them the step's first edge: each less its own settled value (the mean of its last `settle`
    errors), the largest absolute difference between the two over the edges that both hold, as a
    percentage of the first series' deviation at the first edge (the step). Raises on a series shorter than
    `least` edges (by default 2 settle; a caller that has judged its last `settle` errors settled, and its
    response over before them, may ask for fewer, but never for settle or fewer), or a step of zero."""
    a = _vector(errors_a, "first response")
    b = _vector(errors_b, "second response")
    settle = _count(settle, "settle", 2)
    least = 2 * settle if least is None else _count(least, "least", settle + 1)
    n = min(a.size, b.size)
    if n < least:
        raise ValueError(f"step_error_pct: {n} edges in both responses, at least {least} needed")
    da = a - a[-settle:].mean()
    db = b - b[-settle:].mean()
    step = da[0]
    if step == 0:
        raise ValueError("step_error_pct: the first response starts on its settled value (no step)")
    return float(np.abs(da[:n] - db[:n]).max() / abs(step) * 100.0)


# ---------------------------------------------------------------- duty and power

def duty_pct(t, v, level, start, stop):
    """Mean high time over mean period of the crossings of level inside [start, stop], in percent.

    Each high time runs from a rising crossing to the falling crossing before the next rising one; the
    mean period is that of the rising crossings. At least two rising crossings in the window are needed,
    every period within 0.5..1.5 of the median (no runt pulse, no missing edge), and exactly one falling
    crossing between consecutive rising ones.
    """
    t, v = _waveform(t, v)
    start, stop = _window(start, stop)
    rises = _in_window(crossings(t, v, level, "rise"), start, stop)
    falls = _in_window(crossings(t, v, level, "fall"), start, stop)
    if rises.size < 2:
        raise ValueError(f"duty_pct: {rises.size} rising crossings in [{start:g}, {stop:g}] s, at least 2 needed")
    periods = np.diff(rises)
    med = float(np.median(periods))
    odd = np.flatnonzero((periods < 0.5 * med) | (periods > 1.5 * med))
    if odd.size:
        i = int(odd[0])
        raise ValueError(
            f"duty_pct: irregular clock, the period from the rising crossing at {rises[i]:.6e} s is "
            f"{periods[i]:.3e} s against a median of {med:.3e} s (a runt pulse or a missing edge)")
    k = np.searchsorted(falls, rises)
    n_between = np.diff(k)
    if np.any(n_between != 1):
        i = int(np.flatnonzero(n_between != 1)[0])
        raise ValueError(
            f"duty_pct: {n_between[i]} falling crossings between the rising ones at {rises[i]:.6e} and "
            f"{rises[i + 1]:.6e} s, 1 expected")
    high = falls[k[:-1]] - rises[:-1]
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(high.mean() / period * 100.0)


def power_mw(t, i, vdd, start, stop):
    """Time-averaged supply power (mW) over [start, stop] from a voltage source's current as ngspice reports
    it (into the + terminal): P = -vdd * mean(i) * 1e3. The mean is the trapezoid integral over the
    (possibly non-uniform) time steps, with the window's ends interpolated, over stop - start."""
    t, i = _waveform(t, i, "supply current")
    vdd = _scalar(vdd, "vdd", positive=True)
    start, stop = _window(start, stop)
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"power_mw: window [{start:g}, {stop:g}] s is outside the run [{t[0]:g}, {t[-1]:g}] s")
    inner = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inner], [stop]))
    ii = np.concatenate(([np.interp(start, t, i)], i[inner], [np.interp(stop, t, i)]))
    mean_i = np.trapezoid(ii, tt) / (stop - start)
    return float(-vdd * mean_i * 1e3)
