"""Tests of the real-number model model/drill_core_model.sv (Icarus, `iverilog -g2012`) and of its step runner.

The model runs on a synthetic parameter file written here (the keys of DRILL model parameters, with values of
the size the block benches give at the typical corner), and on small test benches in tests/cases/model_tb_*.sv.
Every known answer below is computed in Python from the same parameters, independently of the model's code:
the ring's table, the filter's differential equations (integrated here by Runge-Kutta), the 3-state PFD with
its dead zone, the divider's modulus, the loop's linear sampled recursion and the closed-loop poles of
L(s) = beta Z(s) 2 pi K_vco / s (DRILL architecture and block contract, loop gain).
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "drill_core_model.sv"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import run_step  # noqa: E402

F_REF = 40e6
PFD_WMIN = 0.1e-9  # the narrowest PFD pulse of the synthetic file (pfd_wmin_s)
PFD_STRETCH = 1.46e-9  # the model's least width of drill_pfd's stretched pulses for the logic (PFD_STRETCH_S)
GRID = [round(0.4 + 0.1 * i, 10) for i in range(11)]
# band 13 at the typical corner: flat below about 0.65 V, about 1200 MHz near 1.01 V with about 1077 MHz/V
F13 = [749e6, 750e6, 753e6, 790e6, 905e6, 1060e6, 1189.2e6, 1296.9e6, 1365e6, 1405e6, 1428e6]
C_P = 4.4  # the band bank's fixed capacitance in units of C_u: f ~ 1 / (C_p + (15 - code) C_u)
M_WAVE = 64


def wave_table(m=M_WAVE, f=1200e6, sr_f=2.85e9, sr_r=6.8e9, lo=-0.83, hi=0.97):
    """vsam - vtrip against the phase after the locking (falling) crossing: two tanh edges a half period apart."""
    period = 1 / f
    out = []
    for k in range(m):
        t = k * period / m
        tr = 0.5 * period
        if t < tr:
            v = lo * min(math.tanh(t / (-lo / sr_f)), math.tanh((tr - t) / (-lo / sr_r)))
        else:
            v = hi * min(math.tanh((t - tr) / (hi / sr_r)), math.tanh((period - t) / (hi / sr_f)))
        out.append(v + 0.0)
    return out


def synthetic_params(**change):
    """The keys of DRILL model parameters with typical-corner values (synthetic: a test input, no measurement)."""
    tau = [0.5e-9 + 0.25e-9 * c for c in range(16)]
    gm, isat = 11e-6, 2.7e-6
    p = {
        "corner": "tt", "source": "schematic", "vdd_v": 1.8, "temp_c": 27, "f_ref_hz": F_REF,
        "bias_settle_s": 1.5e-6, "vmid_v": 0.9, "preset_tau_s": 1.2e-7,
        "r_ohm": 10e3, "c1_f": 40e-12, "c2_f": 2.06e-12, "leak_a": -2e-12,
        "vctrl_grid_v": GRID,
        **{f"fvco_hz_b{b:02d}": [f * (C_P + 2) / (C_P + 15 - b) for f in F13] for b in range(16)},
        "kpd_cal_f_hz": 1200e6, "sr_lock_v_per_s": -2.85e9, "wave_v": wave_table(),
        "tau_pul_s": tau, "pul_start_s": 0.65e-9,
        "kpd_c_per_s": [gm * 2.85e9 * t for t in tau], "q0_c": [gm * 0.005 * t for t in tau],
        "qsat_pos_c": [isat * t for t in tau], "qsat_neg_c": [-isat * t for t in tau],
        "icp_up_a": 20e-6, "icp_dn_a": -20e-6, "pfd_dz_up_s": 1.42e-9, "pfd_dz_dn_s": 1.52e-9, "pfd_slope": 1.0,
        "div_delay_s": 0.4e-9, "ref_to_smp_s": 0.35e-9, "ref_to_clk_s": 0.45e-9, "sam_memory": 0.0,
        "r_gear_ohm": 2.6e3, "gear_step_v": 0.0, "icp_gear_up_a": 80e-6, "icp_gear_dn_a": -80e-6,
        "icp_fine_up_a": 5e-6, "icp_fine_dn_a": -5e-6, "pfd_wmin_s": PFD_WMIN, "aperture_s": 0.0,
        "win_hi_v": 0.06, "win_lo_v": -0.06, "win_strobe_s": 12.6e-9, "win_blind_samples": 0,
    }
    p.update(change)
    return p


def write_params(path, p, *, raw_lines=()):
    lines = ["# synthetic parameters of tests/test_model_sv.py (no measurement)"]
    for key, value in p.items():
        if isinstance(value, str):
            lines.append(f"{key} {value}")
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} {len(value)} " + " ".join(f"{x:.9g}" for x in value))
        else:
            lines.append(f"{key} {value:.9g}")
    lines.extend(raw_lines)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def f_table(p, band, v):
    return float(np.interp(v, p["vctrl_grid_v"], p[f"fvco_hz_b{band:02d}"]))


@pytest.fixture(scope="session")
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the model's tests can't run")
    return True


@pytest.fixture(scope="session")
def build(tmp_path_factory, icarus):
    """Compiles each test bench with the model once; returns name -> vvp file."""
    folder = tmp_path_factory.mktemp("model_build")
    out = {}
    for name in ("open", "filter", "pfd", "fll", "assert", "div", "gear", "window"):
        vvp = folder / f"{name}.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(CASES / f"model_tb_{name}.sv"), str(MODEL)],
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
        out[name] = vvp
    return out


def vvp(vvp_file, params, *args, cwd, expect_ok=True):
    done = subprocess.run(["vvp", "-n", str(vvp_file), f"+params={params}", *args], capture_output=True, text=True,
                          timeout=300, cwd=cwd)
    log = done.stdout + done.stderr
    if expect_ok:
        assert done.returncode == 0 and "FATAL" not in log, log
    return done.returncode, log


def lines(log, tag):
    return [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [tag]]


def fails(log):
    got = lines(log, "fails")
    assert got, log
    return int(got[-1][0])


# ------------------------------------------------------------------------------------------------- ring and divider

@pytest.mark.parametrize("band,vmid,nsel", [(13, 0.9, 14), (13, 1.0123, 14), (0, 0.9, 0), (15, 1.37, 15),
                                            (7, 0.3, 3), (9, 1.55, 9)])
def test_open_loop_frequency_equals_table(build, tmp_path, band, vmid, nsel):
    """The ring's frequency, counted through the divider (N = 16 + nsel), is the table's, interpolated between
    grid points and held outside the grid."""
    p = synthetic_params(vmid_v=vmid, leak_a=0.0)
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["open"], params, f"+band={band}", f"+nsel={nsel}", cwd=tmp_path)
    expect = f_table(p, band, vmid)
    assert float(lines(log, "vctrl")[0][0]) == pytest.approx(vmid, abs=1e-9)
    assert float(lines(log, "fvco")[0][0]) == pytest.approx(expect, rel=1e-9)
    edges = np.array([float(x[0]) for x in lines(log, "div")])
    assert edges.size == 40
    periods = np.diff(edges)
    counted = (16 + nsel) / periods
    assert np.max(np.abs(counted / expect - 1)) < 1e-6, (counted.min(), counted.max(), expect)
    assert fails(log) == 0


def test_open_loop_band_order(build, tmp_path):
    """A higher band is faster, by the bank's law (catches a reversed band code)."""
    p = synthetic_params(leak_a=0.0)
    params = write_params(tmp_path / "p.txt", p)
    f = {}
    for band in (3, 12):
        _, log = vvp(build["open"], params, f"+band={band}", "+nsel=0", "+ndiv=3", cwd=tmp_path)
        f[band] = float(lines(log, "fvco")[0][0])
    assert f[12] / f[3] == pytest.approx((C_P + 15 - 3) / (C_P + 15 - 12), rel=1e-9)


