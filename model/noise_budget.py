"""DRILL's noise budget at channel 30 (1200 MHz): an estimate of the integrated jitter and the jitter-power figure of
merit, from simulated sensitivities and device noise at the corner that sign-off gives.

ngspice has no periodic noise analysis and its devices are silent in transient, so nothing here is a measured random
jitter: the figures are estimates from the ring's impulse sensitivity function (ISF, from charge kicks in one
transient), the device noise of `.noise` at the cycle's bias points, and the linear loop model (model/loop_linear.py)
of the same corner. A noiseless run's jitter is never random jitter, and no figure here comes from one.

Run from the project's root in sign-off's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST with at least drill_vco,
drill_sampler, drill_pump, drill_bias, drill_lpf, drill_tspc23, drill_clkbuf and, for the power run, every leaf of
drill_core; SIGNOFF_DIR), one ngspice at a time:

    python3 model/noise_budget.py PARAMS CHOICES         (PARAMS: model/PARAMS.md; CHOICES: model/loop_linear.py)

It writes its decks and noise.csv under $SIGNOFF_DIR/noise/ and prints notes and `jitter_ps = X`, `fom_db = X`.
    python3 model/noise_budget.py --plot NOISE_CSV PNG
draws the phase noise by source from a run's noise.csv (docs/plots/phase_noise_CORNER.png).

The runs (channel 30: band and trim from CHOICES, the lock voltage v30 where the band's curve in PARAMS reaches
30 f_ref):
 1. ring, pilot (unkicked) and kicked: drill_vco loaded as in the loop: drill_sampler tracking on osc (smp held
    low by a kit inverter) with drill_pump's input on vsam (drill_pump and drill_bias present, the pump idle),
    drill_lpf on vctrl preset to v30 (the filter's own charge holds vctrl, as in the loop; drill_lockdet, which hangs
    on vsam behind the sampler's open transfer switch and on vtrip with two gates, left out: with it the ring runs
    took 2.0..2.4 times as long for the same ISF, design runs on bench model's parameter files at tt and ss_hot of
    commit 7c0b405), the band code from kit tie cells, and on ck copies of the devices whose gates ck drives in
    drill_div's first cell and in drill_clkbuf (drains and sources on their bulk rails): the divider's and the clock
    buffer's input load without their switching, which costs six times the simulation time and reaches the ring only
    through the two-inverter buffer to ck (a design run at tt with the whole drill_div and drill_clkbuf on ck gave
    the same period within 2 fs and the same ISF within about 1 % at every kick).
    The pilot (PILOT_FROM_NS and PILOT_PERIODS periods) gives the period T0, the phase reference (osc falling
    through vdd/2) and the bias waveforms. The kicked run adds the kicks of KICK_PLAN (50): each an ideal current
    pulse (a 10 ps triangle of charge KICK_Q) into one node. An ideal current source is what a device's noise is in
    `.noise` (a current across its channel), and it injects a known charge without loading the node: it is a probe
    of the ring, not a stand-in for a block. Nodes: osc, the stage-0 starving nodes sp0 and sn0, and the bias nodes
    pd and nd, spread over the period, from KICK_FROM_NS (the ring's period still creeps by tens of fs a period
    until about 20 ns at the slow corner). The crossing times of osc, r2 and r3 (both edges, at vdd/2) are fitted by
    least squares to t = t0_seq + n T + a2 n^2 + a3 n^3 (the slow settling) + the steps dt_i after each kick i
    (crossings within one period, three for pd and nd, after a kick left out); the kick's phase shift is
    dphi_i = -2 pi dt_i / T and the ISF of its node h(x_i) = dphi_i / q_i (rad/C; h q_max is Hajimiri-Lee's Gamma),
    x_i the kick's phase after osc's falling crossing. h of pd and nd is a frequency sensitivity: a dc current i
    into the node moves the ring by h i / (2 pi) (a design run at tt with 1 uA into each gave that within 1.2 %).
 2. device noise (`.noise`, the default solver: KLU breaks it): copies of stage 0's devices (starving MSP0, MSN0;
    inverter MIP0, MIN0), each terminal held at its voltage at BIAS_PHASES points of the pilot's cycle, the drain
    current's noise split into flicker (the `1overf` components) and white (every other component); the V-I stage and
    mirrors (MVI, RD, MPD and the floor's MF1, MF2, RF, MFP, MFS into pd; MPN, MND into nd) as the Norton noise
    current into pd and into nd with those
    held at their mean; drill_pump on (pul = en = 1) at the lock point with its bias, vtrip from a copy of the
    replica and V-I chain, its output current noise into vctrl held at v30; drill_sampler tracking with a drill_pump
    input on vsam, the integrated noise of its sampling node a (the kT/C of C_sam and what hangs on a).
 3. power: the whole drill_core at the channel-30 preset (band, trim, nsel 14, vctrl v30 in the filter, ss_en = 1,
    fll_en = 0, en = 1, clk_en = 1, the reference a 40 MHz square through 50 ohm with 0.5 ns edges, the tile clock
    and the logic's inputs loaded and supplied as in bench loop), DRILL's own supply current averaged over one whole
    reference period (POWER_WINDOW_NS).

The estimate (single-sided S_phi in rad^2/Hz, L = S_phi / 2, offset f, omega = 2 pi f):
  ring, free running (Hajimiri-Lee, with the cyclostationary device noise in the ISF): for a device whose channel
  noise flows from node a to node b, h_eff(x) = h_b(x) - h_a(x) (h of a rail is 0), and with S_w(x), S_fl(x, f) its
  white and flicker drain-current noise at the cycle's bias point x,
      S_phi,dev(f) = [ <h_eff^2 S_w> + <h_eff sqrt(S_fl(., f))>^2 ] / omega^2            (<.> over one period)
  the first term the white noise about every harmonic (Gamma_rms), the second the flicker up-converted by the ISF's
  dc term (Gamma_dc). Stage 0's four devices count three times (the stages are alike; osc carries the sampler, r2 the
  ck buffer, r3 its ballast copy). pd and nd: <h^2> S_w + <h>^2 S_fl(f), from their Norton currents.
  Left out: the band bank's switches, the sampler's switch noise on osc, the ck buffer, the supply (ideal).
  The loop's transfers are those of model/loop_linear.py with the sampler's memory (sam_memory, m):
  H = L_p M / (1 + L_d M), M(z) = (1 - m) / (1 - m z^-1), z = exp(j 2 pi f T_ref). Whatever enters with the sample
  (the reference, the ring's sampled sidebands, the sampler's kT/C) passes the memory, M in H; a current into
  vctrl (the pump, the filter's resistor) enters after it, M in the loop only (T_i).
  ring at the output: |1 - H|^2 S_ring(f) + |H|^2 sum_{0<|n|<=3} S_ring(|f + n f_ref|) (the sampled sidebands);
  reference: |H|^2 N^2 S_ref(f), N = 30, S_ref = 2 L_ref of REFERENCE (below);
  sampler kT/C: the sample on the sampling node a carries sigma_a^2 (the integrated noise of a in track); the
      transfer onto vsam (charge sharing, m = C_vsam / (C_a + C_vsam)) freezes kT / (C_a + C_vsam) = (1 - m) sigma_a^2
      more on vsam when it opens, which enters after the memory's (1 - m) and so counts as (1 - m) sigma_a^2 /
      (1 - m)^2 at the sample: sigma_v^2 = sigma_a^2 (1 + 1 / (1 - m)). It is a phase error
      sigma_v^2 / A^2 with A = |SR| / (2 pi f_vco) (SR the locking edge's slope, sr_lock_v_per_s), white at f_ref:
      S = 2 sigma_v^2 / (A^2 f_ref), shaped by |H|^2. (Sub-Sampling PLL Techniques, section IV, eq. 15 gives
      kT / (2 C A^2 f_ref) for L of a differential sampler; DRILL's sampler is single-ended: kT / (C A^2 f_ref).)
  pump at its duty D = tau_pul / T_ref: its output current noise reaches vctrl only during the pulse: white noise of
      the pump's own devices as D S_w, slow noise (every flicker component, and the bias and vtrip chains, which are
      filtered by their decoupling) as D^2 S; shaped by |T_i|^2, T_i = (Z 2 pi K_vco / s) / (1 + L_d M) (rad/A);
  filter resistor: its Norton current 4 k T / R |s R C1 / (1 + s R C1)|^2 into vctrl, shaped by |T_i|^2.
  jitter: sigma_t = sqrt(integral of S_phi over 10 kHz..20 MHz) / (2 pi 1200 MHz); fom_db = 10 log10((sigma_t/1 s)^2
  (P / 1 mW)) (Sub-Sampling PLL Techniques, section III, eq. 8) with P the power of run 3.

REFERENCE: the 40 MHz reference's phase noise, a published figure for a 40 MHz TCXO: the requirement that Texas
Instruments' datasheet of the CC3120 SimpleLink Wi-Fi network processor (SWAS034A, revised May 2021) puts on its
external 40 MHz TCXO reference clock, in the table of that clock's characteristics ("phase noise at 40 MHz"):
-125 dBc/Hz at 1 kHz, -138.5 dBc/Hz at 10 kHz, -143 dBc/Hz at 100 kHz. Between them log-log interpolation; above
100 kHz held at -143 dBc/Hz, an assumption of this budget (the table stops there; a crystal's floor falls further).
"""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import benchlib  # noqa: E402
import loop_linear  # noqa: E402

