"""DRILL's linear phase-domain loop model: loop gain, closed-loop bandwidth and peaking of every channel.

It reads the parameter file that the block benches write (model/PARAMS.md) and the band and trim that the control
logic chose for each channel, and computes for each channel 16..30 (docs/architecture.md, the loop gain; Sub-Sampling
PLL Techniques, section IV, eq. 10 and 13):

    beta    = kpd(f) / (2 pi f T_ref)                      [A/rad]
              kpd(f) = kpd_c_per_s[trim] * f / kpd_cal_f_hz  (the detector's gain in C per second of sampling
              lateness scales with the ring's edge slope, i.e. with f: PARAMS.md); so beta itself does not move
              with f: beta = kpd_c_per_s[trim] / (2 pi kpd_cal_f_hz T_ref)
    Z(s)    = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))     [ohm]
    L(s)    = beta Z(s) 2 pi K_vco / s                      (the continuous-time loop gain)
    omega_c ~ beta R 2 pi K_vco                             (where |L| = 1 when C1 >> C2 and omega_c >> 1/(R C1))

f = N f_ref is the channel's frequency, K_vco the slope df/dvctrl of the chosen band's tuning curve at the lock voltage
(where the curve reaches f). The curve is the band's row of the table, fitted by Akima's piecewise cubic (scipy's
Akima1DInterpolator: local, each piece set by the five or six grid points about it, with a continuous slope, and
exact on a parabola), so that K_vco has no kink at the grid points as the slope of the linear interpolation has.

The sampled nature of the detector is included, not approximated: the detector takes one sample a reference period,
at t_k = k T_ref, and the pump delivers that sample's charge Q_k = beta T_ref e_k (e_k the phase error in rad) as a
rectangular current pulse of width tau = tau_pul_s[trim] starting d = pul_start_s after the sample. The loop gain seen
by the samples is the z-transform of the sampled phase response to one such pulse,

    L_d(z) = T_ref * sum_{k>=1} h(k T_ref) z^-k,   h(t) the impulse response of  L(s) P(s) exp(-s d),
    P(s) = (1 - exp(-s tau)) / (s tau)             (the pulse's shape; needs d + tau < T_ref)

which equals sum_n L_p(s + j n 2 pi f_ref) (Poisson), L_p(s) = L(s) P(s) exp(-s d); in closed form, with
tau_z = R C1, tau_p = R C1 C2 / (C1 + C2), K_c = beta 2 pi K_vco / (C1 + C2) and p = exp(-T_ref / tau_p):

    L_d(z) = T K_c [ T z/(z-1)^2 - (d + tau/2)/(z-1) + (tau_z - tau_p)/(z-1)
                     - (tau_z - tau_p) (tau_p/tau) (exp((d + tau - T)/tau_p) - exp((d - T)/tau_p)) / (z - p) ]

The sampler's memory: drill_sampler moves each sample from its sampling capacitor onto vsam through a transfer
switch, so vsam keeps a share m (sam_memory, model/PARAMS.md) of its old value at each sample,
u_k = (1 - m) v_k + m u_{k-1} (v_k the new sample, u_k what the pump sees): a pole at z = m in the discrete-time
path, between the sample and the pump,

    M(z) = (1 - m) / (1 - m z^-1)                  (M(1) = 1: kpd is the settled gain; its phase at f is
                                                    -atan2(m sin wT, 1 - m cos wT), w = 2 pi f)

The output phase (continuous in time) follows a reference (or detector-input) phase at offset frequency f < f_ref/2 as

    H(f) = L_p(j 2 pi f) M(z) / (1 + L_d(z) M(z)),   z = exp(j 2 pi f T_ref)

which tends to L / (1 + L) when f_ref is far above the bandwidth and m = 0 (tests/test_loop_linear.py checks H
against an exact time-domain simulation of the sampled loop with and without the memory, and L_d against its
Poisson sum). The charge of a sample arrives as one
short pulse (no hold over the period), so the sampling adds little lag: with |L| = 1 near f_ref / 18 it raised the
-3 dB bandwidth by about 5 % and moved the peaking by under 0.05 dB against L / (1 + L) in this model's design runs;
`continuous=True` gives the plain L M / (1 + L M) for comparison (the sampling and the pulse dropped, the
memory kept: M is a lag of the loop, not of the sampling's approximation). The -3 dB bandwidth is the lowest f where |H| falls through 1/sqrt(2) after any
peak (half the power), and the peaking is the greatest 20 log10 |H| (0 dB when |H| never rises above 1).

Files read (every reader fails on a bad input: a missing, unknown or repeated key, a count that disagrees, a token that
is not a number, a value out of range):
  - the parameter file: model/PARAMS.md;
  - the choices file that the logic's run writes (benches/rtl_model.py): the band and trim that the control logic
    chose for each channel, one line a channel:

        # comment lines start with '#'; blank lines are allowed
        CHANNEL BAND TRIM            three integers: channel 16..30, band 0..15, trim 0..15

    every channel 16..30 exactly once, nothing else.

CLI (bench `model`; run from the project's root):
    python3 model/loop_linear.py PARAMS CHOICES [--continuous] [--csv OUT.csv]
prints a note line for each channel and then, as sign-off reads them, `bw_min_mhz = X`, `bw_max_mhz = X` and
`peaking_db = X` (the least and greatest -3 dB bandwidth and the greatest peaking over channels 16..30); exits 1 with
a message on any error. These are figures of the model (the loop's gains from the block benches of the run).
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import Akima1DInterpolator
from scipy.optimize import brentq

CHANNELS = range(16, 31)
NBANDS = 16
NTRIMS = 16
HALF_POWER = 1 / math.sqrt(2)     # |H| at the -3 dB bandwidth (half the power)


class ModelError(ValueError):
    """A model input or result that can't give a figure."""