@pytest.mark.parametrize("n1,n2", [(14, 0), (0, 15), (5, 9)])
def test_divider_modulus_and_change(build, tmp_path, n1, n2):
    """div_out's period is (16 + nsel) ring periods; a new nsel counts from the period that starts at the next
    rising div_out edge, the period in which it came keeping the old modulus."""
    p = synthetic_params(leak_a=0.0)
    params = write_params(tmp_path / "p.txt", p)
    f = 1.1e9
    _, log = vvp(build["div"], params, f"+f_hz={f}", f"+n1={n1}", f"+n2={n2}", "+t_change=201.3", cwd=tmp_path)
    t_change = float(lines(log, "change")[0][0])
    edges = np.array([float(x[0]) for x in lines(log, "div")])
    periods = np.diff(edges) * f
    ends = edges[1:]
    before = periods[ends <= t_change]
    n_old = 16 + n1
    n_new = 16 + n2
    assert before.size >= 3 and np.allclose(before, n_old, atol=1e-6), before
    first_after = np.flatnonzero(ends > t_change)[0]
    assert periods[first_after] == pytest.approx(n_old, abs=1e-6)     # the period the change fell in
    assert np.allclose(periods[first_after + 1:], n_new, atol=1e-6), periods[first_after:]


def test_clock_gate_whole_pulses(build, tmp_path):
    """clk_out: no edge while clk_en = 0; from the third falling ck edge after clk_en rises, one whole pulse a
    ring period (high for half a period, as ck is low); after clk_en falls, whole pulses stop within three."""
    p = synthetic_params(leak_a=0.0)
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["open"], params, "+band=13", "+nsel=14", "+t_log=3000", "+ndiv=2",
                 "+clk_on=2500.01", "+clk_off=2700.3", cwd=tmp_path)
    f = f_table(p, 13, 0.9)
    on = float(lines(log, "clk_en_rise")[0][0])
    off = float(lines(log, "clk_en_fall")[0][0])
    ev = [(int(a), float(b)) for a, b in lines(log, "clk")]
    rises = np.array([t for v, t in ev if v == 1])
    falls = np.array([t for v, t in ev if v == 0])
    assert rises.size and rises[0] > on
    assert 2.0 / f < rises[0] - on <= 3.0 / f + 1e-12
    assert 0.0 < rises[-1] - off <= 3.0 / f + 1e-12
    assert rises.size == falls.size
    widths = falls - rises
    assert np.allclose(widths, 0.5 / f, atol=5e-12), (widths.min(), widths.max())
    count = rises.size
    expect = (off - on) * f
    assert abs(count - expect) <= 2, (count, expect)


# ------------------------------------------------------------------------------------------------- filter

def rk4(deriv, y0, t_end, steps):
    y = np.array(y0, dtype=float)
    h = t_end / steps
    for _ in range(steps):
        k1 = deriv(y)
        k2 = deriv(y + 0.5 * h * k1)
        k3 = deriv(y + 0.5 * h * k2)
        k4 = deriv(y + h * k3)
        y = y + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return y


def test_filter_step_and_preset(build, tmp_path):
    """A constant current into vctrl (the FLL pump's dn, held on) and then the preset's relaxation onto vmid
    follow the two-capacitor RC's equations, C2 dv/dt = I - (v - v1)/R, C1 dv1/dt = (v - v1)/R (with the preset,
    C/preset_tau to vmid on each node), integrated here by Runge-Kutta."""
    p = synthetic_params()
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["filter"], params, cwd=tmp_path)
    pts = np.array([[float(x) for x in row] for row in lines(log, "pt")])
    t, v, v1, dn = pts[:, 0], pts[:, 1], pts[:, 2], pts[:, 3]
    r, c1, c2, tau_p, vm = p["r_ohm"], p["c1_f"], p["c2_f"], p["preset_tau_s"], p["vmid_v"]
    i_step = p["icp_dn_a"] + p["leak_a"]
    assert np.all(dn == 1)
    t0, t1 = 3e-6, 3.3e-6
    before = t < t0 - 1e-12
    assert np.allclose(v[before], vm, atol=1e-7) and np.allclose(v1[before], vm, atol=1e-7)

    def ramp(y):
        return np.array([(i_step - (y[0] - y[1]) / r) / c2, ((y[0] - y[1]) / r) / c1])

    for k in np.flatnonzero((t > t0) & (t <= t1 + 1e-12)):
        y = rk4(ramp, [vm, vm], t[k] - t0, 4000)
        assert v[k] == pytest.approx(y[0], abs=2e-7) and v1[k] == pytest.approx(y[1], abs=2e-7)
    # the current step's known size: about I t / (C1 + C2) after several R C1 C2 / (C1 + C2)
    k = np.flatnonzero(t <= t1 + 1e-12)[-1]
    assert v1[k] - vm == pytest.approx(i_step * (t[k] - t0) / (c1 + c2), rel=0.1)
    assert v[k] < vm - 0.1
    i0 = k

    def relax(y):
        return np.array([(p["leak_a"] - (y[0] - y[1]) / r - c2 / tau_p * (y[0] - vm)) / c2,
                         ((y[0] - y[1]) / r - c1 / tau_p * (y[1] - vm)) / c1])

    for k in np.flatnonzero(t > t1 + 1e-12):
        y = rk4(relax, [v[i0], v1[i0]], t[k] - t[i0], 4000)
        assert v[k] == pytest.approx(y[0], abs=2e-7) and v1[k] == pytest.approx(y[1], abs=2e-7)
    assert fails(log) == 0