CHANNEL = 30
K_B = 1.380649e-23
F_LO, F_HI = 10e3, 20e6             # integration band
REFERENCE = [(1e3, -125.0), (10e3, -138.5), (100e3, -143.0)]   # L_ref (dBc/Hz) at 40 MHz: see the docstring
ALIASES = 3                          # sampled sidebands of the ring's noise: n = +-1 .. +-ALIASES
STEP_PS = 4                          # largest time step of the ring runs: about 200 a period at 1200 MHz
PILOT_FROM_NS = 11.0                 # the pilot's period is taken after this (within about 3e-4 of the settled one)
PILOT_PERIODS = 8                    # the pilot runs PILOT_FROM_NS and this many periods at 2/3 of the channel's
PILOT_SLOW = 1.5                     # frequency (the deck's ring may run off the table's)
KICK_FROM_NS = 20.0                  # the kicks start here: the ring's period still creeps by tens of fs a period
FIT_FROM_NS = 18.0                   # till about 20 ns at the slow corner; crossings before this are not fitted
KICK_Q = {"osc": 1e-15, "sp0": 1e-15, "sn0": 0.5e-15, "pd": 1e-15, "nd": 1e-15}     # C (small against the nodes' swing)
KICK_PLAN = [("osc", 16, 2, 1.0), ("sp0", 14, 2, 1.0), ("sn0", 14, 2, 1.0), ("pd", 2, 5, 3.0), ("nd", 4, 5, 3.0)]
#            node, kicks over one period, periods from a kick to the next, periods left out after it
KICK_RISE_PS = 5                     # each kick: 0 -> peak in 5 ps -> 0 in 5 ps
BIAS_PHASES = 32                     # bias points of the cycle for the stage-0 devices' noise
NOISE_FREQ = (1e3, 1e9, 10)          # .noise: from, to, points a decade
STAGE0 = ["XMSP0", "XMIP0", "XMIN0", "XMSN0"]
VI_PD = ["XMVI", "XRD", "XMPD", "XMF2", "XRF", "XMF1", "XMFP", "XMFS"]   # V-I, its diode and the floor
VI_ND = ["XMPN", "XMND"]
REPLICA = ["XMRSP", "XMRIP", "XMRIN", "XMRSN", "XCT"]
RAILS = {"vdd", "vss", "0"}
FIT_RESIDUAL_MAX = 0.5e-12           # s: a kick fit whose crossings scatter more than this is void
POWER_STEP_PS = 16                   # the power run's largest time step (as bench loop's)
POWER_WINDOW_NS = (10.0, 35.0)       # one whole reference period (25 ns), after 10 ns of start
REF_DELAY_NS = 5.0
TIE_CELL, INV, REF_LOAD, TILE_LOAD = ("sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1",
                                      "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16")


class NoiseError(ValueError):
    """An input, a simulation result or a figure of the budget that can't stand."""


# ================================================================ pure functions (tests/test_noise_budget.py)