# ---------------------------------------------------------------- the parameter file (model/PARAMS.md)

SCALARS = ["vdd_v", "temp_c", "f_ref_hz", "bias_settle_s", "vmid_v", "preset_tau_s", "r_ohm", "c1_f", "c2_f",
           "leak_a", "kpd_cal_f_hz", "sr_lock_v_per_s", "pul_start_s", "icp_up_a", "icp_dn_a", "pfd_dz_up_s",
           "pfd_dz_dn_s", "pfd_slope", "div_delay_s", "ref_to_smp_s", "ref_to_clk_s", "sam_memory",
           "r_gear_ohm", "gear_step_v", "icp_gear_up_a", "icp_gear_dn_a", "icp_fine_up_a", "icp_fine_dn_a",
           "pfd_wmin_s", "aperture_s", "win_hi_v", "win_lo_v", "win_strobe_s", "win_blind_samples"]
STRINGS = ["corner", "source"]
ARRAYS16 = ["tau_pul_s", "kpd_c_per_s", "q0_c", "qsat_pos_c", "qsat_neg_c"]
BAND_KEYS = [f"fvco_hz_b{b:02d}" for b in range(NBANDS)]
ARRAYS_FREE = ["vctrl_grid_v", "wave_v"] + BAND_KEYS
POSITIVE = ["f_ref_hz", "r_ohm", "c1_f", "c2_f", "kpd_cal_f_hz", "pul_start_s", "vdd_v"]
# What a partial file (benches/gains.py, complete=False: model/PARAMS.md) may leave not measured ('-'): the
# sampler's and the window detector's scalars, and a trim code's entries of the per-code arrays. Read with
# complete=False they are NaN, and channel_loop refuses a channel whose trim or sampler they leave without a value.
PARTIAL_SCALARS = ["pul_start_s", "ref_to_smp_s", "sam_memory", "aperture_s", "win_hi_v", "win_lo_v", "win_strobe_s",
                   "win_blind_samples"]
NOT_MEASURED = "-"


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise ModelError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {token!r} is not a finite number")
    return value