def test_gear_and_fine_currents_and_the_gear_switch(build, tmp_path):
    """gear = 1: icp_gear_dn_a into the filter with R = r_gear_ohm; gear's fall: both nodes step by gear_step_v,
    then fine = 1: icp_fine_dn_a with R = r_ohm; fine's fall: icp_dn_a. Each segment follows the two-capacitor
    RC's equations (Runge-Kutta here) from where the one before ended."""
    p = synthetic_params(gear_step_v=0.7e-3, r_gear_ohm=2.9e3, icp_gear_dn_a=-83e-6, icp_fine_dn_a=-4.7e-6)
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["gear"], params, cwd=tmp_path)
    pts = np.array([[float(x) for x in row] for row in lines(log, "pt")])
    t, v, v1, dn = pts[:, 0], pts[:, 1], pts[:, 2], pts[:, 3]
    c1, c2 = p["c1_f"], p["c2_f"]
    assert np.all(dn == 1)
    segs = [(3.0e-6, 3.1e-6, p["icp_gear_dn_a"], p["r_gear_ohm"]), (3.1e-6, 3.4e-6, p["icp_fine_dn_a"], p["r_ohm"]),
            (3.4e-6, 9.9, p["icp_dn_a"], p["r_ohm"])]
    y = np.array([p["vmid_v"], p["vmid_v"]])
    k_prev = np.flatnonzero(t < 3.0e-6 - 1e-12)[-1]
    assert v[k_prev] == pytest.approx(p["vmid_v"], abs=1e-7)
    t_prev = 3.0e-6
    for n, (ta, tb, i_fll, r) in enumerate(segs):
        def deriv(yy, i=i_fll + p["leak_a"], r=r):
            return np.array([(i - (yy[0] - yy[1]) / r) / c2, ((yy[0] - yy[1]) / r) / c1])
        if n == 1:
            y = y + p["gear_step_v"]          # the switch's opening: its charge on both nodes
        for k in np.flatnonzero((t > ta + 1e-12) & (t <= min(tb, t[-1]) + 1e-12)):
            yk = rk4(deriv, y, t[k] - ta, 2000)
            assert v[k] == pytest.approx(yk[0], abs=3e-7) and v1[k] == pytest.approx(yk[1], abs=3e-7), (n, t[k])
        y = rk4(deriv, y, min(tb, t[-1]) - ta, 4000)
    # the segments' slopes differ as their currents: about I / (C1 + C2) once C2's bump has spread
    slope = lambda a, b: (np.interp(b, t, v1) - np.interp(a, t, v1)) / (b - a)
    assert slope(3.05e-6, 3.095e-6) == pytest.approx(p["icp_gear_dn_a"] / (c1 + c2), rel=0.05)
    assert slope(3.2e-6, 3.39e-6) == pytest.approx(p["icp_fine_dn_a"] / (c1 + c2), rel=0.1)
    assert fails(log) == 0


def window_log(build, tmp_path, **change):
    """model_tb_window's run: (params, ss_en's rises, its fall, rows (t, u, hi, lo, ss_en, en), the outputs just after
    en falls, the log)."""
    p = synthetic_params(win_hi_v=0.05, win_lo_v=-0.11, win_strobe_s=12.6e-9, sam_memory=0.3, **change)
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["window"], params, f"+strobe={p['win_strobe_s'] * 1e12:.3f}", cwd=tmp_path)
    rows = [(float(t), float(u), int(hi), int(lo), int(ss), int(e)) for t, u, hi, lo, ss, e in lines(log, "w")]
    return (p, [float(r[0]) for r in lines(log, "rise")], float(lines(log, "fall")[0][0]), rows,
            tuple(int(x) for x in lines(log, "off")[0]), log)


def test_window_bits_follow_the_sample(build, tmp_path):
    """win_hi = (u > win_hi_v) and win_lo = (u < win_lo_v) on each sample, win_strobe_s after the sampling edge,
    while en = 1 whether or not ss_en is (drill_core feeds the detector en), both low once en falls; the thresholds
    asymmetric here so that a swapped pair or sign would show."""
    p, _, _, rows, off, log = window_log(build, tmp_path)
    on = [r for r in rows if r[5] == 1]
    assert len(on) > 150 and any(r[4] == 0 for r in on) and any(r[4] == 1 for r in on)
    for _, u, hi, lo, _, _ in on:
        assert hi == (u > p["win_hi_v"]) and lo == (u < p["win_lo_v"]), (u, hi, lo)
    # every case came up: above, below and in the window, with ss_en low and high
    for ss in (0, 1):
        assert {(hi, lo) for _, _, hi, lo, s, _ in on if s == ss} == {(1, 0), (0, 1), (0, 0)}
    assert off == (0, 0) and all((hi, lo) == (0, 0) for *_, hi, lo, _, e in rows if e == 0)
    assert fails(log) == 0


@pytest.mark.parametrize("blind", [0, 5])
def test_window_start_up_after_a_handover(build, tmp_path, blind):
    """After ss_en rises the first win_blind_samples decisions (the sample at the handover's own edge first: taken
    just before ss_en rises on the same reference edge) are not made: the outputs keep the last decision from
    before (taken while ss_en was low: the detector runs on en), and from the next sample on they follow u."""
    p, rises, fall, rows, _, log = window_log(build, tmp_path, win_blind_samples=blind)

    def decide(u):
        return (int(u > p["win_hi_v"]), int(u < p["win_lo_v"]))
    period = 1 / p["f_ref_hz"]
    changed = 0
    for k, rise in enumerate(rises):
        end = fall if k == 0 else rise + 0.9e-6
        # the samples whose decisions come after this rise (the one at the rising edge first)
        mine = [r for r in rows if r[0] > rise - period / 2 and r[0] + p["win_strobe_s"] < end]
        assert len(mine) > 20 and mine[0][0] < rise
        before = decide([r for r in rows if r[0] + p["win_strobe_s"] < rise][-1][1])
        for j, (t, u, hi, lo, ss, _) in enumerate(mine):
            assert ss == 1
            want = before if j < blind else decide(u)
            assert (hi, lo) == want, (k, j, u, hi, lo, want)
            changed += j < blind and want != decide(u)
    # away from the rises every decision follows its sample
    late = [r for r in rows if r[5] == 1 and all(not (rise - period < r[0] < rise + (blind + 1) * period) for rise in rises)]
    assert all((hi, lo) == decide(u) for _, u, hi, lo, _, _ in late)
    assert changed > 0 or blind == 0          # the held decision differed from the sample's own somewhere
    assert fails(log) == 0