def crossings(t, v, level, kind):
    """Times where v crosses level rising ('rise') or falling ('fall'), linear between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    s = v - level
    if kind == "rise":
        idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    elif kind == "fall":
        idx = np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    else:
        raise NoiseError(f"crossing kind {kind!r}")
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def fit_kicks(sequences, kick_times, settle, period_guess, t_from):
    """Least-squares fit of crossing sequences to
        t = t0_j + n T + a2 n'^2 + a3 n'^3 + sum_i dt_i [t >= kick_i + settle_i T]
    (n' = n / 100: a slow drift of the ring's period).

    sequences: list of arrays of crossing times (each one edge of one node, one crossing a period); kick_times and
    settle (periods) one a kick, rising. Crossings before t_from and within settle_i T after kick i are left out.
    Returns (T, dt array, offsets array, residual rms). Raises NoiseError when a sequence skips or doubles a
    period, when a kick has no crossing after it, or when the fit is singular."""
    kick_times = np.asarray(kick_times, float)
    settle = np.asarray(settle, float)
    if len(kick_times) != len(settle) or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must rise, with one settling time each")
    k = len(kick_times)
    nseq = len(sequences)
    rows, y = [], []
    t_mid = None
    for j, seq in enumerate(sequences):
        c = np.asarray(seq, float)
        c = c[c >= t_from]
        if len(c) < 4:
            raise NoiseError(f"crossing sequence {j}: {len(c)} crossings after {t_from:.3g} s")
        gaps = np.diff(c) / period_guess
        if np.any(np.abs(gaps - 1) > 0.2):
            raise NoiseError(f"crossing sequence {j}: a gap of {gaps[np.argmax(np.abs(gaps - 1))]:.3f} periods")
        if t_mid is None:
            t_mid = c[0]
        n = np.round((c - c[0]) / period_guess)
        for cc, nn in zip(c, n):
            if np.any((cc > kick_times) & (cc < kick_times + settle * period_guess)):
                continue
            r = np.zeros(nseq + 3 + k)
            r[j] = 1.0
            r[nseq] = nn
            r[nseq + 1] = (nn / 100.0) ** 2
            r[nseq + 2] = (nn / 100.0) ** 3
            r[nseq + 3:] = cc >= kick_times + settle * period_guess
            rows.append(r)
            y.append(cc - c[0])
    a = np.array(rows)
    y = np.array(y)
    seen = a[:, nseq + 3:]
    for i in range(k):
        after = seen[:, i].sum()
        window = np.sum(seen[:, i] * (1 - (seen[:, i + 1] if i + 1 < k else 0)))
        if after == 0 or window == 0:
            raise NoiseError(f"kick {i} at {kick_times[i]:.4g} s has no crossing between it and the next kick")
    sol, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise NoiseError("the kick fit is singular")
    resid = y - a @ sol
    offsets = sol[:nseq] + np.array([np.asarray(s, float)[np.asarray(s, float) >= t_from][0] for s in sequences])
    return float(sol[nseq]), sol[nseq + 3:], offsets, float(np.sqrt(np.mean(resid ** 2)))


def kick_phases(kick_times, dt, t_ref_fall, period):
    """Phase x in [0, 1) of each kick after the locking (falling) crossing of osc, the earlier kicks' steps taken
    into account: t_ref_fall is one unperturbed falling crossing before the first kick."""
    kick_times = np.asarray(kick_times, float)
    shift = np.concatenate([[0.0], np.cumsum(dt)[:-1]])
    return np.mod((kick_times - t_ref_fall - shift) / period, 1.0)


def isf_from_steps(dt, charge, period):
    """h = dphi / q in rad/C: a later crossing (dt > 0) is a phase lag."""
    return -2 * np.pi * np.asarray(dt, float) / period / np.asarray(charge, float)


def periodic_interp(x_samples, h_samples, x):
    """Periodic (period 1) linear interpolation of samples (any order) at x."""
    xs = np.mod(np.asarray(x_samples, float), 1.0)
    order = np.argsort(xs)
    xs, hs = xs[order], np.asarray(h_samples, float)[order]
    if len(xs) < 2 or np.any(np.diff(xs) <= 0):
        raise NoiseError("periodic interpolation needs at least two distinct phases")
    xe = np.concatenate([xs[-1:] - 1, xs, xs[:1] + 1])
    he = np.concatenate([hs[-1:], hs, hs[:1]])
    return np.interp(np.mod(np.asarray(x, float), 1.0), xe, he)


def cyclo_sphi(h_eff, s_white, s_flicker, f):
    """S_phi(f) (rad^2/Hz) of one device: h_eff (rad/C) and s_white (A^2/Hz) at the cycle's bias points (equally
    spaced phases), s_flicker (A^2/Hz) of shape (points, len(f)). [<h^2 S_w> + <h sqrt(S_fl)>^2] / omega^2."""
    h = np.asarray(h_eff, float)
    sw = np.asarray(s_white, float)
    sfl = np.asarray(s_flicker, float)
    f = np.asarray(f, float)
    if sw.shape != h.shape or sfl.shape != (len(h), len(f)):
        raise NoiseError(f"shapes: h {h.shape}, white {sw.shape}, flicker {sfl.shape} for {len(f)} frequencies")
    if np.any(sw < 0) or np.any(sfl < 0):
        raise NoiseError("a noise density is negative")
    white = np.mean(h ** 2 * sw)
    flick = np.mean(h[:, None] * np.sqrt(sfl), axis=0) ** 2
    return (white + flick) / (2 * np.pi * f) ** 2


def reference_l(f):
    """L_ref(f) in dBc/Hz at 40 MHz (REFERENCE: log-log between its points, flat beyond the last)."""
    fx = np.log10([p[0] for p in REFERENCE])
    ly = np.array([p[1] for p in REFERENCE])
    return np.interp(np.log10(np.asarray(f, float)), fx, ly)


def jitter_s(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of a single-sided S_phi (rad^2/Hz) on the grid f, integrated from f_lo to f_hi (trapezoid in
    log f of f S_phi, the grid must cover the band)."""
    f, s = np.asarray(f, float), np.asarray(s_phi, float)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"the frequency grid {f[0]:.3g}..{f[-1]:.3g} Hz does not cover {f_lo:.3g}..{f_hi:.3g} Hz")
    if np.any(~np.isfinite(s)) or np.any(s < 0):
        raise NoiseError("S_phi holds a negative or non-finite value")
    m = (f >= f_lo * (1 - 1e-12)) & (f <= f_hi * (1 + 1e-12))
    x = np.log(f[m])
    var = np.trapezoid(f[m] * s[m], x)
    return math.sqrt(var) / (2 * np.pi * f0)


def l_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def require_noise(name, s):
    """A source whose spectrum is all zero (or not finite) is a broken run, never a noiseless estimate."""
    s = np.asarray(s, float)
    if s.size == 0 or not np.all(np.isfinite(s)) or not np.any(s > 0) or np.any(s < 0):
        raise NoiseError(f"{name}: the spectrum is zero, negative or not finite: no estimate")
    return s


def fom_db(sigma_t, power_w):
    if not (sigma_t > 0 and power_w > 0):
        raise NoiseError(f"FOM needs a positive jitter and power ({sigma_t}, {power_w})")
    return 10 * math.log10(sigma_t ** 2 * power_w / 1e-3)


# ---------------------------------------------------------------- ngspice files

def read_raw_ascii(path):
    """{'plotname': str, 'vectors': {name: array}} of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no raw file {path}")
    lines = path.read_text().splitlines()
    head = {}
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        if ":" in lines[i]:
            key, _, val = lines[i].partition(":")
            head[key.strip()] = val.strip()
        i += 1
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count in the header") from None
    if head.get("Flags", "real") != "real":
        raise NoiseError(f"{path}: flags {head.get('Flags')!r}, a real plot expected")
    names = []
    for j in range(nvar):
        parts = lines[i + 1 + j].split()
        if len(parts) < 3 or parts[0] != str(j):
            raise NoiseError(f"{path}: garbled variable line {lines[i + 1 + j]!r}")
        names.append(parts[1])
    i += 1 + nvar
    if i >= len(lines) or not lines[i].startswith("Values:"):
        raise NoiseError(f"{path}: no Values section")
    tokens = " ".join(lines[i + 1:]).split()
    if len(tokens) != npts * (nvar + 1):
        raise NoiseError(f"{path}: {len(tokens)} value tokens for {npts} points of {nvar} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(npts, nvar + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if np.any(table[:, 0] != np.arange(npts)):
        raise NoiseError(f"{path}: point indices out of order")
    return {"plotname": head.get("Plotname", ""), "vectors": {n: table[:, 1 + j] for j, n in enumerate(names)}}


MOS_WHITE = ("id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


def noise_components(raw):
    """(frequency, {device: (white A^2/Hz or V^2/Hz, flicker)}) from a noise1 plot with every component
    (pts_per_summary given). A device is named by its instance path as ngspice gives it. The components' sum must
    equal onoise_spectrum^2 within 1 %."""
    if "Noise Spectral Density" not in raw["plotname"]:
        raise NoiseError(f"plot {raw['plotname']!r} is not a noise spectral density plot")
    vec = raw["vectors"]
    if "frequency" not in vec or "onoise_spectrum" not in vec:
        raise NoiseError("noise plot without frequency or onoise_spectrum")
    f = vec["frequency"]
    out = {}
    total = np.zeros_like(f)
    for name, v in vec.items():
        flick = None
        if name.startswith("onoise.") or name.startswith("onoise_"):
            base = name[len("onoise."):] if name.startswith("onoise.") else name[len("onoise_"):]
            for sep in (".", "_"):
                if base.endswith(sep + "1overf"):
                    dev, flick = base[: -len(sep + "1overf")], True
                    break
                if sep == "_" and base.endswith("_thermal"):
                    dev, flick = base[: -len("_thermal")], False
                    break
                if sep == "." and base.rsplit(".", 1)[-1] in MOS_WHITE and base.count(".") >= 3:
                    dev, flick = base.rsplit(".", 1)[0], False
                    break
        if flick is None:
            continue
        w, fl = out.get(dev, (np.zeros_like(f), np.zeros_like(f)))
        if flick:
            fl = fl + v ** 2
        else:
            w = w + v ** 2
        out[dev] = (w, fl)
        total = total + v ** 2
    ref = vec["onoise_spectrum"] ** 2
    if not np.all(np.abs(total - ref) <= 0.01 * ref + 1e-60):
        worst = float(np.max(np.abs(total - ref) / np.maximum(ref, 1e-300)))
        raise NoiseError(f"the noise components add up to {worst:.3g} off the total: a component unread")
    return f, out


def loglog_interp(f_from, values, f_to):
    """Log-log interpolation of a positive spectrum (zeros kept as zeros), held at its ends."""
    v = np.asarray(values, float)
    pos = v > 0
    if not np.any(pos):
        return np.zeros_like(np.asarray(f_to, float))
    lv = np.where(pos, np.log(np.where(pos, v, 1.0)), -745.0)
    return np.exp(np.interp(np.log(f_to), np.log(f_from), lv))


# ================================================================ netlist reading

def subckt_lines(text, name):
    """The joined element lines of .subckt NAME (continuations folded), and its port list."""
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b", text)
    if not m:
        raise NoiseError(f"the netlist has no subckt {name}")
    ports = m.group(1).replace("\n+", " ").split()
    body, lines = m.group(2), []
    for raw in body.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise NoiseError(f"{name}: a continuation line before any element")
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    return ports, lines


def parse_element(line):
    """(name, nodes, model, params) of an X element with k=v parameters."""
    tok = line.split()
    first_param = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
    if first_param < 3:
        raise NoiseError(f"can't read element {line!r}")
    return tok[0], tok[1:first_param - 1], tok[first_param - 1], tok[first_param:]


def device(lines, name):
    for ln in lines:
        if ln.split()[0].upper() == name.upper():
            return parse_element(ln)
    raise NoiseError(f"no device {name} in the block")


def is_fet(model):
    return re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", model) is not None


def gated_copies(text, subckt, port, prefix, rename):
    """Lines for copies of the FETs of `subckt` whose gate is `port`, gate on rename(port), drain and source on
    their bulk's node (rename applied); fails on anything else driven by the port (a cell or a passive)."""
    ports, lines = subckt_lines(text, subckt)
    out = []
    for ln in lines:
        name, nodes, model, params = parse_element(ln)
        if port not in nodes:
            continue
        if not is_fet(model) or len(nodes) != 4 or nodes.index(port) != 1 or nodes.count(port) != 1:
            raise NoiseError(f"{subckt}: {name} takes {port} other than as a FET gate: {ln!r}")
        bulk = rename(nodes[3])
        out.append(f"{prefix}{name} {bulk} {rename(port)} {bulk} {bulk} {model} {' '.join(params)}")
    if not out:
        raise NoiseError(f"{subckt}: nothing is gated by {port}")
    return out