def load_params(path, complete=True):
    """The parameter file as a dict: scalars as float, `corner` and `source` as str, arrays as numpy arrays.
    Raises ModelError on a missing file, a missing, unknown or repeated key, a count that disagrees with the values,
    a token that is not a number, or a value that no loop can have (a non-positive R, C, f_ref, gain or pulse).
    complete=False: a partial file, whose PARTIAL_SCALARS and per-code entries (ARRAYS16) may be '-' (not
    measured): those are NaN here; every other key must still hold a number."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    known = set(SCALARS) | set(STRINGS) | set(ARRAYS16) | set(ARRAYS_FREE)
    out = {}
    for n, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path} line {n}"
        parts = line.split()
        key, rest = parts[0], parts[1:]
        if key not in known:
            raise ModelError(f"{where}: unknown key {key!r}")
        if key in out:
            raise ModelError(f"{where}: key {key!r} given twice")
        if key in STRINGS:
            if len(rest) != 1:
                raise ModelError(f"{where}: {key} takes one token, got {len(rest)}")
            out[key] = rest[0]
        elif key in SCALARS:
            if len(rest) != 1:
                raise ModelError(f"{where}: {key} takes one number, got {len(rest)} tokens")
            out[key] = (math.nan if (not complete and key in PARTIAL_SCALARS and rest[0] == NOT_MEASURED)
                        else _number(rest[0], f"{where} ({key})"))
        else:
            if not rest:
                raise ModelError(f"{where}: array {key} has no count")
            try:
                count = int(rest[0])
            except ValueError:
                raise ModelError(f"{where}: array {key}: count {rest[0]!r} is not an integer") from None
            values = rest[1:]
            if count != len(values):
                raise ModelError(f"{where}: array {key}: count {count} but {len(values)} values")
            partial = not complete and key in ARRAYS16
            out[key] = np.array([math.nan if (partial and v == NOT_MEASURED) else _number(v, f"{where} ({key}[{i}])")
                                 for i, v in enumerate(values)])
    missing = sorted(known - set(out))
    if missing:
        why = (" (sam_memory, the sampler's memory, is measured by benches/gains.py: a file written without it must"
               " be measured again)") if "sam_memory" in missing else ""
        raise ModelError(f"{path}: missing key(s) {', '.join(missing)}{why}")
    _check_params(out, path)
    return out


def _check_params(p, path):
    if p["source"] not in ("schematic", "extracted"):
        raise ModelError(f"{path}: source is {p['source']!r}, not schematic or extracted")
    for key in POSITIVE:
        if not p[key] > 0 and not (key in PARTIAL_SCALARS and math.isnan(p[key])):
            raise ModelError(f"{path}: {key} = {p[key]} must be positive")
    if not 0 <= p["sam_memory"] < 1 and not math.isnan(p["sam_memory"]):
        raise ModelError(f"{path}: sam_memory = {p['sam_memory']} must lie in 0 <= m < 1 (the share of vsam's old value"
                         f" that stays at a sample)")
    for key in ARRAYS16:
        if len(p[key]) != NTRIMS:
            raise ModelError(f"{path}: {key} has {len(p[key])} values, one for each of the {NTRIMS} trim codes needed")
    for key in ("tau_pul_s", "kpd_c_per_s"):
        if not np.all(p[key][np.isfinite(p[key])] > 0):
            raise ModelError(f"{path}: every {key} must be positive: {p[key]}")
    grid = p["vctrl_grid_v"]
    if len(grid) < 3 or not np.all(np.diff(grid) > 0):
        raise ModelError(f"{path}: vctrl_grid_v must hold at least 3 strictly rising voltages: {grid}")
    for key in BAND_KEYS:
        if len(p[key]) != len(grid):
            raise ModelError(f"{path}: {key} has {len(p[key])} values for a grid of {len(grid)}")
        if not np.all(p[key] > 0):
            raise ModelError(f"{path}: {key} holds a frequency that is not positive")
    if len(p["wave_v"]) < 4:
        raise ModelError(f"{path}: wave_v holds {len(p['wave_v'])} values, at least 4 needed")


# ---------------------------------------------------------------- the logic's choices

def load_choices(path):
    """{channel: (band, trim)} for channels 16..30 from a choices file (format in the module's docstring)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no choices file {path}")
    out = {}
    for n, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 3 or not all(re.fullmatch(r"[+-]?\d+", x) for x in parts):
            raise ModelError(f"{path} line {n}: {line!r} is not three integers CHANNEL BAND TRIM")
        ch, band, trim = (int(x) for x in parts)
        if ch not in CHANNELS:
            raise ModelError(f"{path} line {n}: channel {ch} is outside 16..30")
        if ch in out:
            raise ModelError(f"{path} line {n}: channel {ch} given twice")
        if not 0 <= band < NBANDS:
            raise ModelError(f"{path} line {n}: band {band} is outside 0..{NBANDS - 1}")
        if not 0 <= trim < NTRIMS:
            raise ModelError(f"{path} line {n}: trim {trim} is outside 0..{NTRIMS - 1}")
        out[ch] = (band, trim)
    missing = [ch for ch in CHANNELS if ch not in out]
    if missing:
        raise ModelError(f"{path}: no band and trim for channel(s) {missing}")
    return out


# ---------------------------------------------------------------- the ring: lock voltage and K_vco

def tuning_curve(params, band):
    """The band's f(vctrl): Akima's piecewise cubic through the table (no extrapolation past the grid)."""
    return Akima1DInterpolator(params["vctrl_grid_v"], params[f"fvco_hz_b{band:02d}"], method="akima",
                               extrapolate=False)


def lock_point(params, band, f):
    """(vctrl, K_vco): where the band's curve reaches f, and the curve's slope there (Hz/V). The lock voltage is
    the crossing of f on a rising stretch of the curve; of several, the one nearest vmid_v. Raises ModelError
    when the band does not reach f on the grid."""
    grid = params["vctrl_grid_v"]
    curve = tuning_curve(params, band)
    slope = curve.derivative()
    fs = params[f"fvco_hz_b{band:02d}"]
    roots = []
    for j in range(len(grid) - 1):
        a, b = fs[j] - f, fs[j + 1] - f
        if a == 0:
            roots.append(grid[j])
        elif a * b < 0:
            roots.append(brentq(lambda v: float(curve(v)) - f, grid[j], grid[j + 1], xtol=1e-12))
    if fs[-1] == f:
        roots.append(grid[-1])
    roots = [v for v in roots if float(slope(v)) > 0]
    if not roots:
        raise ModelError(f"band {band} does not reach {f / 1e6:.3f} MHz on a rising stretch of its curve over "
                         f"{grid[0]:.3g}..{grid[-1]:.3g} V ({fs.min() / 1e6:.2f}..{fs.max() / 1e6:.2f} MHz)")
    v = min(roots, key=lambda r: abs(r - params["vmid_v"]))
    return float(v), float(slope(v))


# ---------------------------------------------------------------- the loop

@dataclass
class Loop:
    """One channel's loop: beta (A/rad), the filter (ohm, F), K_vco (Hz/V), f_ref (Hz), and the pump pulse's delay
    d after the sample and its width tau (s), and the sampler's memory m (0 <= m < 1: the share of vsam's old
    value that stays at each sample). continuous=True drops the sampling (H = L M / (1 + L M), no pulse)."""
    beta: float
    r: float
    c1: float
    c2: float
    kvco: float
    f_ref: float
    delay: float = 0.0
    tau: float = 0.0
    memory: float = 0.0
    continuous: bool = False

    def __post_init__(self):
        for name in ("beta", "r", "c1", "kvco", "f_ref"):
            if not getattr(self, name) > 0:
                raise ModelError(f"loop: {name} = {getattr(self, name)} must be positive")
        if self.c2 < 0 or self.delay < 0 or self.tau < 0:
            raise ModelError("loop: C2, the pulse's delay and its width must not be negative")
        if not (isinstance(self.memory, (int, float)) and math.isfinite(self.memory) and 0 <= self.memory < 1):
            raise ModelError(f"loop: the sampler's memory {self.memory!r} must lie in 0 <= m < 1")
        if not self.continuous and self.delay + self.tau >= 1 / self.f_ref:
            raise ModelError(f"loop: the pump pulse ({self.delay * 1e9:.3g} ns + {self.tau * 1e9:.3g} ns) does not end "
                             f"within one reference period")

    @property
    def t_ref(self):
        return 1 / self.f_ref

    @property
    def tau_z(self):
        return self.r * self.c1

    @property
    def tau_p(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    @property
    def k_c(self):
        return self.beta * 2 * np.pi * self.kvco / (self.c1 + self.c2)

    def z(self, s):
        """Z(s) of the filter (ohm)."""
        s = np.asarray(s, dtype=complex)
        return (1 + s * self.tau_z) / (s * (self.c1 + self.c2) * (1 + s * self.tau_p))

    def l(self, s):
        """L(s) = beta Z(s) 2 pi K_vco / s, the continuous-time loop gain."""
        s = np.asarray(s, dtype=complex)
        return self.beta * self.z(s) * 2 * np.pi * self.kvco / s

    def pulse(self, s):
        """P(s) exp(-s d): the pump pulse's shape (unit area) and delay after the sample."""
        s = np.asarray(s, dtype=complex)
        if self.continuous:
            return np.ones_like(s)
        if self.tau > 0:
            shape = (1 - np.exp(-s * self.tau)) / (s * self.tau)
        else:
            shape = np.ones_like(s)
        return shape * np.exp(-s * self.delay)

    def l_p(self, s):
        """L_p(s) = L(s) P(s) exp(-s d): the continuous-time path from a sample's error to the output phase."""
        return self.l(s) * self.pulse(s)

    def mem(self, f):
        """M(exp(j 2 pi f T_ref)) = (1 - m) / (1 - m z^-1): the sampler's memory between the sample and the pump."""
        zinv = np.exp(-2j * np.pi * np.asarray(f, dtype=float) * self.t_ref)
        return (1 - self.memory) / (1 - self.memory * zinv)

    def l_d(self, f):
        """The sampled loop gain L_d(exp(j 2 pi f T_ref)) in closed form (the module's docstring)."""
        z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * self.t_ref)
        t, d, tau, tz, tp = self.t_ref, self.delay, self.tau, self.tau_z, self.tau_p
        b = tz - tp
        out = t * z / (z - 1) ** 2 - (d + tau / 2) / (z - 1) + b / (z - 1)
        if tp > 0:
            p = math.exp(-t / tp)
            if tau > 0:
                e = (tp / tau) * (math.exp((d + tau - t) / tp) - math.exp((d - t) / tp))
            else:
                e = math.exp((d - t) / tp)
            out = out - b * e / (z - p)
        return t * self.k_c * out

    def h(self, f):
        """The closed-loop response of the output phase to a reference phase at offset f (Hz)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        m = self.mem(f)
        if self.continuous:
            lf = self.l(s) * m
            return lf / (1 + lf)
        return self.l_p(s) * m / (1 + self.l_d(f) * m)

    def error(self, f):
        """1 - H(f): how the output follows the ring's own phase noise (the ring's noise transfer, without the
        aliased sidebands; noise_budget adds those)."""
        return 1 - self.h(f)

    def current_to_phase(self, f):
        """Output phase per ampere of noise current injected into vctrl (rad/A): Z 2 pi K_vco / s through the loop,
        (L / beta) / (1 + L_d M) (a current into vctrl comes after the sampler's memory: M is in the loop only)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        path = self.z(s) * 2 * np.pi * self.kvco / s
        return path / (1 + (self.l(s) if self.continuous else self.l_d(f)) * self.mem(f))

    def omega_c(self):
        """omega_c ~= beta R 2 pi K_vco (docs/architecture.md), rad/s."""
        return self.beta * self.r * 2 * np.pi * self.kvco

    def unity_gain(self):
        """(f_c, phase margin in degrees) of L(s) P(s) exp(-s d) M(exp(j 2 pi f T_ref)): the continuous-time path
        with the sampler's memory (the sampling's own lag of about half a period is not in this margin: H and the
        peaking include it)."""
        lm = lambda f: self.l_p(2j * np.pi * f) * self.mem(f)      # noqa: E731
        mag = lambda f: abs(lm(f)) - 1
        lo, hi = self.f_ref * 1e-6, self.f_ref * 10
        if mag(lo) < 0 or mag(hi) > 0:
            raise ModelError("loop: |L| does not cross 1 between f_ref/1e6 and 10 f_ref")
        fc = brentq(mag, lo, hi, rtol=1e-10)
        pm = 180 + math.degrees(np.angle(lm(fc)))
        return fc, pm

    def response(self, n=4000):
        """(f, |H|) on a log grid from f_ref * 1e-5 to f_ref / 2."""
        f = np.logspace(math.log10(self.f_ref * 1e-5), math.log10(self.f_ref / 2), n)
        return f, np.abs(self.h(f))

    def bandwidth_peaking(self):
        """(-3 dB bandwidth in Hz, peaking in dB)."""
        f, mag = self.response()
        if not np.all(np.isfinite(mag)):
            raise ModelError("loop: the closed-loop response is not finite")
        if mag[0] < HALF_POWER:
            raise ModelError(f"loop: |H| is already below -3 dB at {f[0]:.4g} Hz")
        k = int(np.argmax(mag))
        below = np.flatnonzero(mag[k:] < HALF_POWER)
        if not below.size:
            raise ModelError(f"loop: |H| stays above -3 dB up to f_ref/2 = {f[-1] / 1e6:.3g} MHz")
        j = k + below[0]
        target = lambda x: abs(self.h(x)) - HALF_POWER
        bw = brentq(target, f[j - 1], f[j], rtol=1e-10)
        # the peak, refined on a fine grid about the coarse maximum
        lo, hi = f[max(k - 1, 0)], f[min(k + 1, len(f) - 1)]
        fine = np.linspace(lo, hi, 401)
        peak = max(float(np.max(np.abs(self.h(fine)))), float(mag[k]), 1.0)
        return bw, 20 * math.log10(peak)


def channel_loop(params, channel, band, trim, continuous=False):
    """The Loop of one channel with the band and trim that the logic chose, and its lock voltage and K_vco."""
    f_ref = params["f_ref_hz"]
    f = channel * f_ref
    unmeasured = [name for name, value in (("kpd_c_per_s", params["kpd_c_per_s"][trim]),
                                           ("tau_pul_s", params["tau_pul_s"][trim]),
                                           ("pul_start_s", params["pul_start_s"]), ("sam_memory", params["sam_memory"]))
                  if not math.isfinite(value)]
    if unmeasured:
        raise ModelError(f"channel {channel}, trim {trim}: {', '.join(unmeasured)} not measured in the parameter file")
    vc, kvco = lock_point(params, band, f)
    if not kvco > 0:
        raise ModelError(f"channel {channel}, band {band}: K_vco = {kvco} at {vc:.4f} V is not positive")
    kpd_f = params["kpd_c_per_s"][trim] * f / params["kpd_cal_f_hz"]     # PARAMS.md: kpd scales with f
    beta = kpd_f / (2 * np.pi * f * (1 / f_ref))
    loop = Loop(beta=beta, r=params["r_ohm"], c1=params["c1_f"], c2=params["c2_f"], kvco=kvco, f_ref=f_ref,
                delay=params["pul_start_s"], tau=params["tau_pul_s"][trim], memory=float(params["sam_memory"]),
                continuous=continuous)
    return loop, vc


def channel_table(params, choices, continuous=False):
    """One row a channel 16..30: dict of channel, band, trim, vctrl_v, kvco_hz_per_v, beta_a_per_rad, sam_memory,
    bw_hz, peaking_db, fc_hz, pm_deg."""
    rows = []
    for ch in CHANNELS:
        band, trim = choices[ch]
        loop, vc = channel_loop(params, ch, band, trim, continuous)
        bw, pk = loop.bandwidth_peaking()
        fc, pm = loop.unity_gain()
        rows.append({"channel": ch, "band": band, "trim": trim, "vctrl_v": vc, "kvco_hz_per_v": loop.kvco,
                     "beta_a_per_rad": loop.beta, "sam_memory": loop.memory, "bw_hz": bw, "peaking_db": pk,
                     "fc_hz": fc, "pm_deg": pm})
    return rows


def worst(rows):
    """The figures over channels: bw_min_mhz, bw_max_mhz, peaking_db."""
    if not rows:
        raise ModelError("no channel rows")
    bws = [r["bw_hz"] for r in rows]
    return {"bw_min_mhz": min(bws) / 1e6, "bw_max_mhz": max(bws) / 1e6,
            "peaking_db": max(r["peaking_db"] for r in rows)}


def figures(params_path, choices_path, continuous=False, complete=True):
    """(figures, rows) from a parameter file and a choices file (complete=False: a partial file, load_params)."""
    params = load_params(params_path, complete)
    choices = load_choices(choices_path)
    rows = channel_table(params, choices, continuous)
    return worst(rows), rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params", help="drill_params.txt (model/PARAMS.md)")
    ap.add_argument("choices", help="the band and trim that the logic chose for each channel")
    ap.add_argument("--continuous", action="store_true", help="drop the sampling: H = L / (1 + L)")
    ap.add_argument("--csv", help="write the channel table here")
    ap.add_argument("--partial", action="store_true",
                    help="a partial parameter file: '-' (not measured) at the trim codes that no channel uses")
    a = ap.parse_args(argv)
    try:
        figs, rows = figures(a.params, a.choices, a.continuous, complete=not a.partial)
    except ModelError as e:
        print(f"loop model failed: {e}", file=sys.stderr, flush=True)
        return 1
    what = "continuous-time L/(1+L)" if a.continuous else "sampled loop"
    for r in rows:
        print(f"note: model ({what}) channel {r['channel']} band {r['band']} trim {r['trim']}: vctrl {r['vctrl_v']:.4f} V,"
              f" K_vco {r['kvco_hz_per_v'] / 1e6:.1f} MHz/V, beta {r['beta_a_per_rad'] * 1e9:.2f} nA/rad,"
              f" sampler memory {r['sam_memory']:.3f},"
              f" -3 dB {r['bw_hz'] / 1e6:.3f} MHz, peaking {r['peaking_db']:.2f} dB,"
              f" |L| = 1 at {r['fc_hz'] / 1e6:.3f} MHz with {r['pm_deg']:.1f} deg", flush=True)
    if a.csv:
        keys = list(rows[0])
        with open(a.csv, "w") as fh:
            fh.write(",".join(keys) + "\n")
            for r in rows:
                fh.write(",".join(f"{r[k]:.9g}" if isinstance(r[k], float) else str(r[k]) for k in keys) + "\n")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