def test_aperture_puts_the_lock_point_on_the_measured_slope(build, tmp_path):
    """With aperture_s the model reads the wave one aperture after the smp edge and adds kpd aperture_s to q0:
    its lock point stays at lateness q0 / kpd, and its gain there is the wave's slope at the effective sample over
    sr_lock (1 where the sample sits near the crossing, as kpd was measured); without the aperture the same q0
    puts the sample 45 ps before the crossing, on another part of the edge (known answers from the wave here)."""
    f = 1200e6
    tau = [0.5e-9 + 0.25e-9 * c for c in range(16)]
    kpd = [11e-6 * 2.85e9 * t for t in tau]
    late = -45e-12                                  # the lock point's lateness q0 / kpd
    sr = -2.85e9

    def edge(th):                                   # the falling edge near its crossing: sr from 15 ps before it
        x = ((th + 0.5) % 1.0 - 0.5) / f            # on, twice as steep before that, held at +-0.8 V
        v = sr * x if x > -15e-12 else sr * -15e-12 + 2 * sr * (x + 15e-12)
        return max(-0.8, min(0.8, v))
    wave = [edge(k / 256) for k in range(256)]

    def slope_at(th):                               # the wave's slope (V/s) at a phase, by its linear pieces
        x = (th % 1.0) * len(wave)
        i = int(math.floor(x))
        return (wave[(i + 1) % len(wave)] - wave[i % len(wave)]) * len(wave) * f

    for ap, effective in ((41e-12, late + 41e-12), (0.0, late)):
        p = synthetic_params(wave_v=wave, aperture_s=ap, kpd_c_per_s=kpd, q0_c=[k * late for k in kpd],
                             qsat_pos_c=[5e-15] * 16, qsat_neg_c=[-5e-15] * 16)
        params = write_params(tmp_path / f"p{ap:g}.txt", p)
        _, log = vvp(build["open"], params, "+band=13", "+nsel=14", "+ndiv=2", cwd=tmp_path)
        gains = {int(r[0]): float(r[1].split("=")[1]) for r in lines(log, "MODELGAIN")}
        assert len(gains) == 16
        want = slope_at(effective * f) / p["sr_lock_v_per_s"]     # both negative: the falling edge
        assert gains[5] == pytest.approx(want, rel=0.03), (ap, gains[5], want)
    # the edge's slope 4 ps before its crossing is the crossing's own; 45 ps before it, twice that
    assert slope_at(-4e-12 * f) / sr == pytest.approx(1.0, rel=0.01)
    assert slope_at(-45e-12 * f) / sr == pytest.approx(2.0, rel=0.01)


# ------------------------------------------------------------------------------------------------- PFD and FLL

def test_pfd_dead_zone_and_slope(build, tmp_path):
    """The FLL pump's pulses: up = w_min + slope (dt - dz_up) after ref_clk when div_out is dt > dz_up late,
    dn = w_min + slope (-dt - dz_dn) when it is early, nothing inside the dead zone: div_out slides past ref_clk
    through a whole reference period."""
    p = synthetic_params(pfd_dz_up_s=1.42e-9, pfd_dz_dn_s=1.87e-9, pfd_slope=1.1, leak_a=0.0)
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["pfd"], params, "+f_hz=1203e6", "+cycles=420", cwd=tmp_path)
    refs = [float(x[0]) for x in lines(log, "ref")]
    divs = [float(x[0]) for x in lines(log, "div")]
    ups = [(int(a), float(b)) for a, b in lines(log, "pup")]
    dns = [(int(a), float(b)) for a, b in lines(log, "pdn")]
    # the ideal 3-state PFD: the first edge of a pair sets its flip-flop, the other edge ends the pair
    edges = sorted([(t, "r") for t in refs] + [(t, "d") for t in divs])
    want_up, want_dn = [], []
    first = None
    for t, kind in edges:
        if first is None:
            first = (t, kind)
        elif kind != first[1]:
            dt = t - first[0]
            if first[1] == "r" and dt > p["pfd_dz_up_s"]:
                want_up.append((first[0] + p["pfd_dz_up_s"], PFD_WMIN + p["pfd_slope"] * (dt - p["pfd_dz_up_s"])))
            if first[1] == "d" and dt > p["pfd_dz_dn_s"]:
                want_dn.append((first[0] + p["pfd_dz_dn_s"], PFD_WMIN + p["pfd_slope"] * (dt - p["pfd_dz_dn_s"])))
            first = None

    def pulses(ev):
        rise = [t for v, t in ev if v == 1]
        fall = [t for v, t in ev if v == 0]
        return [(a, b - a) for a, b in zip(rise, fall)]

    got_up, got_dn = pulses(ups), pulses(dns)
    assert len(want_up) > 50 and len(want_dn) > 50
    assert len(got_up) == len(want_up) and len(got_dn) == len(want_dn)
    for got, want in ((got_up, want_up), (got_dn, want_dn)):
        g, w = np.array(got), np.array(want)
        assert np.allclose(g[:, 0], w[:, 0], atol=3e-15) and np.allclose(g[:, 1], w[:, 1], atol=3e-15)
    # the narrowest pulses that pass sit just beyond each dead zone, none narrower than w_min
    assert PFD_WMIN <= min(w for _, w in got_up) < PFD_WMIN + 0.1e-9
    assert PFD_WMIN <= min(w for _, w in got_dn) < PFD_WMIN + 0.1e-9


def edge_pulses(ev):
    """(rise, width) of each pulse of a logged 0/1 signal (its rises and falls in order)."""
    rise = [t for v, t in ev if v == 1]
    fall = [t for v, t in ev if v == 0]
    assert len(fall) in (len(rise), len(rise) - 1)
    return [(a, b - a) for a, b in zip(rise, fall)]


def stretched(raw, width=PFD_STRETCH):
    """The pulses for the logic from the pump's: each rises with its pump pulse and lasts `width`, or as long as
    the pump pulse if that is longer; for `width` after one falls, a pump pulse that rises waits, and gives its
    pulse at the end of that time if it is still high, else none."""
    out, free = [], -1.0
    for r, w in raw:
        f = r + w
        start = r if r >= free else (free if f > free else None)
        if start is None:
            continue
        end = max(start + width, f)
        out.append((start, end - start))
        free = end + width
    return out