def ck_load_lines(netlist_text, div_text):
    """Copies of the gates that ck drives: drill_div's cell on ck (from blocks/drill_div.spice) and drill_clkbuf."""
    _, dlines = subckt_lines(div_text, "drill_div")
    first = [parse_element(ln) for ln in dlines if ln.split()[0].upper().startswith("X")]
    on_ck = [e for e in first if "ck" in e[1]]
    if len(on_ck) != 1:
        raise NoiseError(f"drill_div: {len(on_ck)} elements on ck, one expected")
    name, nodes, model, _ = on_ck[0]
    cports, _ = subckt_lines(netlist_text, model)
    port = cports[nodes.index("ck")]
    out = gated_copies(netlist_text, model, port, "Xckl_div_", lambda n: "ck" if n == port else n)
    bports, _ = subckt_lines(netlist_text, "drill_clkbuf")
    out += gated_copies(netlist_text, "drill_clkbuf", bports[0], "Xckl_buf_", lambda n: "ck" if n == bports[0] else n)
    for ln in out:
        if not set(ln.split()[1:5]) <= {"ck", "vdd", "vss"}:
            raise NoiseError(f"a ck load copy lands off ck and the rails: {ln!r}")
    return out


# ================================================================ decks

def bits(value, count=4):
    return [(value >> k) & 1 for k in range(count)]


def common_head(c, title, extra_includes=()):
    inc = [f".include {c['header']}", f".include {c['netlist']}", f".include {c['dir'] / 'noise_cells.spice'}"]
    inc += [f".include {p}" for p in extra_includes]
    return [f"* {title} (DRILL noise budget, corner {c['name']}; {benchlib.netlist_source()})", *inc]


def ring_deck(c, op, kicks, tstop_ns, data, save):
    """The ring's transient: drill_vco loaded as in the loop at the channel-30 point (module docstring)."""
    band = op["band"]
    ties = [f"Xtie_b{k} vss vss vdd vdd b{k}_hi b{k}_lo {TIE_CELL}" for k in range(4)]
    bnodes = " ".join(f"b{k}_{'hi' if bit else 'lo'}" for k, bit in enumerate(bits(band)))
    lines = common_head(c, f"ring at channel {CHANNEL}: band {band}, vctrl {op['vctrl']:.5f} V") + [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Xtie vss vss vdd vdd tiehi tielo {TIE_CELL}",
        *ties,
        f"Xvco vctrl {bnodes} osc ck vtrip vdd vss drill_vco",
        "* the sampler tracking (smp held low by a kit inverter), the pump's input on vsam, the filter on vctrl",
        f"Xismp tiehi vss vss vdd vdd smp {INV}",
        "Xsam osc smp vsam vdd vss drill_sampler",
        "Xbias tiehi nbias pbias vmid vdd vss drill_bias",
        "Xpump vsam vtrip tielo tiehi nbias vctrl vdd vss drill_pump",
        "Xlpf vctrl vmid tielo tielo vdd vss drill_lpf",
        "* drill_lockdet is left out: it hangs on vsam, which the sampler's open transfer switch keeps off osc while",
        "* it tracks, and on vtrip with two gates against the replica's 2 pF (as in benches/gains.py's ring runs)",
        "* wires between blocks (as drill_core adds them)",
        "Cw_vsam vsam vss 1f", "Cw_vtrip vtrip vss 1f", "Cw_vctrl vctrl vss 1f", "Cw_osc osc vss 2f",
        "Cw_ck ck vss 2f", "Cw_smp smp vss 4f", "Cw_nbias nbias vss 3f",
        "* ck's load: the gates that ck drives in drill_div's first cell and in drill_clkbuf",
        *op["ck_load"],
    ]
    if kicks:
        lines.append("* charge kicks: ideal current pulses into one node each (probes of the ring's ISF)")
        for i, (node, tk, q) in enumerate(kicks):
            ip = q / (KICK_RISE_PS * 1e-12)
            lines.append(f"Ik{i} 0 {node} pwl(0 0 {tk:.6e} 0 {tk + KICK_RISE_PS * 1e-12:.6e} {ip:.6e} "
                         f"{tk + 2 * KICK_RISE_PS * 1e-12:.6e} 0)")
    lines += [
        f".ic v(vctrl)={op['vctrl']:.6f} v(xlpf.vc1)={op['vctrl']:.6f} v(osc)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option method=trap klu",
        f"tran 1p {tstop_ns:.4f}n 0 {STEP_PS}p",
        f"wrdata {data} {' '.join(save)}",
        "echo noise_ring_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def copy_line(dev, rename, prefix):
    name, nodes, model, params = dev
    return f"{prefix}{name} {' '.join(rename(n) for n in nodes)} {model} {' '.join(params)}"


def noise_deck(c, op, vco_lines, bias, raw_prefix):
    """The .noise deck: stage-0 devices at the cycle's bias points, the V-I chain's Norton currents, the pump, and
    the sampler's vsam. Returns (deck text, list of (what, raw file))."""
    L = common_head(c, f"device noise at channel {CHANNEL}") + ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
                                                                  "Vnin nin 0 dc 0 ac 1",
                                                                  f"Xtie vss vss vdd vdd tiehi tielo {TIE_CELL}"]
    # --- stage 0 copies: every terminal that is not a rail on its own source, the drain through a sense source;
    #     the senses' currents summed by chained current-controlled sources (the components name the device)
    prev = "0"
    for k, name in enumerate(STAGE0):
        nm, nodes, model, params = device(vco_lines, name)
        if len(nodes) != 4:
            raise NoiseError(f"drill_vco {name}: {len(nodes)} nodes, a FET expected")
        term = []
        for t, n in zip("dgsb", nodes):
            held = f"s0{k}_{t}"
            if t == "d":
                value = bias["stage0"][0][n] if n not in RAILS else (c["vdd"] if n == "vdd" else 0.0)
                L.append(f"V{held} {held}x 0 {value:.6f}")
                L.append(f"Vsen0{k} {held}x {held} 0")
                term.append(held)
            elif n in RAILS:
                term.append(n)
            else:
                L.append(f"V{held} {held} 0 {bias['stage0'][0][n]:.6f}")
                term.append(held)
        L.append(f"X0{k}{nm} {' '.join(term)} {model} {' '.join(params)}")
        L.append(f"Hs0{k} hs0{k} {prev} Vsen0{k} 1")
        prev = f"hs0{k}"
    L.append(f"Rring_out {prev} 0 1g")
    ring_out = prev
    # --- V-I chain, pd and nd held at their means through sense sources
    ren = {"pd": "vi_pd", "nd": "vi_nd", "vctrl": "vi_vctrl", "vdd": "vdd", "vss": "vss"}
    for name in VI_PD + VI_ND:
        dev = device(vco_lines, name)
        L.append(copy_line(dev, lambda n: ren.get(n, "vi_" + n), "Xv"))
    L += [f"Vvi_vctrl vi_vctrl 0 {op['vctrl']:.6f}",
          f"Vhpd vi_pdx 0 {bias['pd']:.6f}", "Vsenpd vi_pdx vi_pd 0", "Hpd hpd 0 Vsenpd 1", "Rhpd hpd 0 1g",
          f"Vhnd vi_ndx 0 {bias['nd']:.6f}", "Vsennd vi_ndx vi_nd 0", "Hnd hnd 0 Vsennd 1", "Rhnd hnd 0 1g"]
    # --- the pump on at the lock point, its bias and a vtrip chain copy
    ren2 = {"vctrl": "pv_vctrl", "vtrip": "pv_vtrip", "vdd": "vdd", "vss": "vss"}
    for name in VI_PD + VI_ND + REPLICA:
        dev = device(vco_lines, name)
        L.append(copy_line(dev, lambda n: ren2.get(n, "pv_" + n), "Xp"))
    L += [f"Vpv_vctrl pv_vctrl 0 {op['vctrl']:.6f}",
          "Xbias tiehi nbias pbias vmid vdd vss drill_bias",
          "Cw_nbias nbias vss 3f",
          f"Vpsam psam 0 {bias['vtrip']:.6f}",
          "Xpump psam pv_vtrip tiehi tiehi nbias pvout vdd vss drill_pump",
          f"Vpout pvoutx 0 {op['vctrl']:.6f}", "Vsenp pvoutx pvout 0", "Hp hp 0 Vsenp 1", "Rhp hp 0 1g",
          # --- the sampler tracking, a pump input on its vsam
          f"Vsosc sosc 0 {bias['vtrip']:.6f}",
          f"Xsinv tiehi vss vss vdd vdd ssmp {INV}",
          "Xsam sosc ssmp svsam vdd vss drill_sampler",
          "Cw_svsam svsam vss 1f",
          "Xpump2 svsam pv_vtrip tielo tiehi nbias spout vdd vss drill_pump",
          f"Vspout spout 0 {op['vctrl']:.6f}"]
    f0, f1, per = NOISE_FREQ
    runs = []
    ctl = [".control", "set num_threads=1", "set filetype=ascii"]
    nplot = 0

    def analysis(out, what, lo=f0, hi=f1, pts=per):
        nonlocal nplot
        ctl.append(f"noise v({out}) Vnin dec {pts} {lo:g} {hi:g} 1")
        nplot += 2
        raw = f"{raw_prefix}_{what}.raw"
        ctl.append(f"setplot noise{nplot - 1}")
        ctl.append(f"write {raw}")
        runs.append((what, raw))

    for j, pt in enumerate(bias["stage0"]):
        if j:
            for k, name in enumerate(STAGE0):
                _, nodes, _, _ = device(vco_lines, name)
                for t, n in zip("dgsb", nodes):
                    if n not in RAILS:
                        ctl.append(f"alter Vs0{k}_{t} dc = {pt[n]:.6f}")
        analysis(ring_out, f"stage0_{j:02d}")
    analysis("hpd", "vi_pd")
    analysis("hnd", "vi_nd")
    analysis("hp", "pump")
    analysis("xsam.a", "ktc", 1, 1e12, 10)
    ctl += ["echo noise_deck_done = 1", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n", runs


def power_deck(c, op, data):
    """drill_core at the channel-30 preset, the sub-sampling loop running (module docstring, run 3)."""
    codes = ({f"band{k}": b for k, b in enumerate(bits(op["band"]))}
             | {f"trim{k}": b for k, b in enumerate(bits(op["trim"]))}
             | {f"nsel{k}": b for k, b in enumerate(bits(CHANNEL - 16))}
             | {"fll_en": 0, "ss_en": 1, "clk_en": 1, "vc_mid": 0, "en": 1, "gear": 0, "fine": 0})
    ties = [f"Xtie_{n} vss vss vlog vlog {n}_hi {n}_lo {TIE_CELL}" for n in codes]
    order = [*(f"band{k}" for k in range(4)), *(f"trim{k}" for k in range(4)), *(f"nsel{k}" for k in range(4)),
             "fll_en", "ss_en", "clk_en", "vc_mid", "en", "gear", "fine"]
    ports = ("ref_in clk_out ref_clk div_out up dn " + " ".join(f"{n}_{'hi' if codes[n] else 'lo'}" for n in order)
             + " win_hi win_lo vctrl vdd vss")
    stop = POWER_WINDOW_NS[1]
    lines = common_head(c, f"power: drill_core at the channel-{CHANNEL} preset",
                        [benchlib.ROOT / "blocks/drill_div.spice", benchlib.ROOT / "blocks/drill_core.spice"]) + [
        "* DRILL's supply (measured); the tie cells, the tile load and the logic's inputs draw from vlog",
        "Vdd vdd 0 {vdd}", "Vlog vlog 0 {vdd}", "Vss vss 0 0",
        f"Vref refsrc 0 pulse(0 {{vdd}} {REF_DELAY_NS}n 0.5n 0.5n 12n 25n)", "Rref refsrc ref_in 50",
        *ties,
        f"Xcore {ports} drill_core",
        f"Xtile clk_out vss vss vlog vlog tile_clk {TILE_LOAD}", "Ctile clk_out 0 200f",
        f"Xlref ref_clk vss vss vlog vlog lref {REF_LOAD}", "Clref ref_clk 0 20f",
        f"Xldiv div_out vss vss vlog vlog ldiv {INV}", f"Xlup up vss vss vlog vlog lup {INV}",
        f"Xldn dn vss vss vlog vlog ldn {INV}", f"Xlwh win_hi vss vss vlog vlog lwh {INV}",
        f"Xlwl win_lo vss vss vlog vlog lwl {INV}",
        f".ic v(vctrl)={op['vctrl']:.6f} v(xcore.xlpf.vc1)={op['vctrl']:.6f} v(xcore.osc)=0 "
        f"{benchlib.pfd_idle_ic('xcore', c['vdd'])} {benchlib.lockdet_rest_ic('xcore', c['vdd'])}",
        ".control", "set num_threads=1", "set wr_singlescale", "option method=trap klu",
        f"tran 1p {stop:.3f}n 0 {POWER_STEP_PS}p",
        f"wrdata {data} i(vdd) v(xcore.osc)",
        "echo noise_power_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ================================================================ the runs

def read_wave(path, names):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no waveform {path}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise NoiseError(f"{path}: garbled waveform ({e})") from None
    if d.shape[1] != len(names) + 1 or d.shape[0] < 100:
        raise NoiseError(f"{path}: {d.shape[0]} rows of {d.shape[1]} columns, {len(names) + 1} columns expected")
    if np.any(np.diff(d[:, 0]) <= 0) or not np.all(np.isfinite(d)):
        raise NoiseError(f"{path}: time does not rise or a value is not finite")
    return {"time": d[:, 0]} | {n: d[:, j + 1] for j, n in enumerate(names)}


def run_deck(folder, name, text, done_tag):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    t0 = time.time()
    log = benchlib.run_ngspice(deck, folder / f"{name}.log")
    if f"{done_tag} = 1" not in log:
        raise NoiseError(f"ngspice did not reach the end of {deck}")
    print(f"note: noise run {name}: {time.time() - t0:.0f} s", flush=True)
    return log


def operating_point(params, choices, c):
    if abs(params["temp_c"] - c["temp"]) > 0.5 or abs(params["vdd_v"] - c["vdd"]) > 1e-3:
        raise NoiseError(f"the parameter file is of {params['temp_c']} C, {params['vdd_v']} V, the corner of "
                         f"{c['temp']} C, {c['vdd']} V")
    band, trim = choices[CHANNEL]
    loop, vc = loop_linear.channel_loop(params, CHANNEL, band, trim)
    return {"band": band, "trim": trim, "vctrl": vc, "loop": loop, "f0": CHANNEL * params["f_ref_hz"]}


def kick_schedule(t_anchor, period):
    """[(node key, time, charge, settle periods)] from KICK_PLAN, starting one period after t_anchor. Each node's
    group starts one period after the last kick's spacing of the group before it: a group's last kick lies
    late in its period and the next group's first early in its own, so that without that period the two would be
    spacing - 1 periods apart, and a kick settling over a whole period (the ring nodes') might leave no crossing
    of the six sequences between it and the next kick."""
    out = []
    n_per = 1.0
    for g, (node, count, spacing, settle) in enumerate(KICK_PLAN):
        if g:
            n_per += 1.0
        for j in range(count):
            x = (j + 0.5) / count
            out.append((node, t_anchor + (n_per + x) * period, KICK_Q[node], settle))
            n_per += spacing
    return out, n_per


def ring_runs(c, folder, op, vco_lines):
    node_name = {"osc": "osc", "sp0": "xvco.sp0", "sn0": "xvco.sn0", "pd": "xvco.pd", "nd": "xvco.nd"}
    # every node of the stage-0 devices is saved (the bias points), and the crossing nodes
    stage_nodes = sorted({n for name in STAGE0 for n in device(vco_lines, name)[1]} - {"vdd", "vss"})
    ring_nodes = {m for name in ["XMIN0", "XMIN1", "XMIN2"] for m in device(vco_lines, name)[1]}
    if not {"osc", "r2", "r3"} <= ring_nodes:
        raise NoiseError(f"drill_vco: the inverters' nodes {sorted(ring_nodes)} lack osc, r2 or r3")
    save_nodes = sorted(set(stage_nodes) | {"osc", "r2", "r3", "pd", "nd", "vtrip"})
    vec = [f"v({n})" if n in ("osc", "vtrip") else f"v(xvco.{n})" for n in save_nodes]
    pilot_ns = PILOT_FROM_NS + PILOT_PERIODS * PILOT_SLOW / op["f0"] * 1e9
    run_deck(folder, "ring_pilot", ring_deck(c, op, [], pilot_ns, "ring_pilot.dat", vec), "noise_ring_done")
    w = read_wave(folder / "ring_pilot.dat", save_nodes)
    t = w["time"]
    half = c["vdd"] / 2
    falls = crossings(t, w["osc"], half, "fall")
    falls = falls[falls > PILOT_FROM_NS * 1e-9]
    if len(falls) < 4:
        raise NoiseError(f"the ring did not run in the pilot: {len(falls)} falling crossings after {PILOT_FROM_NS} ns")
    periods = np.diff(falls)
    period = float(np.mean(periods[-3:]))
    if np.ptp(periods[-3:]) > 2e-3 * period:
        raise NoiseError(f"the ring has not settled by {pilot_ns:.1f} ns: periods {periods[-3:] * 1e12} ps")
    f_ring = 1 / period
    print(f"note: ring at vctrl {op['vctrl']:.5f} V, band {op['band']}: {f_ring / 1e6:.2f} MHz in this deck "
          f"(the loop's channel: {op['f0'] / 1e6:.0f} MHz)", flush=True)
    # bias points: BIAS_PHASES over the pilot's last whole period after a falling crossing of osc
    t_f = falls[-2]
    tb = t_f + np.arange(BIAS_PHASES) / BIAS_PHASES * period
    bias_pts = [{n: float(np.interp(tt, t, w[n])) for n in save_nodes} | {"vdd": c["vdd"], "vss": 0.0} for tt in tb]
    last = (t >= t_f) & (t <= t_f + period)
    bias = {"stage0": bias_pts, "pd": float(np.mean(w["pd"][last])), "nd": float(np.mean(w["nd"][last])),
            "vtrip": float(np.mean(w["vtrip"][last])), "period": period}
    # the kicked run
    anchor = falls[-1] + max(0, math.ceil((KICK_FROM_NS * 1e-9 - falls[-1]) / period)) * period
    sched, nper = kick_schedule(anchor, period)
    kicks = [(node_name[k], tk, q) for k, tk, q, _ in sched]
    tstop = (anchor + (nper + 2) * period) * 1e9
    cross_vec = ["v(osc)", "v(xvco.r2)", "v(xvco.r3)"]
    run_deck(folder, "ring_kicked", ring_deck(c, op, kicks, tstop, "ring_kicked.dat", cross_vec), "noise_ring_done")
    wk = read_wave(folder / "ring_kicked.dat", ["osc", "r2", "r3"])
    seqs = [crossings(wk["time"], wk[n], half, e) for n in ("osc", "r2", "r3") for e in ("fall", "rise")]
    t_k = np.array([s[1] for s in sched])
    T, dt, offsets, resid = fit_kicks(seqs, t_k, [s[3] for s in sched], period, FIT_FROM_NS * 1e-9)
    if resid > FIT_RESIDUAL_MAX:
        raise NoiseError(f"the kick fit's crossings scatter by {resid * 1e15:.0f} fs rms (at most "
                         f"{FIT_RESIDUAL_MAX * 1e15:.0f} fs): the ISF is void")
    # unperturbed falling crossing of osc before the first kick: sequence 0's offset
    x = kick_phases(t_k, dt, offsets[0], T)
    h = isf_from_steps(dt, [s[2] for s in sched], T)
    isf = {}
    for key in KICK_Q:
        sel = [i for i, s in enumerate(sched) if s[0] == key]
        isf[key] = (x[sel], h[sel])
    print(f"note: ISF from {len(sched)} kicks in one transient: period {T * 1e12:.2f} ps, fit residual "
          f"{resid * 1e15:.0f} fs rms; mean |h| osc {np.mean(np.abs(isf['osc'][1])):.3g}, sp0 "
          f"{np.mean(np.abs(isf['sp0'][1])):.3g}, sn0 {np.mean(np.abs(isf['sn0'][1])):.3g} rad/C; h pd "
          f"{np.mean(isf['pd'][1]):.3g}, nd {np.mean(isf['nd'][1]):.3g} rad/C", flush=True)
    with open(folder / "isf.csv", "w") as fh:
        fh.write("node,phase,h_rad_per_c,charge_c,dt_s\n")
        for i, s in enumerate(sched):
            fh.write(f"{s[0]},{x[i]:.6f},{h[i]:.6e},{s[2]:.3e},{dt[i]:.6e}\n")
    return isf, bias, T


def node_h(isf, node, x):
    """h of a ring node at phases x (0 for a rail); fails for a node without kicks."""
    if node in ("vdd", "vss"):
        return np.zeros_like(x)
    if node not in isf:
        raise NoiseError(f"no ISF for node {node}")
    return periodic_interp(*isf[node], x)


def device_terms(f_out, raws, isf, vco_lines, period):
    """S_phi of the free-running ring on f_out from the noise runs and the ISF; also its parts."""
    xb = np.arange(BIAS_PHASES) / BIAS_PHASES
    parts = {}
    per_dev = {name: ([], []) for name in STAGE0}
    for j in range(BIAS_PHASES):
        f, comps = noise_components(read_raw_ascii(raws[f"stage0_{j:02d}"]))
        for k, name in enumerate(STAGE0):
            tag = f"x0{k}{name.lower()}"
            key = [d for d in comps if tag in d.split(".")]
            if len(key) != 1:
                raise NoiseError(f"bias point {j}: device {name}'s noise found {len(key)} times in {sorted(comps)}")
            w, fl = comps[key[0]]
            per_dev[name][0].append(np.median(w))
            per_dev[name][1].append(loglog_interp(f, fl, f_out))
    total = np.zeros_like(f_out)
    for name in STAGE0:
        _, nodes, _, _ = device(vco_lines, name)
        d, s = nodes[0], nodes[2]
        h_eff = node_h(isf, s, xb) - node_h(isf, d, xb)
        sw = np.array(per_dev[name][0])
        sfl = np.array(per_dev[name][1])
        part = 3 * cyclo_sphi(h_eff, sw, sfl, f_out)
        parts[f"ring {name[1:].lower()}"] = part
        total += part
    for what, node in (("vi_pd", "pd"), ("vi_nd", "nd")):
        f, comps = noise_components(read_raw_ascii(raws[what]))
        h = isf[node][1]
        for dev, (w, fl) in comps.items():
            if not (np.any(w > 0) or np.any(fl > 0)):
                continue
            part = (np.mean(h ** 2) * np.median(w) + np.mean(h) ** 2 * loglog_interp(f, fl, f_out)) / (2 * np.pi * f_out) ** 2
            name = dev.split(".")[1].upper().removeprefix("XVX") if "." in dev else dev
            key = f"ring {name.lower()} (into {node})"
            parts[key] = parts.get(key, 0) + part
            total = total + part
    require_noise("the free-running ring", total)
    return total, parts


def pump_current_psd(raw, duty, f_out):
    """The pump's noise current into vctrl at its duty (A^2/Hz) on f_out: D S_w of the pump's own devices' white
    components, D^2 S of everything slow (flicker; bias and vtrip chains)."""
    f, comps = noise_components(raw)
    fast = np.zeros_like(f)
    slow = np.zeros_like(f)
    for dev, (w, fl) in comps.items():
        if ".xpump." in "." + dev + ".":
            fast = fast + w
            slow = slow + fl
        else:
            slow = slow + w + fl
    if not np.any(fast > 0):
        raise NoiseError("the pump's own devices show no noise at its output")
    return duty * loglog_interp(f, fast, f_out) + duty ** 2 * loglog_interp(f, slow, f_out)


def budget(params, choices, c, folder, params_name="the parameter file"):
    """Every run and the estimate; returns (figures, table) and writes noise.csv."""
    t_start = time.time()
    op = operating_point(params, choices, c)
    netlist = Path(c["netlist"]).read_text()
    # the devices as the schematic gives them, by name (an extracted netlist renumbers its devices; its nets keep
    # the schematic's names, so the ring's runs and the bias points below are the netlist's own)
    _, vco_lines = subckt_lines((benchlib.ROOT / "blocks" / "drill_vco.spice").read_text(), "drill_vco")
    op["ck_load"] = ck_load_lines(netlist, (benchlib.ROOT / "blocks/drill_div.spice").read_text())
    (c["dir"] / "noise_cells.spice").write_text(benchlib.kit_cells([TIE_CELL, INV, REF_LOAD, TILE_LOAD], netlist))
    isf, bias, period = ring_runs(c, folder, op, vco_lines)
    text, runs = noise_deck(c, op, vco_lines, bias, "nz")
    run_deck(folder, "noise", text, "noise_deck_done")
    raws = {what: folder / raw for what, raw in runs}
    # power
    run_deck(folder, "power", power_deck(c, op, "power.dat"), "noise_power_done")
    pw = read_wave(folder / "power.dat", ["i_vdd", "osc"])
    m = (pw["time"] >= POWER_WINDOW_NS[0] * 1e-9) & (pw["time"] <= POWER_WINDOW_NS[1] * 1e-9)
    span = (POWER_WINDOW_NS[1] - POWER_WINDOW_NS[0]) * 1e-9
    power = -c["vdd"] * float(np.trapezoid(pw["i_vdd"][m], pw["time"][m])) / span
    if not power > 0:
        raise NoiseError(f"the power run gives {power} W")
    # the spectra
    loop, f0, f_ref = op["loop"], op["f0"], params["f_ref_hz"]
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 601)
    f_all = np.unique(np.concatenate([f] + [np.abs(f + n * f_ref) for n in range(-ALIASES, ALIASES + 1) if n]))
    ring_all, ring_parts = device_terms(f_all, raws, isf, vco_lines, period)
    ring_free = np.interp(f, f_all, ring_all)
    h = loop.h(f)
    h2, e2 = np.abs(h) ** 2, np.abs(1 - h) ** 2
    alias = sum(np.interp(np.abs(f + n * f_ref), f_all, ring_all) for n in range(-ALIASES, ALIASES + 1) if n)
    out = {"ring": e2 * ring_free + h2 * alias}
    out["reference"] = h2 * CHANNEL ** 2 * 2 * 10 ** (reference_l(f) / 10)
    ktc = read_raw_ascii(raws["ktc"])
    fk, sv = ktc["vectors"].get("frequency"), ktc["vectors"].get("onoise_spectrum")
    if fk is None or sv is None:
        raise NoiseError("the kT/C run gave no spectrum of the sampling node")
    sigma_a2 = float(np.trapezoid(fk * sv ** 2, np.log(fk)))
    memory = float(params["sam_memory"])
    sigma_v2 = sigma_a2 * (1 + 1 / (1 - memory))
    sr = abs(params["sr_lock_v_per_s"]) * f0 / params["kpd_cal_f_hz"]
    amp = sr / (2 * np.pi * f0)
    out["sampler kT/C"] = h2 * 2 * sigma_v2 / (amp ** 2 * f_ref)
    duty = params["tau_pul_s"][op["trim"]] * f_ref
    ti2 = np.abs(loop.current_to_phase(f)) ** 2
    out["pump"] = ti2 * pump_current_psd(read_raw_ascii(raws["pump"]), duty, f)
    temp_k = params["temp_c"] + 273.15
    w_rc = 2j * np.pi * f * params["r_ohm"] * params["c1_f"]
    out["filter R"] = ti2 * 4 * K_B * temp_k / params["r_ohm"] * np.abs(w_rc / (1 + w_rc)) ** 2
    for k, v in out.items():
        require_noise(k, v)
    total = sum(out.values())
    sig = {k: jitter_s(f, v, f0) for k, v in out.items()}
    sigma = jitter_s(f, total, f0)
    fom = fom_db(sigma, power)
    # notes
    c_eff = K_B * (c["temp"] + 273.15) / sigma_a2
    l1m = float(l_dbc(np.interp(1e6, f_all, ring_all)))
    for k, v in sorted(ring_parts.items(), key=lambda kv: -float(np.interp(1e6, f_all, kv[1]))):
        print(f"note: free-running ring, {k}: L(1 MHz) = {float(l_dbc(np.interp(1e6, f_all, v))):.1f} dBc/Hz", flush=True)
    print(f"note: free-running ring L(1 MHz) = {l1m:.1f} dBc/Hz (estimate); sampler: sigma_a {math.sqrt(sigma_a2) * 1e3:.3f} mV"
          f" (kT/C of {c_eff * 1e15:.1f} fF on the sampling node), with the transfer {math.sqrt(sigma_v2) * 1e3:.3f} mV"
          f", A = SR / (2 pi f) = {amp:.3f} V; pump duty {duty:.4f}", flush=True)
    for k, v in sig.items():
        print(f"note: jitter from {k}: {v * 1e12:.3f} ps rms (estimate)", flush=True)
    print(f"note: power {power * 1e3:.3f} mW (drill_core at the channel-30 preset, ss_en = 1, supply averaged over "
          f"{POWER_WINDOW_NS[0]:g}..{POWER_WINDOW_NS[1]:g} ns, one reference period)", flush=True)
    print(f"note: jitter_ps and fom_db are estimates from .noise and the impulse sensitivity function through the "
          f"linear loop model (10 kHz..20 MHz at {f0 / 1e6:.0f} MHz), not a measured random jitter; budget run "
          f"{time.time() - t_start:.0f} s", flush=True)
    names = list(out)
    with open(folder / "noise.csv", "w") as fh:
        fh.write(f"# DRILL noise budget (estimate), corner {c['name']}, channel {CHANNEL}, parameters {params_name}: L in "
                 f"dBc/Hz by source at the output and of the free-running ring; jitter {sigma * 1e12:.2f} ps rms\n")
        fh.write("f_hz,ring_free," + ",".join(n.replace(" ", "_").replace("/", "") for n in names) + ",total\n")
        for i in range(len(f)):
            vals = [ring_free[i]] + [out[n][i] for n in names] + [total[i]]
            fh.write(f"{f[i]:.6e}," + ",".join(f"{float(l_dbc(v)):.4f}" for v in vals) + "\n")
    figs = {"jitter_ps": sigma * 1e12, "fom_db": fom}
    return figs, {"power_w": power, "sigma_by_source_s": sig, "ring_parts": ring_parts}


def run(params_path, choices_path, complete=True):
    """The budget in sign-off's environment: figures {'jitter_ps', 'fom_db'}. The files are read first: a garbled or
    incomplete one (a missing sam_memory among them) fails before any run. complete=False: a partial parameter
    file (loop_linear.load_params), which must hold channel 30's trim and the sampler (checked before any run)."""
    params = loop_linear.load_params(params_path, complete)
    choices = loop_linear.load_choices(choices_path)
    c = benchlib.corner()
    folder = c["dir"] / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    c = dict(c)
    c["dir"] = folder
    name = Path(params_path).name           # the run folder's file, named without a machine's path
    if re.search(r"(?im)^#.*\bsynthetic\b", Path(params_path).read_text()):
        name += " (SYNTHETIC parameters, not measured)"
    if not complete:
        operating_point(params, choices, c)      # refuses a trim or sampler not measured, before any run
        if not math.isfinite(params["sr_lock_v_per_s"]):
            raise NoiseError(f"{name}: sr_lock_v_per_s not measured")
    figs, _ = budget(params, choices, c, folder, name)
    return figs


def plot(csv_path, png):
    """The phase noise at the output by source, the total and the free-running ring, from a run's noise.csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    csv_path = Path(csv_path)
    if not csv_path.is_file():
        raise NoiseError(f"no noise table {csv_path}")
    lines = csv_path.read_text().splitlines()
    if len(lines) < 12 or not lines[0].startswith("#"):
        raise NoiseError(f"{csv_path}: a title line, a header and at least 10 rows expected")
    title = lines[0].lstrip("# ")
    head = lines[1].split(",")
    try:
        data = np.array([[float(x) for x in ln.split(",")] for ln in lines[2:]])
    except ValueError:
        raise NoiseError(f"{csv_path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(head) or head[0] != "f_hz" or "total" not in head:
        raise NoiseError(f"{csv_path}: columns {head} do not match the table")
    fig, ax = plt.subplots(figsize=(7.2, 4.8))
    j_tot = head.index("total")
    ax.semilogx(data[:, 0], data[:, j_tot], lw=4, color="0.75", label="total at the output")
    for j, name in enumerate(head[1:], start=1):
        if j == j_tot:
            continue
        if name == "ring_free":
            ax.semilogx(data[:, 0], data[:, j], lw=1.2, ls="--", color="k", label="ring, free running")
        else:
            ax.semilogx(data[:, 0], data[:, j], lw=1.3, label=name.replace("_", " ") + " at the output")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    top = float(np.nanmax(data[:, j_tot]))
    ax.set_ylim(max(-200.0, float(np.nanmin(data[:, 1:])) - 5), top + 30)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    words, rows, row = title.split(), [], ""
    for w in words + (f"(estimate from simulated sensitivities and device noise on {benchlib.netlist_source()}; "
                      f"bench model, {benchlib.run_label(Path(csv_path).parent.parent)})").split():
        if len(row) + len(w) > 95:
            rows.append(row)
            row = ""
        row = (row + " " + w).strip()
    rows.append(row)
    ax.set_title("\n".join(rows), fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params", nargs="?")
    ap.add_argument("choices", nargs="?")
    ap.add_argument("--plot", nargs=2, metavar=("NOISE_CSV", "PNG"))
    ap.add_argument("--partial", action="store_true", help="a partial parameter file (model/PARAMS.md)")
    a = ap.parse_args(argv)
    try:
        if a.plot:
            plot(*a.plot)
            return 0
        if not (a.params and a.choices):
            raise NoiseError("give PARAMS and CHOICES (or --plot NOISE_CSV PNG)")
        figs = run(a.params, a.choices, complete=not a.partial)
    except (NoiseError, loop_linear.ModelError, benchlib.BenchError) as e:
        print(f"noise budget failed: {e}", file=sys.stderr, flush=True)
        return 1
    for k, v in figs.items():
        benchlib.say(k, v)
    return 0


if __name__ == "__main__":
    sys.exit(main())