@pytest.mark.parametrize("f_hz, dz, crowded", [(1203e6, (1.42e-9, 1.87e-9), False), (1803e6, (0.2e-9, 0.15e-9), True)])
def test_pfd_stretched_pulses_for_the_logic(build, tmp_path, f_hz, dz, crowded):
    """The ports up and dn carry the stretched pulses: one for each pump pulse, at least PFD_STRETCH wide and as
    long as the pump pulse beyond that, none while the stretcher is shut after a pulse. At 1203 MHz (N = 30) the
    pulses are a reference period apart; at 1803 MHz div_out comes three times in two reference periods with a
    dead zone of the circuit's size, so that a dn pulse can begin soon after the last one ended, in the shut
    time: its pulse for the logic comes at the end of that time. (A pump pulse of one side ends with a reference
    edge (dn) or a divider edge (up), so none can end inside the shut time that follows the last: the rule's
    dropped case is covered by the rule's own test.)"""
    p = synthetic_params(pfd_dz_up_s=dz[0], pfd_dz_dn_s=dz[1], pfd_slope=1.1, leak_a=0.0)
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["pfd"], params, f"+f_hz={f_hz:.6g}", "+cycles=420", cwd=tmp_path)
    for raw_tag, tag in (("pup", "up"), ("pdn", "dn")):
        raw = edge_pulses([(int(a), float(b)) for a, b in lines(log, raw_tag)])
        got = edge_pulses([(int(a), float(b)) for a, b in lines(log, tag)])
        want = stretched(raw)
        assert len(raw) > (50 if tag == "dn" or not crowded else 0)
        assert len(got) == len(want), (tag, len(got), len(want))
        if not raw:
            continue
        g, w = np.array(got), np.array(want)
        assert np.allclose(g[:, 0], w[:, 0], atol=3e-15) and np.allclose(g[:, 1], w[:, 1], atol=3e-15)
        assert g[:, 1].min() >= PFD_STRETCH - 3e-15
        assert np.any(g[:, 1] > PFD_STRETCH + 0.5e-9)          # a pump pulse longer than the stretch: kept whole
        if tag == "dn":
            # pulses delayed only when they crowd, none dropped
            late = sum(1 for a, b in zip(want, raw) if a[0] != b[0])
            assert len(want) == len(raw) and (late > 0) == crowded, (len(want), len(raw), late)


def test_stretch_rule_known_answer():
    """The Python rule itself, on pulses written out by hand (in ns): apart, long, in the shut time and still
    high at its end (delayed), and in the shut time and gone (dropped)."""
    raw = [(0.0, 0.1), (10.0, 3.0), (13.5, 0.2), (14.0, 2.5), (30.0, 0.1)]
    got = stretched([(a * 1e-9, b * 1e-9) for a, b in raw], width=1e-9)
    want = [(0.0, 1.0), (10.0, 3.0), (14.0, 2.5), (30.0, 1.0)]
    assert np.allclose(np.array(got) * 1e9, want)
    # (13.5, 0.2) falls in the shut time after 13.0 and is gone by its end: dropped. (14.0, 2.5) is high at 14.0.
    # a pulse that rises in the shut time and is still high at its end gives its pulse then, a full width long
    got = stretched([(0.0, 0.1e-9), (1.5e-9, 1e-9)], width=1e-9)
    assert np.allclose(np.array(got) * 1e9, [(0.0, 1.0), (2.0, 1.0)])


@pytest.mark.parametrize("band", [13, 14])
def test_fll_locks(build, tmp_path, band):
    """From the vmid preset below (band 13) and above (band 14) 1200 MHz, the FLL brings the ring to N f_ref:
    the PFD falls quiet for 64 reference cycles within 10 us and the ring's mean frequency is then within 0.1 %."""
    p = synthetic_params()
    params = write_params(tmp_path / "p.txt", p)
    start = f_table(p, band, 0.9)
    assert (start < 1200e6) == (band == 13)
    _, log = vvp(build["fll"], params, f"+band={band}", cwd=tmp_path)
    quiet = lines(log, "quiet")
    assert quiet, "the PFD never fell quiet for 64 cycles"
    t_quiet = float(quiet[0][0])
    assert t_quiet < 13e-6
    cyc = np.array([[float(x) for x in row] for row in lines(log, "cyc")])
    last = cyc[(cyc[:, 0] > t_quiet - 64 / F_REF) & (cyc[:, 0] <= t_quiet)]
    f_mean = last[:, 1].mean()
    assert abs(f_mean / 1200e6 - 1) < 1e-3
    tail = cyc[cyc[:, 0] > t_quiet + 1e-6]
    assert abs(tail[:, 1].mean() / 1200e6 - 1) < 1e-3
    assert fails(log) == 0


# ------------------------------------------------------------------------------------------------- the loop

def linear_recursion(p, band, trim, vc0, f0, err0, cycles, n_h=30, memory=None):
    """The sampled loop as its equations give it, computed here: at each smp edge the new sample v = wave(theta)
    reaches the pump's input through the sampler's memory m (sam_memory, or `memory` if given),
    u = (1 - m) v + m u_prev (the first sample: u = v), and the charge Q = clip(q0 + G u) (G = kpd / |sr|)
    flows as Q / tau during the pulse window; the filter moves
    exactly between those instants; the ring's phase is the integral of f = f_scale (F + K vctrl) on the
    table's segment (the run must stay on one). Returns the sampling errors (crossing minus smp edge)."""
    grid, fb = np.array(p["vctrl_grid_v"]), np.array(p[f"fvco_hz_b{band:02d}"])
    i = int(np.searchsorted(grid, vc0) - 1)
    k_seg = (fb[i + 1] - fb[i]) / (grid[i + 1] - grid[i])
    scale = f0 / f_table(p, band, vc0)
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    ct, tau_rc = c1 + c2, p["r_ohm"] * c1 * c2 / (c1 + c2)
    wave = np.array(p["wave_v"])
    m = wave.size

    def wave_at(th):
        x = (th % 1.0) * m
        j = int(math.floor(x))
        return wave[j % m] + (x - j) * (wave[(j + 1) % m] - wave[j % m])

    def freq(v):
        return scale * (fb[i] + k_seg * (v - grid[i]))

    def interval(state, cur, dt):
        """Exact filter step with constant current; returns the new state and the phase it adds."""
        v, v1 = state
        s0, d0 = (c2 * v + c1 * v1) / ct, v - v1
        dinf = cur * tau_rc / c2
        e = math.exp(-dt / tau_rc)
        s, d = s0 + cur * dt / ct, dinf + (d0 - dinf) * e
        vint = s0 * dt + 0.5 * cur / ct * dt * dt + c1 / ct * (dinf * dt + (d0 - dinf) * tau_rc * (1 - e))
        phase = scale * ((fb[i] - k_seg * grid[i]) * dt + k_seg * vint)
        return (s + c1 / ct * d, s - c2 / ct * d), phase

    t_ref = 1 / p["f_ref_hz"]
    q0, kpd, g = p["q0_c"][trim], p["kpd_c_per_s"][trim], p["kpd_c_per_s"][trim] / -p["sr_lock_v_per_s"]
    tau, t_p, leak = p["tau_pul_s"][trim], p["pul_start_s"], p["leak_a"]
    state, theta = (vc0, vc0), -f0 * err0
    mem = p["sam_memory"] if memory is None else memory
    u = None
    out = []
    for _ in range(cycles):
        th = theta - math.floor(theta + 0.5)            # nearest crossing
        out.append(-(th / freq(state[0])))
        v = wave_at(theta - math.floor(theta))
        u = v if u is None else (1 - mem) * v + mem * u
        q = min(max(q0 + g * u, p["qsat_neg_c"][trim]), p["qsat_pos_c"][trim])
        dphi = 0.0
        for cur, dt in ((leak, t_p), (leak + q / tau, tau), (leak, t_ref - t_p - tau)):
            state, ph = interval(state, cur, dt)
            dphi += ph
        theta += dphi - n_h
    return np.array(out), k_seg * scale


def closed_loop_decay(p, trim, kvco, f):
    """The slowest decay rate (1/s) of the closed loop 1 + beta Z(s) 2 pi K_vco / s = 0,
    beta = kpd (f / kpd_cal_f) / (2 pi f T_ref), Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    ct = c1 + c2
    beta = p["kpd_c_per_s"][trim] * (f / p["kpd_cal_f_hz"]) / (2 * math.pi * f / p["f_ref_hz"])
    g = beta * 2 * math.pi * kvco
    roots = np.roots([ct * r * c1 * c2 / ct, ct, g * r * c1, g])
    return float(min(-roots.real)), beta


@pytest.fixture(scope="session")
def stepper(tmp_path_factory, icarus):
    return run_step.StepModel(tmp_path_factory.mktemp("step_build"))


@pytest.mark.parametrize("err0", [-6e-12, 6e-12])
def test_small_error_follows_linear_loop(stepper, tmp_path, err0):
    """A small sampling error (inside the detector's linear range, both signs) decays as the sampled loop's
    equations give it (within 0.05 ps a cycle), and at the rate of the closed-loop poles of L(s) within 15 %."""
    p = synthetic_params()
    params = write_params(tmp_path / "p.txt", p)
    band, trim, vc0, f0 = 13, 3, 1.03, 1200e6
    rows = stepper.run(params, band=band, trim=trim, vc0=vc0, f0_hz=f0, first_error_s=err0, cycles=120,
                       workdir=tmp_path)
    want, kvco = linear_recursion(p, band, trim, vc0, f0, err0, 120)
    got = rows["sampling_error_s"]
    assert got[0] == pytest.approx(err0, abs=1e-16)
    assert np.max(np.abs(got - want)) < 0.05e-12, np.max(np.abs(got - want))
    # the decay rate: the error less its settled value, once the faster poles have died out, against the
    # slowest pole of L(s)'s closed loop
    sigma, _ = closed_loop_decay(p, trim, kvco, f0)
    dev = np.abs(got - got[-1])
    t = np.arange(got.size) / F_REF
    fit = slice(15, 60)
    rate = -np.polyfit(t[fit], np.log(dev[fit]), 1)[0]
    assert rate == pytest.approx(sigma, rel=0.15), (rate, sigma)
    assert abs(got[-1]) < 10e-12


@pytest.mark.parametrize("memory", [0.37, 0.6])
def test_sampler_memory_follows_its_recursion(stepper, tmp_path, memory):
    """With the sampler's memory the model's errors follow the recursion u = (1 - m) v + m u_prev computed here
    (within 0.05 ps a cycle); the loop without the memory is far further off (the pole is in the model), the
    settled error is the same (the memory has unit dc gain), and sam_memory 0 gives the loop without it."""
    p = synthetic_params(sam_memory=memory)
    params = write_params(tmp_path / "p.txt", p)
    band, trim, vc0, f0, err0 = 13, 3, 1.03, 1200e6, 6e-12
    rows = stepper.run(params, band=band, trim=trim, vc0=vc0, f0_hz=f0, first_error_s=err0, cycles=120,
                       workdir=tmp_path)
    got = rows["sampling_error_s"]
    want, _ = linear_recursion(p, band, trim, vc0, f0, err0, 120)
    bare, _ = linear_recursion(p, band, trim, vc0, f0, err0, 120, memory=0.0)
    assert np.max(np.abs(got - want)) < 0.05e-12, np.max(np.abs(got - want))
    assert np.max(np.abs(got - bare)) > 20 * max(np.max(np.abs(got - want)), 0.01e-12)
    # the memory in the wrong direction (the new sample's share m, the old one's 1 - m) is caught as well
    swapped, _ = linear_recursion(p, band, trim, vc0, f0, err0, 120, memory=1 - memory)
    assert np.max(np.abs(got - swapped)) > 20 * max(np.max(np.abs(got - want)), 0.01e-12)
    assert got[-1] == pytest.approx(bare[-1], abs=0.05e-12)
    p0 = write_params(tmp_path / "p0.txt", synthetic_params(sam_memory=0.0))
    rows0 = stepper.run(p0, band=band, trim=trim, vc0=vc0, f0_hz=f0, first_error_s=err0, cycles=120, workdir=tmp_path)
    assert np.max(np.abs(rows0["sampling_error_s"] - bare)) < 0.05e-12


def capture_formula(p, trim, kvco):
    """df_cap = df_p + sqrt(2 r A), computed here from the parameters (see the model's header)."""
    qs = min(p["qsat_pos_c"][trim], -p["qsat_neg_c"][trim])
    i_s = qs * p["f_ref_hz"]
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    dfp = kvco * i_s * r * (c1 / (c1 + c2)) ** 2
    slew = kvco * i_s / (c1 + c2)
    wave = np.array(p["wave_v"])
    th = np.linspace(-0.5, 1.5, 200001)
    v = np.interp(th % 1.0, np.arange(wave.size + 1) / wave.size, np.append(wave, wave[0]))
    q = np.clip(p["q0_c"][trim] + p["kpd_c_per_s"][trim] / -p["sr_lock_v_per_s"] * v,
                p["qsat_neg_c"][trim], p["qsat_pos_c"][trim])
    s = np.flatnonzero((np.abs(th) < 0.25)[:-1] & (q[:-1] >= 0) & (q[1:] < 0))[0]
    h = th[1] - th[0]
    fwd = q[s + 1:]
    fwd = fwd[:np.argmax(fwd > 0)] if np.any(fwd > 0) else fwd
    bwd = q[:s + 1][::-1]
    bwd = bwd[:np.argmax(bwd < 0)] if np.any(bwd < 0) else bwd
    area = min(-fwd.sum() * h, bwd.sum() * h) / qs
    return dfp + math.sqrt(2 * slew * area)


def test_capture_range_formula_and_pull_in(build, stepper, tmp_path):
    """The model's capture range equals the formula computed here; from the locking crossing the sampler takes
    out 0.85 of it without a cycle slip and slips at 1.15 of it, in both directions."""
    p = synthetic_params()
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["assert"], params, "+case=handover", "+df=0", cwd=tmp_path)
    cap_model = float(log.split("capture_hz")[1].split()[0])
    vc0 = 1.02
    grid, fb = np.array(GRID), np.array(p["fvco_hz_b13"])
    kvco = (fb[7] - fb[6]) / (grid[7] - grid[6]) * 1200e6 / f_table(p, 13, vc0)
    cap = capture_formula(p, 3, kvco)
    assert cap_model == pytest.approx(cap, rel=0.01)
    assert 1.5e6 < cap < 6e6
    for share, slips_expected in ((0.85, False), (1.15, True)):
        for sign in (1, -1):
            f0 = 1200e6 + sign * share * cap
            rows = stepper.run(params, band=13, trim=3, vc0=vc0, f0_hz=f0, first_error_s=0.0, cycles=160,
                               workdir=tmp_path)
            e = rows["sampling_error_s"]
            slipped = bool(np.any(np.abs(np.diff(e)) > 0.5 / 1200e6))
            assert slipped == slips_expected, (share, sign, np.abs(e).max())


@pytest.mark.parametrize("df_share,fire", [(0.5, False), (-0.5, False), (2.0, True), (-2.0, True)])
def test_handover_assertion(build, tmp_path, df_share, fire):
    """A handover inside the capture range fires nothing; one outside it (either side) fires and is counted."""
    p = synthetic_params()
    params = write_params(tmp_path / "p.txt", p)
    cap = capture_formula(p, 3, (np.array(p["fvco_hz_b13"])[7] - np.array(p["fvco_hz_b13"])[6]) / 0.1
                          * 1200e6 / f_table(p, 13, 1.02))
    _, log = vvp(build["assert"], params, "+case=handover", f"+df={df_share * cap:.6g}", cwd=tmp_path)
    end = log.split("end fails")[1].split()
    count = int(end[0])
    assert (count >= 1) == fire, log
    assert ("outside the sampler's capture range" in log) == fire
    if not fire:
        assert "locked 1" in log or int(end[4]) == 1


@pytest.mark.parametrize("case,count,message", [("band", 1, "band or nsel changed with ss_en = 1"),
                                                 ("band_open", 0, None),
                                                 ("hop_ok", 0, None),
                                                 ("hop_late", None, "no sub-sampling lock within"),
                                                 ("hop_steps", 1, "no sub-sampling lock within"),
                                                 ("refloss", 0, "locked 0 after the reference stopped")])
def test_hop_assertions(build, tmp_path, case, count, message):
    """A band change with the sampler's loop closed fires, one on the edge that opens it does not; a hop that
    regains lock in time fires nothing and is timed; one that can't (no FLL to bring it to the new channel)
    fires the hop-time assertion (and the handover one); a hop whose nsel changes go on for 6 us is timed
    from its first change and fires once, though no two changes are 5 us apart."""
    p = synthetic_params()
    params = write_params(tmp_path / "p.txt", p)
    _, log = vvp(build["assert"], params, f"+case={case}", cwd=tmp_path)
    assert "locked 1 at 3 us" in log
    end = log.split("end fails")[1].split()
    got = int(end[0])
    if count is not None:
        assert got == count, log
    else:
        assert got >= 2, log
    if message:
        assert message in log
    hops, last = int(end[6]), float(end[8])
    if case == "hop_ok":
        # nsel to 13 and back: one hop (the second change belongs to it), timed from the first change
        assert hops == 1 and 0.4e-6 < last < 5e-6
    if case == "hop_steps":
        # six changes a microsecond apart are one hop, which relocks more than 6 us after its first change
        assert hops == 1 and last > 6e-6


# ------------------------------------------------------------------------------------------------- parameter file

GARBLED = {
    "missing": (lambda p: p.pop("pfd_slope") and None, (), "missing key 'pfd_slope'"),
    "unknown": (None, ("fvco_hz_b16 11 " + " ".join(["1e9"] * 11),), "unknown key 'fvco_hz_b16'"),
    "repeated": (None, ("r_ohm 1e4",), "repeated key 'r_ohm'"),
    "count": (None, (), "count 12 but 11 values"),
    "token": (None, (), "is not a number"),
    "nan": (None, (), "is not a number"),
    "short16": (None, (), "16 values due"),
    "grid": (None, (), "has 10 values, vctrl_grid_v 11"),
    "source": (None, (), "neither schematic nor extracted"),
    "memory_missing": (lambda p: p.pop("sam_memory") and None, (), "missing key 'sam_memory'"),
    "memory_token": (None, (), "sam_memory: 'zero' is not a number"),
    "memory_one": (None, (), "sam_memory must lie in 0 <= m < 1"),
    "memory_negative": (None, (), "sam_memory must lie in 0 <= m < 1"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_params_fail(build, tmp_path, case):
    p = synthetic_params()
    edit, extra, message = GARBLED[case]
    if edit:
        edit(p)
    path = write_params(tmp_path / "p.txt", p, raw_lines=extra)
    text = path.read_text().splitlines()
    if case == "count":
        text = [line.replace("vctrl_grid_v 11 ", "vctrl_grid_v 12 ") for line in text]
    if case == "token":
        text = [line.replace("c1_f 4e-11", "c1_f 4e-11x") for line in text]
    if case == "nan":
        text = [line.replace("leak_a -2e-12", "leak_a nan") for line in text]
    if case == "short16":
        text = [" ".join(line.split()[:1] + ["15"] + line.split()[2:-1]) if line.startswith("q0_c ") else line
                for line in text]
    if case == "grid":
        text = [" ".join(line.split()[:1] + ["10"] + line.split()[2:-1]) if line.startswith("fvco_hz_b07 ") else line
                for line in text]
    if case == "source":
        text = [line.replace("source schematic", "source layout") for line in text]
    for name, value in (("memory_token", "zero"), ("memory_one", "1"), ("memory_negative", "-0.2")):
        if case == name:
            assert "sam_memory 0" in text
            text = [f"sam_memory {value}" if line == "sam_memory 0" else line for line in text]
    path.write_text("\n".join(text) + "\n")
    rc, log = vvp(build["open"], path, "+band=13", "+nsel=14", "+ndiv=2", cwd=tmp_path, expect_ok=False)
    assert rc != 0 and "FATAL" in log and message in log, log


def test_no_params_fails(build, tmp_path):
    done = subprocess.run(["vvp", "-n", str(build["open"]), "+band=13", "+nsel=14"], capture_output=True, text=True,
                          timeout=60, cwd=tmp_path)
    assert done.returncode != 0 and "no parameter file" in done.stdout + done.stderr
    rc, log = vvp(build["open"], tmp_path / "absent.txt", "+band=13", "+nsel=14", cwd=tmp_path, expect_ok=False)
    assert rc != 0 and "can't open" in log


def test_run_step_checks_its_inputs(stepper, tmp_path):
    p = synthetic_params()
    params = write_params(tmp_path / "p.txt", p)
    with pytest.raises(run_step.StepError):
        stepper.run(params, band=16, trim=3, vc0=1.0, f0_hz=1.2e9, first_error_s=0.0, cycles=5, workdir=tmp_path)
    with pytest.raises(run_step.StepError):
        stepper.run(tmp_path / "absent.txt", band=13, trim=3, vc0=1.0, f0_hz=1.2e9, first_error_s=0.0, cycles=5,
                    workdir=tmp_path)
    with pytest.raises(run_step.StepError):
        stepper.run(params, band=13, trim=3, vc0=float("nan"), f0_hz=1.2e9, first_error_s=0.0, cycles=5,
                    workdir=tmp_path)
    bad = write_params(tmp_path / "bad.txt", synthetic_params(), raw_lines=("r_ohm 1",))
    with pytest.raises(run_step.StepError):
        stepper.run(bad, band=13, trim=3, vc0=1.0, f0_hz=1.2e9, first_error_s=0.0, cycles=5, workdir=tmp_path)
    rows = stepper.run(params, band=13, trim=3, vc0=1.0, f0_hz=1.2e9, first_error_s=-20e-12, cycles=5,
                       workdir=tmp_path)
    assert len(rows) == 5 and rows["sampling_error_s"][0] == pytest.approx(-20e-12, abs=1e-16)
    assert np.all(np.diff(rows["time_s"]) == pytest.approx(1 / F_REF, rel=1e-9))
    # at a grid point (1.0 V) K_vco is the slope of the segment above it
    kvco = (np.array(p["fvco_hz_b13"])[7] - np.array(p["fvco_hz_b13"])[6]) / 0.1 * 1.2e9 / f_table(p, 13, 1.0)
    assert stepper.figures["kvco_hz_per_v"] == pytest.approx(kvco, rel=1e-9)
    assert stepper.figures["capture_hz"] == pytest.approx(capture_formula(p, 3, kvco), rel=0.01)


# ------------------------------------------------------------------------------------------------- partial files

def dashed(path, keys=(), codes=()):
    """A parameter file with the scalar keys given as '-' (not measured) and, in the five trim-code arrays,
    the entries of the given codes as '-' (model/PARAMS.md, partial files)."""
    arrays = ("tau_pul_s", "kpd_c_per_s", "q0_c", "qsat_pos_c", "qsat_neg_c")
    out = []
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if tok and tok[0] in keys:
            line = f"{tok[0]} -"
        elif tok and tok[0] in arrays and codes:
            vals = tok[2:]
            line = " ".join(tok[:2] + ["-" if i in codes else v for i, v in enumerate(vals)])
        out.append(line)
    Path(path).write_text("\n".join(out) + "\n")
    return Path(path)


WINDOW = ("win_hi_v", "win_lo_v", "win_strobe_s", "win_blind_samples")
SAMPLER = ("pul_start_s", "ref_to_smp_s", "sam_memory", "aperture_s")


def test_partial_step_at_its_code_equals_the_full_file(stepper, tmp_path):
    """A file whose window keys and every trim code but the step's are '-' gives the same step response, to the
    last digit, as the full file (the step run samples at its own code only)."""
    p = synthetic_params(sam_memory=0.37)
    full = write_params(tmp_path / "full.txt", p)
    part = dashed(write_params(tmp_path / "part.txt", p), keys=WINDOW, codes=[c for c in range(16) if c != 3])
    assert " - " in part.read_text()
    kw = dict(band=13, trim=3, vc0=1.03, f0_hz=1200e6, first_error_s=6e-12, cycles=60)
    a = stepper.run(full, workdir=tmp_path / "a", **kw)["sampling_error_s"]
    b = stepper.run(part, workdir=tmp_path / "b", **kw)["sampling_error_s"]
    assert np.array_equal(a, b)


def test_partial_refuses_a_code_or_a_sampler_it_does_not_hold(stepper, build, tmp_path):
    """A step at a code that is '-', or with the sampler's keys '-', ends the run (the model never samples on a
    value that the file does not hold)."""
    p = synthetic_params()
    part = dashed(write_params(tmp_path / "part.txt", p), keys=WINDOW, codes=[c for c in range(16) if c != 3])
    with pytest.raises(run_step.StepError, match="not measured"):
        stepper.run(part, band=13, trim=5, vc0=1.03, f0_hz=1200e6, first_error_s=6e-12, cycles=10,
                    workdir=tmp_path / "c5")
    cal = dashed(write_params(tmp_path / "cal.txt", p), keys=WINDOW + SAMPLER, codes=range(16))
    with pytest.raises(run_step.StepError, match="not measured"):
        stepper.run(cal, band=13, trim=3, vc0=1.03, f0_hz=1200e6, first_error_s=6e-12, cycles=10,
                    workdir=tmp_path / "cal")


def test_calibration_file_serves_the_fll(build, tmp_path):
    """With every sampler key, window key and trim code '-', the FLL (ss_en = 0 throughout) falls quiet exactly
    as it does on the full file, cycle for cycle (the model's mean frequency from the smp edges, which never come
    without the sampler, reads 0 there)."""
    p = synthetic_params()
    full = write_params(tmp_path / "full.txt", p)
    cal = dashed(write_params(tmp_path / "cal.txt", p), keys=WINDOW + SAMPLER, codes=range(16))
    _, a = vvp(build["fll"], full, "+band=13", cwd=tmp_path)
    _, b = vvp(build["fll"], cal, "+band=13", cwd=tmp_path)
    assert lines(a, "quiet") and lines(a, "quiet") == lines(b, "quiet")
    ca, cb = lines(a, "cyc"), lines(b, "cyc")
    assert len(ca) == len(cb) > 10 and [r[::2] for r in ca] == [r[::2] for r in cb]
    assert all(float(r[1]) == 0.0 for r in cb) and any(float(r[1]) > 0.0 for r in ca)


@pytest.mark.parametrize("keys,codes,message", [
    (("sam_memory",), (), "measured together"),                 # the sampler's group broken
    (("win_lo_v",), (), "measured together"),                   # the window's group broken
    (SAMPLER, (4,), "sampler's keys are not"),                  # a code measured without the sampler
    (("r_ohm",), (), "is not a number"),                        # a key that is never partial
])
def test_partial_files_garbled_fail(build, tmp_path, keys, codes, message):
    path = dashed(write_params(tmp_path / "p.txt", synthetic_params()), keys=keys,
                  codes=[c for c in range(16) if c not in codes] if codes else ())
    rc, log = vvp(build["open"], path, "+band=13", "+nsel=14", "+ndiv=2", cwd=tmp_path, expect_ok=False)
    assert rc != 0 and "FATAL" in log and message in log, log


def test_partial_code_in_one_array_only_fails(build, tmp_path):
    path = write_params(tmp_path / "p.txt", synthetic_params())
    text = path.read_text().splitlines()
    text = [" ".join(ln.split()[:2] + ["-"] + ln.split()[3:]) if ln.startswith("q0_c ") else ln for ln in text]
    path.write_text("\n".join(text) + "\n")
    rc, log = vvp(build["open"], path, "+band=13", "+nsel=14", "+ndiv=2", cwd=tmp_path, expect_ok=False)
    assert rc != 0 and "code 0 is '-' in some" in log, log
