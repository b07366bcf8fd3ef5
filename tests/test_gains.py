"""Tests of benches/gains.py: the parameter file's writer and reader, and every extraction function on signals
with a known answer (tight enough to catch a factor of 2, a swapped edge or sign), on garbled inputs (which
must fail), and in both orders wherever a worst or a best is picked. No simulator runs here."""

import math

import numpy as np
import pytest

import gains
from benchlib import BenchError


# ---------------------------------------------------------------- parameter file

def full_params():
    grid = list(gains.VCTRL_GRID)
    p = {k: 1.0 for k in gains.SCALARS}
    p.update({"corner": "tt", "source": "schematic", "vdd_v": 1.8, "temp_c": 27.0, "f_ref_hz": 40e6,
              "sr_lock_v_per_s": -2.3e9, "icp_dn_a": -2e-5, "leak_a": -1.5e-13, "sam_memory": 0.37,
              "r_gear_ohm": 0.26, "gear_step_v": 1e-4, "icp_gear_dn_a": -8e-5, "icp_fine_dn_a": -5e-6,
              "pfd_wmin_s": 1e-10, "aperture_s": 4.1e-11, "win_hi_v": 0.08, "win_lo_v": -0.09, "win_strobe_s": 1.26e-8})
    p["vctrl_grid_v"] = grid
    for b in range(16):
        p[f"fvco_hz_b{b:02d}"] = [3e8 + 5e7 * b + 1e9 * (v - 0.3) / 1.2 for v in grid]
    p["wave_v"] = [0.8 * math.sin(2 * math.pi * k / 32) for k in range(32)]
    for k in ("tau_pul_s", "kpd_c_per_s", "q0_c", "qsat_pos_c", "qsat_neg_c"):
        p[k] = [1e-9 * (1 + 0.123456789 * i) for i in range(16)]
    return p


def test_round_trip_and_format(tmp_path):
    p = full_params()
    path = gains.write_params(p, tmp_path / "drill_params.txt", comments=["a test"])
    text = path.read_text()
    assert text.startswith("# a test\n")
    assert "\nkpd_cal_f_hz 1\n" in text                      # %.9g of 1.0
    assert "\ntau_pul_s 16 1e-09 1.12345679e-09 " in text    # the count, then %.9g
    back = gains.read_params(path)
    for k in gains.ORDER:
        if isinstance(p[k], list):
            assert back[k] == pytest.approx(p[k], rel=1e-8)
        elif isinstance(p[k], str):
            assert back[k] == p[k]
        else:
            assert back[k] == pytest.approx(p[k], rel=1e-8)
    # the keys come in the documented order, one a line
    keys = [ln.split()[0] for ln in text.splitlines() if ln and not ln.startswith("#")]
    assert keys == gains.ORDER


@pytest.mark.parametrize("edit", [
    lambda p: p.pop("vmid_v"),                                   # missing
    lambda p: p.__setitem__("extra_key", 1.0),                  # unknown
    lambda p: p.__setitem__("r_ohm", float("nan")),             # not finite
    lambda p: p.__setitem__("r_ohm", "ten"),                    # not a number
    lambda p: p.__setitem__("tau_pul_s", [1e-9] * 15),          # wrong length
    lambda p: p.__setitem__("fvco_hz_b03", [1e9] * 3),          # not on the grid
    lambda p: p.__setitem__("vctrl_grid_v", list(reversed(gains.VCTRL_GRID))),  # not rising
    lambda p: p.__setitem__("source", "drawn"),                 # neither schematic nor extracted
    lambda p: p.__setitem__("corner", "t t"),                   # not one token
    lambda p: p.pop("sam_memory"),                              # the sampler's memory missing
    lambda p: p.__setitem__("sam_memory", 1.0),                 # all of the old value kept: no share
    lambda p: p.__setitem__("sam_memory", -0.1),                # a memory in the wrong direction
    lambda p: p.__setitem__("sam_memory", "none"),              # not a number
    lambda p: p.__setitem__("r_gear_ohm", 1.0),                 # the gear switch does not lower R
    lambda p: p.__setitem__("icp_gear_dn_a", 8e-5),             # the gear's dn current sources
    lambda p: p.__setitem__("icp_fine_up_a", -5e-6),            # the fine up current sinks
    lambda p: p.__setitem__("pfd_wmin_s", 0.0),                 # no narrowest pulse
    lambda p: p.__setitem__("aperture_s", 0.3),                 # more than a quarter period (kpd_cal_f_hz 1 here)
    lambda p: p.__setitem__("win_lo_v", 0.1),                   # an empty window
    lambda p: p.__setitem__("win_strobe_s", 3e-8),              # a decision after the next sampling edge
])
def test_writer_refuses_garbled(tmp_path, edit):
    p = full_params()
    edit(p)
    with pytest.raises(BenchError):
        gains.write_params(p, tmp_path / "x.txt")


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("vmid_v 1\n", ""),                                   # missing key
    lambda t: t + "vmid_v 1\n",                                              # repeated key
    lambda t: t + "bogus_key 3\n",                                           # unknown key
    lambda t: t.replace("tau_pul_s 16 ", "tau_pul_s 17 "),                   # count disagrees
    lambda t: t.replace("r_ohm 1\n", "r_ohm 1k\n"),                          # not a number
    lambda t: t.replace("corner tt\n", "corner tt ss\n"),                    # two tokens
    lambda t: t.replace("sam_memory 0.37\n", ""),                           # the sampler's memory missing
    lambda t: t.replace("sam_memory 0.37\n", "sam_memory 0.37x\n"),         # not a number
    lambda t: t.replace("sam_memory 0.37\n", "sam_memory 1\n"),             # not a share
])
def test_reader_refuses_garbled(tmp_path, mangle):
    path = gains.write_params(full_params(), tmp_path / "p.txt")
    path.write_text(mangle(path.read_text()))
    with pytest.raises(BenchError):
        gains.read_params(path)


def partial(p, sampler=True, window=False, codes=range(16)):
    """p with the window keys (window=False), the sampler's keys (sampler=False) and every trim code not in
    `codes` not measured (None)."""
    p = dict(p)
    if not window:
        for k in gains.WINDOW_KEYS:
            p[k] = None
    if not sampler:
        for k in gains.SAMPLER_KEYS:
            p[k] = None
    for k in gains.CODE_KEYS:
        p[k] = [v if i in codes else None for i, v in enumerate(p[k])]
    return p


def test_partial_round_trip_and_refused_where_complete(tmp_path):
    p = partial(full_params(), codes=[5])
    path = gains.write_params(p, tmp_path / "p.txt", complete=False)
    text = path.read_text()
    assert "\nwin_hi_v -\n" in text and "\nsam_memory 0.37\n" in text
    assert text.split("\nkpd_c_per_s 16 ")[1].split("\n")[0].split()[:6] == ["-"] * 5 + ["1.61728395e-09"]
    back = gains.read_params(path, complete=False)
    assert back["win_lo_v"] is None and back["kpd_c_per_s"][5] == pytest.approx(p["kpd_c_per_s"][5], rel=1e-8)
    assert back["kpd_c_per_s"][4] is None and back["aperture_s"] == pytest.approx(4.1e-11)
    # a reader or writer that wants a complete file (a committed gain set, bench model's) refuses it
    with pytest.raises(BenchError):
        gains.read_params(path)
    with pytest.raises(BenchError):
        gains.write_params(p, tmp_path / "q.txt")
    # the calibration scope: nothing of the sampler
    cal = partial(full_params(), sampler=False, codes=())
    back = gains.read_params(gains.write_params(cal, tmp_path / "c.txt", complete=False), complete=False)
    assert all(back[k] is None for k in gains.SAMPLER_KEYS + gains.WINDOW_KEYS)


@pytest.mark.parametrize("edit", [
    lambda p: p.__setitem__("sam_memory", None),                 # the sampler's group broken
    lambda p: p.__setitem__("win_strobe_s", 1.26e-8),           # the window's group broken
    lambda p: p["q0_c"].__setitem__(5, None),                   # a code measured in some arrays only
    lambda p: p.__setitem__("r_ohm", None),                     # a key that is never partial
    lambda p: p["fvco_hz_b03"].__setitem__(0, None),            # nor is a band's curve
])
def test_partial_writer_refuses_broken_groups(tmp_path, edit):
    p = partial(full_params(), codes=[5])
    p = {k: (list(v) if isinstance(v, list) else v) for k, v in p.items()}
    edit(p)
    with pytest.raises(BenchError):
        gains.write_params(p, tmp_path / "x.txt", complete=False)


def test_partial_codes_need_the_sampler(tmp_path):
    with pytest.raises(BenchError):
        gains.write_params(partial(full_params(), sampler=False, codes=[3]), tmp_path / "x.txt", complete=False)


def test_reader_missing_file(tmp_path):
    with pytest.raises(BenchError):
        gains.read_params(tmp_path / "none.txt")


# ---------------------------------------------------------------- waveform helpers

def test_crossings_and_slope_known_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v = np.abs(((t / 4e-9) % 1.0) - 0.5) * 2          # triangle 0..1, period 4 ns, starts at 1 (falling)
    falls = gains.crossings(t, v, 0.5, "fall")
    rises = gains.crossings(t, v, 0.5, "rise")
    assert falls[:2] == pytest.approx([1e-9, 5e-9], abs=1e-13)
    assert rises[:2] == pytest.approx([3e-9, 7e-9], abs=1e-13)
    assert gains.slope_at(t, v, falls[0]) == pytest.approx(-0.5e9, rel=1e-6)   # 1 V in 2 ns, falling
    assert gains.slope_at(t, v, rises[0]) == pytest.approx(0.5e9, rel=1e-6)
    with pytest.raises(BenchError):
        gains.crossings(t, v, 0.5, "up")
    with pytest.raises(BenchError):
        gains.crossings(t[::-1], v, 0.5, "fall")
    with pytest.raises(BenchError):
        gains.slope_at(t, v, 0.0)                    # the window leaves the waveform


def test_pwl_expr_evaluates_to_its_points():
    pts = [(0.0, 0.3), (1e-9, 0.3), (3e-9, 1.5), (5e-9, 0.3)]
    e = gains.pwl_expr(pts)
    f = lambda x: eval(e.replace("time", repr(x)), {"max": max})   # noqa: E731
    for x, y in [(0, 0.3), (0.5e-9, 0.3), (2e-9, 0.9), (3e-9, 1.5), (4e-9, 0.9), (6e-9, 0.3)]:
        assert f(x) == pytest.approx(y, abs=1e-9)
    with pytest.raises(BenchError):
        gains.pwl_expr([(1e-9, 0), (0.5e-9, 1)])


def test_pchip_exact_on_lines_monotone_and_refuses():
    x = np.array([0.0, 1.0, 2.5, 4.0])
    assert gains.pchip(x, 2 * x + 1, [0.5, 3.0]) == pytest.approx([2.0, 7.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])                # a step: monotone cubic never overshoots
    q = gains.pchip(x, y, np.linspace(0, 4, 81))
    assert q.min() >= -1e-12 and q.max() <= 1 + 1e-12 and np.all(np.diff(q) >= -1e-12)
    xs = np.linspace(0, 1, 11)
    assert gains.pchip(xs, xs ** 3, [0.55]) == pytest.approx(0.55 ** 3, abs=2e-3)
    with pytest.raises(BenchError):
        gains.pchip(x, y, [5.0])
    with pytest.raises(BenchError):
        gains.pchip(x[::-1], y, [1.0])


def test_at_level_line_and_outside():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    assert gains.at_level(x, 3 * x - 1, 2.5) == pytest.approx(6.5)
    assert gains.at_level(x[::-1], (3 * x - 1)[::-1], 2.5) == pytest.approx(6.5)   # order does not matter
    with pytest.raises(BenchError):
        gains.at_level(x, x, 5.0)


# ---------------------------------------------------------------- oscillator

def f_true(v):
    """A ring's f(vctrl): a floor, a knee near 0.6 V, and a top that bends over (Hz)."""
    return 1.0e9 + 0.8e9 * np.log1p(np.exp((v - 0.65) / 0.06)) * 0.06 / 0.5 - 0.15e9 * np.maximum(v - 1.1, 0) ** 2


def ramp_ring(lag_of_v, ramp_ns=15.0, dt=5e-12):
    """A ring read on a ramp 0.3 -> 1.55 -> 0.3 V with a dwell and a tail, its frequency following vctrl through
    a first-order lag of time constant lag_of_v(v); returns (t, osc, vctrl, t_up, t_top, t_end)."""
    t_up, ramp, tail = 4e-9, ramp_ns * 1e-9, 2e-9
    t_top, t_end = t_up + ramp, t_up + 2 * ramp + tail
    t = np.arange(0, t_end, dt)
    vc = np.interp(t, [0, t_up, t_top, t_top + ramp, t_end], [0.3, 0.3, 1.55, 0.3, 0.3])
    ve = np.empty_like(vc)
    ve[0] = vc[0]
    for i in range(1, t.size):
        tau = lag_of_v(ve[i - 1])
        ve[i] = ve[i - 1] + (vc[i] - ve[i - 1]) * (1 - math.exp(-dt / tau))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f_true(ve[1:]) + f_true(ve[:-1])) * dt)])
    osc = 0.9 + 0.8 * np.cos(2 * np.pi * phase)
    return t, osc, vc, t_up, t_top, t_end


def test_band_curve_recovers_a_lagged_ring():
    # the lag of the V-I stage: 0.9 ns at low current (below the knee), 0.4 ns above it
    lag = lambda v: 0.4e-9 + 0.5e-9 / (1 + math.exp((v - 0.7) / 0.08))    # noqa: E731
    t, osc, vc, t_up, t_top, t_end = ramp_ring(lag)
    t_mid, f, v, steps = gains.readings(t, osc, vc, 0.9)
    keep = t_mid > t_up - 2e-9
    t_mid, f = t_mid[keep], f[keep]
    up = t_mid < t_top
    fg, lagfit, mism = gains.band_curve(t_mid, f, up, t, vc, gains.VCTRL_GRID)
    truth = f_true(np.array(gains.VCTRL_GRID))
    err = np.abs(fg / truth - 1)
    upper = np.array(gains.VCTRL_GRID) >= 1.0 - 1e-9
    assert err.max() < 8e-3, err.max()                 # the stated bound: 0.8 % at the knee
    assert err[upper].max() < 1e-3, err[upper].max()    # and 0.1 % from 1.0 V up
    assert 0.2e-9 < lagfit < 1.2e-9
    # without the average of the two directions, one direction alone is off by far more
    vv = np.interp(t_mid, t, vc)
    only_up = np.interp(gains.VCTRL_GRID, vv[up], f[up])
    assert np.abs(only_up / truth - 1).max() > 5 * err.max()


def test_band_curve_refuses_short_cover_and_garbled():
    t, osc, vc, t_up, t_top, t_end = ramp_ring(lambda v: 0.5e-9)
    t_mid, f, v, steps = gains.readings(t, osc, vc, 0.9)
    up = t_mid < t_top
    cut = t_mid < t_top + 4e-9                         # the falling ramp cut short: it never reaches 0.3 V
    with pytest.raises(BenchError):
        gains.band_curve(t_mid[cut], f[cut], up[cut], t, vc, gains.VCTRL_GRID)
    with pytest.raises(BenchError):
        gains.band_curve(t_mid, f[:-1], up, t, vc, gains.VCTRL_GRID)
    with pytest.raises(BenchError):
        gains.band_curve(t_mid, -f, up, t, vc, gains.VCTRL_GRID)


def test_readings_known_frequency_and_steps():
    t = np.linspace(0, 10e-9, 2001)
    osc = 0.9 + 0.8 * np.cos(2 * np.pi * 1.2e9 * t)
    t_mid, f, v, steps = gains.readings(t, osc, np.full_like(t, 0.8), 0.9)
    assert f == pytest.approx(1.2e9, rel=1e-4)
    assert np.all(steps >= 160) and np.all(v == 0.8)
    with pytest.raises(BenchError):
        gains.readings(t, np.full_like(t, 0.5), t * 0, 0.9)   # no ring


def test_choose_band_nearest_at_vmid_in_any_order():
    grid = list(gains.VCTRL_GRID)
    g = np.array(grid)
    curves = [1.0e9 + 0.5e9 * (g - 0.3) + 0.1e9 * b for b in range(4)]    # band b reaches 1.2 GHz at 0.7 - 0.2 b V
    band, v = gains.choose_band(curves, grid, 0.9, 1.2e9)
    assert band == 0 and v == pytest.approx(0.7, abs=1e-9)                # at vmid band 0 gives 1.3 GHz, the nearest
    rev = curves[::-1]
    band_r, v_r = gains.choose_band(rev, grid, 0.9, 1.2e9)
    assert band_r == 3 and v_r == pytest.approx(v)
    with pytest.raises(BenchError):
        gains.choose_band([np.full(g.size, 5e8)], grid, 0.9, 1.2e9)


def test_divider_delays_traced_through_the_chain():
    t = np.linspace(0, 40e-9, 40001)
    def sq(edges, width):
        v = np.zeros_like(t)
        for e in edges:
            v += 0.9 * (np.tanh((t - e) / 10e-12) - np.tanh((t - e - width) / 10e-12))
        return v
    ck_e = np.arange(1e-9, 39e-9, 0.8e-9)
    w = {"time": t, "v(ck)": sq(ck_e, 0.4e-9)}
    w["v(xdiv.co0)"] = sq(ck_e[::2] + 0.15e-9, 0.8e-9)
    w["v(xdiv.co1)"] = sq(ck_e[::4] + 0.15e-9 + 0.2e-9, 1.6e-9)
    w["v(xdiv.co2)"] = sq(ck_e[::8] + 0.35e-9 + 0.25e-9, 3.2e-9)
    w["v(div_out)"] = sq(ck_e[::16] + 0.6e-9 + 0.3e-9, 6.4e-9)
    d = gains.divider_delays(w, 1.8, 2e-9)
    assert d and all(x == pytest.approx(0.9e-9, abs=2e-12) for _, x in d)   # longer than a ck period


# ---------------------------------------------------------------- detector

def cycle(code, theta, err, held, q, tau=1e-9, sample=None, use=True):
    return {"code": code, "theta": theta, "err": err, "held": held, "q": q, "sr": -2.3e9, "tau": tau,
            "pul_start": 0.65e-9, "sample": held if sample is None else sample, "use": use,
            "kind": "near" if abs(theta) < 0.1 else "sat"}


def test_code_gains_known_slope_offset_and_saturation():
    kpd, q0 = 8e-5, -0.8e-15
    rows = [cycle(3, -0.38, -330e-12, 0.65, 3.6e-15), cycle(3, 0.30, 250e-12, -0.61, -2.1e-15),
            cycle(3, -1 / 64, -18e-12, 0.12, q0 + kpd * 18e-12), cycle(3, 1 / 64, 7e-12, -0.02, q0 - kpd * 7e-12)]
    g = gains.code_gains(rows, -2.3e9)
    assert g["kpd"] == pytest.approx(kpd, rel=1e-9)
    assert g["q0"] == pytest.approx(q0, rel=1e-9)
    assert g["qsat_pos"] == pytest.approx(3.6e-15) and g["qsat_neg"] == pytest.approx(-2.1e-15)
    assert g["amp"] == pytest.approx((-0.02 - 0.12) / 25e-12 / -2.3e9)
    # the same cycles in another order give the same figures (the worst and best are picked, not taken by place)
    g2 = gains.code_gains(rows[::-1], -2.3e9)
    assert g2["kpd"] == pytest.approx(kpd) and g2["qsat_pos"] == g["qsat_pos"] and g2["qsat_neg"] == g["qsat_neg"]
    # a cycle marked unused (a settling cycle) is left out
    g3 = gains.code_gains(rows + [cycle(3, 1 / 64, 5e-12, -0.9, -9e-15, use=False)], -2.3e9)
    assert g3["kpd"] == pytest.approx(kpd)


def test_code_gains_with_sampler_memory():
    # vsam keeps a share z of the last sample: the pump's input (held) lags the sample that the phase gives.
    # Q follows the pump's input with G (C/V); the steady state has held = sample.
    G, sr, z = 15e-15 / 1.0, -5.6e9, 0.4          # C/V, the sample's slope (V/s), memory
    q_of = lambda v: -0.3e-15 + G * v                # noqa: E731
    s_e, s_l = sr * -18e-12, sr * 7e-12              # samples at -18 and +7 ps: +0.1008, -0.0392 V
    prev = 0.0                                       # the cycle before: a sample of 0 V
    h_e = (1 - z) * s_e + z * prev
    h_l = (1 - z) * s_l + z * h_e
    rows = [cycle(0, -1 / 64, -18e-12, h_e, q_of(h_e), sample=s_e), cycle(0, 1 / 64, 7e-12, h_l, q_of(h_l), sample=s_l)]
    g = gains.code_gains(rows, -2.3e9)
    assert g["kpd"] == pytest.approx(-G * sr, rel=1e-9)          # steady-state slope, not the lagged one
    assert g["q0"] == pytest.approx(q_of(0.0), rel=1e-9)         # the sample at zero lateness is 0 V here


def test_code_gains_refuses_garbled():
    good = [cycle(0, -1 / 64, -18e-12, 0.12, 0.1e-15), cycle(0, 1 / 64, 7e-12, -0.02, -0.4e-15)]
    with pytest.raises(BenchError):                      # a sign swapped: the charge rises with lateness
        gains.code_gains([cycle(0, -1 / 64, -18e-12, 0.12, -0.4e-15), cycle(0, 1 / 64, 7e-12, -0.02, 0.1e-15)], -2.3e9)
    with pytest.raises(BenchError):                      # a sample past the pump's linear stretch
        gains.code_gains([cycle(0, -1 / 64, -18e-12, 0.35, 0.1e-15), cycle(0, 1 / 64, 7e-12, -0.02, -0.4e-15)], -2.3e9)
    with pytest.raises(BenchError):                      # samples that rise with lateness: a swapped edge
        gains.code_gains([cycle(0, -1 / 64, -18e-12, -0.02, 0.1e-15), cycle(0, 1 / 64, 7e-12, 0.12, -0.4e-15)], -2.3e9)
    # both on one side of the crossing but on the linear stretch: the line is extended to zero lateness
    one_side = gains.code_gains([cycle(0, -1 / 64, 2e-12, -0.01, -0.5e-15), cycle(0, 1 / 64, 27e-12, -0.15, -1.0e-15)], -2.3e9)
    assert one_side["q0"] == pytest.approx(-0.5e-15 + 2e-12 * 0.5e-15 / 25e-12)
    with pytest.raises(BenchError):                      # one near cycle missing
        gains.code_gains(good[:1], -2.3e9)
    with pytest.raises(BenchError):                      # saturating charges that do not bound the near ones
        gains.code_gains(good + [cycle(0, -0.38, -330e-12, 0.65, 0.05e-15), cycle(0, 0.3, 250e-12, -0.6, -2e-15)], -2.3e9)
    assert gains.code_gains(good, -2.3e9)["kpd"] == pytest.approx(0.5e-15 / 25e-12)


def test_fill_saturation_interpolates_on_the_width():
    codes = [{"tau": 0.5e-9 + 0.25e-9 * k} for k in range(16)]
    for k in (0, 7, 15):
        codes[k].update(qsat_pos=3e-6 * codes[k]["tau"], qsat_neg=-2e-6 * codes[k]["tau"])
    out = gains.fill_saturation(codes)
    for k in range(16):
        assert out[k]["qsat_pos"] == pytest.approx(3e-6 * codes[k]["tau"], rel=1e-9)
        assert out[k]["qsat_neg"] == pytest.approx(-2e-6 * codes[k]["tau"], rel=1e-9)
    assert out[5].get("qsat_pos_interpolated") and "qsat_pos_interpolated" not in out[7]
    bad = [{"tau": 1e-9 * (k + 1)} for k in range(16)]
    bad[3].update(qsat_pos=1e-15, qsat_neg=-1e-15)
    with pytest.raises(BenchError):                      # not the first and the last code
        gains.fill_saturation(bad)


def test_wave_from_shape_starts_on_the_crossing():
    shape = -np.sin(2 * np.pi * np.arange(256) / 256)     # falling through 0 at phase 0
    w = gains.wave_from_shape(shape, 32)
    assert w[0] == pytest.approx(0.0, abs=1e-12)
    assert w[8] == pytest.approx(-1.0, abs=1e-3) and w[24] == pytest.approx(1.0, abs=1e-3)


def test_edge_periods_and_source():
    per = gains.edge_periods(0.0, 2e-9, 5e-9, 0.45, stretch=0.3)
    falls = [a for a, _ in per]
    assert 2e-9 in falls
    k = falls.index(2e-9)
    assert per[k][1] - per[k][0] == pytest.approx((0.55 + 0.3) * gains.T_OSC)
    assert per[k - 1][1] - per[k - 1][0] == pytest.approx(0.55 * gains.T_OSC)
    assert per[0][0] >= 0.0 and per[-1][1] >= 5e-9
    src = gains.edge_source("s", per, 6e-9, 1.8)
    assert src.startswith("Vs s 0 PWL(") and src.count(" 0 ") > 2
    with pytest.raises(BenchError):
        gains.edge_source("s", [(1e-9, 1.5e-9), (1.4e-9, 2e-9)], 3e-9, 1.8)


def test_match_load_parabola_and_outside():
    loads = np.array([40e-15, 70e-15, 100e-15])
    inv = 0.1e-9 + 3e3 * loads                            # 1/|slope| in s/V, linear in the load
    c = gains.match_load(loads, inv, 0.1e-9 + 3e3 * 83e-15)
    assert c == pytest.approx(83e-15, rel=1e-6)
    with pytest.raises(BenchError):
        gains.match_load(loads, inv, 0.1e-9 + 3e3 * 150e-15)


def test_kit_edge_figures_triangle():
    T = gains.T_OSC
    t = np.linspace(0, 20 * T, 20001)
    ph = (t / T) % 1.0
    # rises 0.3 T from -0.5 V to +0.5 V, falls 0.7 T back (about a vtrip of 0): falling crossing at phase 0.65
    v = np.where(ph < 0.3, -0.5 + ph / 0.3, 0.5 - (ph - 0.3) / 0.7)
    f = gains.kit_edge_figures(t, v, np.zeros_like(t), 0.0, 3 * T)
    assert f["sr_fall"] == pytest.approx(-1 / (0.7 * T), rel=1e-3)
    assert f["sr_rise"] == pytest.approx(1 / (0.3 * T), rel=1e-3)
    assert f["high"] == pytest.approx(0.15 / 0.3 * 0.3 + 0.35, rel=1e-3)   # 0.15 T rising + 0.35 T falling above 0
    assert f["delay"] == pytest.approx(0.65 * T, rel=1e-3)
    assert f["max"] == pytest.approx(0.5, abs=2e-3) and f["min"] == pytest.approx(-0.5, abs=2e-3)


# ---------------------------------------------------------------- filter, settling, PFD

def test_fit_lpf_recovers_r_c1_c2():
    f = gains.LPF_FREQS
    w = 2 * np.pi * f
    r, c1, c2 = 10e3, 40e-12, 2.06e-12
    y = 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))
    rr, cc1, cc2, rms = gains.fit_lpf(f, y)
    assert (rr, cc1, cc2) == pytest.approx((r, c1, c2), rel=1e-6)
    assert rms < 1e-9
    with pytest.raises(BenchError):
        gains.fit_lpf(f, -y)                                 # an admittance that is no RC filter
    with pytest.raises(BenchError):
        gains.fit_lpf(f, y[:-1])


def test_settle_time_and_decay_time_exponentials():
    t = np.linspace(0, 10e-6, 20001)
    tau = 0.3e-6
    v = 0.9 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / tau))
    ts, final = gains.settle_time(t, v, 1e-6, 0.01, "v")
    assert final == pytest.approx(0.9, rel=1e-6)
    assert ts == pytest.approx(tau * math.log(100), rel=1e-3)
    d = 0.9 + 0.3 * np.exp(-np.maximum(t - 1e-6, 0) / tau)
    assert gains.decay_time(t, d, 0.9, 1e-6) == pytest.approx(tau, rel=1e-3)
    with pytest.raises(BenchError):                          # not settled at the end
        gains.settle_time(t, np.sin(t * 1e6), 1e-6, 0.01, "v")
    with pytest.raises(BenchError):
        gains.decay_time(t, d, 0.9, 9.99e-6, frac=1e-9)


def test_slowest_in_both_orders():
    a = [("x", 1.0e-7), ("y", 2.0e-7)]
    assert gains.slowest(a) == ("y", 2.0e-7)
    assert gains.slowest(a[::-1]) == ("y", 2.0e-7)
    with pytest.raises(BenchError):
        gains.slowest([])


def pfd_row(dt, peak, side="up"):
    other = "dn" if side == "up" else "up"
    return {"dt": dt, f"{side}_peak": peak, f"{other}_peak": 0.0, f"{side}_w": 0.0, f"{other}_w": 0.0}


def test_dead_zone_interpolated_in_any_order():
    rows = [pfd_row(1.45e-9, 0.0), pfd_row(1.48e-9, 0.3), pfd_row(1.51e-9, 1.2), pfd_row(1.54e-9, 1.7)]
    dz = gains.dead_zone(rows, "up", 1.8)
    assert dz == pytest.approx(1.48e-9 + (0.9 - 0.3) / 0.9 * 0.03e-9, rel=1e-9)
    assert gains.dead_zone(rows[::-1], "up", 1.8) == pytest.approx(dz)
    dn = [pfd_row(-r["dt"], r["up_peak"], "dn") for r in rows]
    assert gains.dead_zone(dn, "dn", 1.8) == pytest.approx(dz)
    with pytest.raises(BenchError):                          # never crosses vdd/2: not bracketed
        gains.dead_zone(rows[:2], "up", 1.8)
    with pytest.raises(BenchError):                          # already above at the smallest error
        gains.dead_zone(rows[2:], "up", 1.8)


def test_width_line_known():
    rows = [{"dt": d, "up_w": 0.998 * (d - 1.42e-9)} for d in (3e-9, 4e-9)]
    s, z = gains.width_line(rows, "up")
    assert s == pytest.approx(0.998) and z == pytest.approx(1.42e-9)
    with pytest.raises(BenchError):
        gains.width_line([{"dt": 3e-9, "up_w": 0.0}, {"dt": 4e-9, "up_w": 1e-9}], "up")


# ---------------------------------------------------------------- plans

def test_oscillator_plan_steps_and_ramps():
    per = {"b15_hi": 0.5e-9, "b15_lo": 0.84e-9, "b00_hi": 1.8e-9, "b00_lo": 3.5e-9}
    plan = gains.plan_oscillator(per)
    bands = sorted(b for g in plan["groups"] for b in g["bands"])
    assert bands == list(range(16))
    g0 = plan["groups"][0]
    assert g0["step"] == pytest.approx(0.5e-9 / gains.PLAN_STEPS)
    for g in plan["groups"]:
        for band, t_sw, t_up, t_top, t_end in g["segments"]:
            assert t_top - t_up >= gains.RAMP_NS * 1e-9 - 1e-15
            assert t_up - t_sw >= gains.DWELL_NS * 1e-9 - 1e-15
    with pytest.raises(BenchError):
        gains.plan_oscillator({**per, "b00_lo": float("nan")})


def test_detector_plan_cycles():
    ring = {"min": -0.58, "sr_fall": -2.29e9}
    edge = {"kit": {"ph_max": 0.62, "delay": 0.38e-9}, "duty": 0.45, "ref_to_smp": 0.31e-9,
            "pul": {0: (0.63e-9, 0.49e-9), 15: (0.64e-9, 4.2e-9)}}
    plan = gains.detector_plan(ring, edge)
    assert len(plan) == 4 + 32 + 4 * len(gains.SAT_CODES)   # two passes, each after two settling cycles; sats last
    more = gains.detector_plan(ring, edge, codes=[3, 4, 11], sat_codes=(3, 11), lead=6)
    assert len(more) == 2 * (6 + 3) + 4 * 2                  # the lead before each pass, at that pass's phase
    assert [c["use"] for c in more[:7]] == [False] * 6 + [True] and more[6]["code"] == 3
    assert more[5]["theta"] == more[6]["theta"] != more[15]["theta"] == more[14]["theta"]
    for c in plan:
        # the ring-like edge's falls are T_OSC apart but for the stretched one, and run past the sampling edge
        assert c["periods"][0][0] <= c["t_smp"] - gains.OSC_LEAD_S + gains.T_OSC
        assert c["periods"][-1][1] >= c["t_smp"]
    used = [c for c in plan if c["kind"] == "near" and c["use"]]
    assert [c["code"] for c in used] == list(range(16)) * 2
    assert len({c["theta"] for c in used[:16]}) == 1 and len({c["theta"] for c in used[16:]}) == 1
    assert used[0]["theta"] < used[16]["theta"]
    assert all(c["kind"] == "sat" for c in plan[4 + 32:])


def test_zero_between_brackets_and_refuses():
    x = [-52e-12, -26e-12, 0.0]
    y = [0.12, -0.02, -0.2]                            # falls with lateness, crosses between the first two
    z = gains.zero_between(x, y, "t")
    assert z == pytest.approx(-52e-12 + 0.12 * 26e-12 / 0.14)
    assert gains.zero_between(x[::-1], y[::-1], "t") == pytest.approx(z)   # order does not matter
    assert gains.zero_between(x, [-0.05, -0.1, -0.2], "t") == pytest.approx(-52e-12 - 0.05 * 26e-12 / 0.05)
    with pytest.raises(BenchError):                    # rises with lateness: a swapped edge
        gains.zero_between(x, [-0.2, -0.02, 0.12], "t")
    with pytest.raises(BenchError):                    # zero far beyond the points
        gains.zero_between(x, [-0.5, -0.51, -0.52], "t")


# ---------------------------------------------------------------- the sampler's memory

def memory_sequence(m, phases, levels, u0=-0.34, slope=-4.7e9, jitter=None, offset=0.0):
    """vsam after each transfer, u_k = (1 - m) v_k + m u_{k-1} + offset, the new sample v_k the phase's own level
    (not on a line: the edge's shape is not assumed) plus slope times the cycle's lateness jitter about it."""
    jitter = np.zeros(len(phases)) if jitter is None else np.asarray(jitter)
    u, out = u0, []
    for k, ph in enumerate(phases):
        v = levels[ph] + slope * jitter[k]
        u = (1 - m) * v + m * u + offset
        out.append(u)
    return np.array(out)


APERTURE_ORDER = [0, 0, 0, 1, 1, 1, 2, 2, 2] + list(gains.MEMORY_PHASES)


@pytest.mark.parametrize("m", [0.0, 0.31, 0.37, 0.43, 0.8])
def test_fit_memory_recovers_a_known_memory(m):
    levels = {0: -0.169, 1: -0.061, 2: 0.071}                    # V about vtrip, not on a line with the phases
    jit = 0.3e-12 * np.sin(np.arange(len(APERTURE_ORDER)) * 1.7)   # the edge lands a little off its plan
    err = np.array([-26e-12 * ph for ph in APERTURE_ORDER]) + jit
    u = memory_sequence(m, APERTURE_ORDER, levels, jitter=jit, offset=-0.004)
    fit = gains.fit_memory(u, APERTURE_ORDER, err)
    assert fit["m"] == pytest.approx(m, abs=1e-9)
    assert fit["resid"] < 1e-9 and fit["n"] == len(APERTURE_ORDER) - 1
    # the settled vsam at each phase's mean lateness: the level plus the transfer's offset over (1 - m)
    order = np.array(APERTURE_ORDER)
    for ph, lv in levels.items():
        at_mean = lv - 4.7e9 * jit[order == ph].mean()
        assert fit["levels"][ph] == pytest.approx(at_mean - 0.004 / (1 - m), abs=1e-9)
    # the same cycles labelled by any other names give the same m
    assert gains.fit_memory(u, [f"p{ph}" for ph in APERTURE_ORDER], err)["m"] == pytest.approx(m, abs=1e-9)


def test_fit_memory_catches_the_wrong_direction_and_a_factor_of_two():
    levels = {0: -0.169, 1: -0.061, 2: 0.071}
    m = 0.35
    right = gains.fit_memory(memory_sequence(m, APERTURE_ORDER, levels), APERTURE_ORDER)["m"]
    swapped = gains.fit_memory(memory_sequence(1 - m, APERTURE_ORDER, levels), APERTURE_ORDER)["m"]
    doubled = gains.fit_memory(memory_sequence(2 * m, APERTURE_ORDER, levels), APERTURE_ORDER)["m"]
    assert right == pytest.approx(m, abs=1e-9)
    assert swapped == pytest.approx(1 - m, abs=1e-9) and abs(swapped - m) > 0.25
    assert doubled == pytest.approx(2 * m, abs=1e-9)
    # a vsam that overshoots (u_k = 1.3 v_k - 0.3 u_(k-1): m = -0.3) is not a share of the old value
    with pytest.raises(BenchError, match="not a share"):
        gains.fit_memory(memory_sequence(-0.3, APERTURE_ORDER, levels), APERTURE_ORDER)


def memory_with_pull(m, phases, levels, pulls, u0=-0.34, step=-0.040):
    """vsam as the pump reads it (u) and just before the next transfer (w): after each read the transfer
    switch's opening moves it by `step`, and cycle k's hold pulls it a further pulls[k]; the transfer shares
    the new sample with w: u_k = (1 - m) v_k + m w_k."""
    w, us, ws = u0, [], []
    for k, ph in enumerate(phases):
        ws.append(w)
        u = (1 - m) * levels[ph] + m * w
        us.append(u)
        w = u + step + pulls[k]
    return np.array(us), np.array(ws)


@pytest.mark.parametrize("m", [0.32, 0.39])
def test_fit_memory_reads_the_old_value_before_the_transfer(m):
    levels = {0: -0.27, 1: -0.12, 2: 0.08}
    pulls = np.zeros(len(APERTURE_ORDER))
    pulls[3] = -0.010                                    # one hold pulled 10 mV (the input stage at ff_cold)
    u, w = memory_with_pull(m, APERTURE_ORDER, levels, pulls)
    fit = gains.fit_memory(u, APERTURE_ORDER, before=w)
    assert fit["m"] == pytest.approx(m, abs=1e-9) and fit["resid"] < 1e-9
    # the level each phase settles to, with the mean shift of w from the last read
    shift = np.mean(w[1:] - u[:-1])
    for ph, lv in levels.items():
        assert fit["levels"][ph] == pytest.approx(lv + m * shift / (1 - m), abs=1e-9)
    # the same cycles fitted on u_(k-1) misread the pull: the fit leaves most of a millivolt, m moves a little
    blind = gains.fit_memory(u, APERTURE_ORDER)
    assert blind["resid"] > 5e-4 and abs(blind["m"] - m) > 1e-4
    # a before-list that does not match the cycles, or is not numbers, fails
    with pytest.raises(BenchError):
        gains.fit_memory(u, APERTURE_ORDER, before=w[:-1])
    with pytest.raises(BenchError):
        gains.fit_memory(u, APERTURE_ORDER, before=np.where(np.arange(w.size) == 2, np.nan, w))


def test_fit_memory_refuses_what_cant_tell_m():
    levels = {0: -0.169, 1: -0.061, 2: 0.071}
    u = memory_sequence(0.35, APERTURE_ORDER, levels)
    with pytest.raises(BenchError):                      # one phase only: vsam never steps
        gains.fit_memory(memory_sequence(0.35, [0] * 9, levels), [0] * 9)
    with pytest.raises(BenchError):                      # too few cycles for the unknowns
        gains.fit_memory(u[:4], APERTURE_ORDER[:4])
    with pytest.raises(BenchError):                      # labels and values disagree
        gains.fit_memory(u, APERTURE_ORDER[:-1])
    with pytest.raises(BenchError):                      # a span too small to mean anything
        gains.fit_memory(0.01 * u, APERTURE_ORDER)
    noisy = u + 0.01 * np.cos(np.arange(u.size) * 2.3)   # 7 mV rms that the recursion does not explain
    with pytest.raises(BenchError, match="leaves"):
        gains.fit_memory(noisy, APERTURE_ORDER)
    with pytest.raises(BenchError):                      # a value that is not a number
        gains.fit_memory(np.where(np.arange(u.size) == 4, np.nan, u), APERTURE_ORDER)


def test_settled_samples_undo_the_memory():
    m = 0.37
    levels = {0: -0.169, 1: -0.061, 2: 0.071}
    u = memory_sequence(m, APERTURE_ORDER, levels)
    v = gains.settled_samples(u, m)
    assert v[0] == pytest.approx(u[0])
    assert v[1:] == pytest.approx([levels[ph] for ph in APERTURE_ORDER[1:]], abs=1e-12)
    assert gains.settled_samples(u, 0.0) == pytest.approx(list(u))         # m = 0: the held values themselves
    for bad in (1.0, -0.2, float("nan")):
        with pytest.raises(BenchError):
            gains.settled_samples(u, bad)


def test_code_gains_settled_through_the_memory():
    """The detector's first cycle of a pass still carries part of the other pass's phase: with the settled samples
    (settled_samples) code_gains gives the settled slope and the settled charge at zero lateness; the held values
    themselves would not."""
    G, sr, m = 15e-15, -5.6e9, 0.37
    q_of = lambda v: -0.3e-15 + G * v                            # noqa: E731
    s_e, s_l = sr * -18e-12, sr * 7e-12
    held = [(1 - m) * s_l + m * 0.2]                               # a cycle at the late phase after a far one
    held.append((1 - m) * s_l + m * held[-1])
    held.append((1 - m) * s_e + m * held[-1])                      # the early cycle follows the late ones
    held.append((1 - m) * s_l + m * held[-1])                      # the late cycle follows the early one
    v = gains.settled_samples(held, m)
    assert v[2] == pytest.approx(s_e) and v[3] == pytest.approx(s_l)
    rows = [cycle(0, -1 / 64, -18e-12, held[2], q_of(held[2]), sample=v[2]),
            cycle(0, 1 / 64, 7e-12, held[3], q_of(held[3]), sample=v[3])]
    g = gains.code_gains(rows, -2.3e9)
    assert g["kpd"] == pytest.approx(-G * sr, rel=1e-9)
    assert g["q0"] == pytest.approx(q_of(0.0), rel=1e-9)
    lagged = gains.code_gains([dict(r, sample=r["held"]) for r in rows], -2.3e9)
    assert abs(lagged["kpd"] / g["kpd"] - 1) > 0.3                 # without the memory: far off


# ---------------------------------------------------------------- the gear switch's step and the window detector

def test_gear_step_known_answer():
    t = np.linspace(0, 5e-6, 50001)
    v = 0.9 + np.where(t > 2e-6, 0.4e-3 * (1 - np.exp(-(t - 2e-6) / 20e-9)), 0.0)     # +0.4 mV settling in 20 ns
    assert gains.gear_step(t, v, 2e-6) == pytest.approx(0.4e-3, rel=1e-3)
    assert gains.gear_step(t, 1.8 - v, 2e-6) == pytest.approx(-0.4e-3, rel=1e-3)      # the other sign
    with pytest.raises(BenchError):
        gains.gear_step(t, v, 4.5e-6)                    # the read after the edge lies past the run


def settled_z(lat):
    """A settled z against lateness (V) like the window run's about the held value's zero at 0: +0.445 V tanh
    over 25 ps early (17.8 mV/ps at the zero), -0.45 V tanh over 50 ps late (9 mV/ps)."""
    x = np.asarray(lat, dtype=float)
    return np.where(x < 0, 0.445 * np.tanh(-x / 25e-12), -0.45 * np.tanh(x / 50e-12))


def simulated_window_run(m, thr_hi=0.34, thr_lo=-0.26, center=-48e-12, regions=None, early_shift=0.15):
    """The window run's reads (window_reads' rows) of a sampler with memory m on settled_z and two ideal
    comparators (win_hi above thr_hi, win_lo below thr_lo, decided on z): the cycles of window_cycles(center),
    their lateness landing late of the plan on the early side by early_shift of its distance (as the sampler moves
    osc's crossing there), z starting at -0.7 V."""
    cyc = gains.window_cycles(center, regions) if regions else gains.window_cycles(center)
    z, out = -0.7, []
    for code, th, st, use, kind in cyc:
        planned = th * gains.T_OSC - center
        err = center + (planned * (1 - early_shift) if planned < 0 else planned)
        z = (1 - m) * float(settled_z(err - center)) + m * z
        out.append({"err": err, "z": z, "use": use, "hi": z > thr_hi, "lo": z < thr_lo})
    return out


def true_edges(thr_hi, thr_lo, center=-48e-12):
    return center - 25e-12 * math.atanh(thr_hi / 0.445), center + 50e-12 * math.atanh(-thr_lo / 0.45)


@pytest.mark.parametrize("m", [0.455, 0.30])
def test_window_edges_known_answer(m):
    reads = simulated_window_run(m)
    l_hi, l_lo, thr_hi, thr_lo = gains.window_edges(reads, m, -48e-12)
    t_hi, t_lo = true_edges(0.34, -0.26)
    # within a step's bracket of the truth (the thresholds within half a bracket)
    assert l_hi == pytest.approx(t_hi, abs=1.5e-12) and l_lo == pytest.approx(t_lo, abs=1.5e-12)
    assert thr_hi == pytest.approx(0.34, abs=0.015) and thr_lo == pytest.approx(-0.26, abs=0.015)
    # the same run without the memory's correction, or with twice it, lands off by more than that
    for wrong in (0.0, min(0.95, 2 * m)):
        try:
            w_hi, w_lo, _, _ = gains.window_edges(reads, wrong, -48e-12)
        except gains.NotBracketed:
            continue
        assert abs(w_hi - t_hi) > 1.5e-12 or abs(w_lo - t_lo) > 1.5e-12
    # a narrower window the other way round: its edges follow
    n_hi, n_lo, _, _ = gains.window_edges(simulated_window_run(m, thr_hi=0.30, thr_lo=-0.24), m, -48e-12)
    t2_hi, t2_lo = true_edges(0.30, -0.24)
    assert n_hi == pytest.approx(t2_hi, abs=1.5e-12) and n_lo == pytest.approx(t2_lo, abs=1.5e-12)
    assert n_hi > l_hi and n_lo < l_lo


def test_window_threshold_brackets_in_any_order():
    reads = [{"z": z, "hi": z > 0.3, "lo": z < -0.2, "use": True, "err": 0.0} for z in (0.31, 0.29, 0.25, -0.21, -0.19)]
    for rr in (reads, reads[::-1]):
        thr, (lo, hi) = gains.window_threshold(rr, "hi")
        assert (lo, hi) == (0.29, 0.31) and thr == pytest.approx(0.30)
        thr, (lo, hi) = gains.window_threshold(rr, "lo")
        assert (lo, hi) == (-0.21, -0.19) and thr == pytest.approx(-0.20)


@pytest.mark.parametrize("garble, error", [
    (lambda r: [dict(x, hi=not x["hi"]) for x in r], BenchError),                    # win_hi in the wrong sense
    (lambda r: [dict(x, hi=x["hi"] or abs(x["z"] - 0.22) < 0.06) for x in r], BenchError),   # states overlap
    (lambda r: [dict(x, hi=False) for x in r], gains.NotBracketed),                   # win_hi never on
    (lambda r: [dict(x, lo=True) for x in r], BenchError),                            # win_lo on with win_hi
    (lambda r: [x for x in r if not 0.25 < x["z"] < 0.37], gains.NotBracketed),       # bracket too wide
    (lambda r: [dict(x, z=float("nan")) if k == 3 else x for k, x in enumerate(r)], BenchError),   # garbled z
    (lambda r: r[:3], BenchError),                                                    # too few cycles
])
def test_window_edges_refuse_garbled(garble, error):
    with pytest.raises(error):
        gains.window_edges(garble(simulated_window_run(0.455)), 0.455, -48e-12)


def test_window_edges_not_bracketed_by_a_short_region():
    # the early region ending before the early edge: no crossing there (the wider run is due)
    reads = simulated_window_run(0.455, regions=((-42e-12, -39e-12), (25e-12, 46e-12)))
    with pytest.raises(gains.NotBracketed):
        gains.window_edges(reads, 0.455, -48e-12)
    with pytest.raises(BenchError):
        gains.window_threshold(reads, "middle")


def test_window_sides_take_each_edge_alone():
    # the early region ending before the early edge: win_hi not bracketed, win_lo found as from the whole run (within
    # 0.2 ps: its first cycles follow other ones through the memory)
    short = simulated_window_run(0.455, regions=((-42e-12, -39e-12), (25e-12, 46e-12)))
    got, missed = gains.window_sides(short, 0.455, -48e-12)
    assert set(got) == {"lo"} and set(missed) == {"hi"} and isinstance(missed["hi"], gains.NotBracketed)
    whole = gains.window_edges(simulated_window_run(0.455), 0.455, -48e-12)
    _, t_lo = true_edges(0.34, -0.26)
    assert got["lo"][0] == pytest.approx(t_lo, abs=1.5e-12) and got["lo"][0] == pytest.approx(whole[1], abs=0.2e-12)
    assert got["lo"][1] == pytest.approx(whole[3], abs=0.015)
    # the late region short instead: the other way round
    got, missed = gains.window_sides(simulated_window_run(0.455, regions=((-42e-12, -21e-12), (25e-12, 28e-12))),
                                     0.455, -48e-12)
    assert set(got) == {"hi"} and set(missed) == {"lo"}
    assert got["hi"][0] == pytest.approx(whole[0], abs=0.2e-12)
    # asked for one side alone, only that one is looked for; a garbled run still fails
    got, missed = gains.window_sides(short, 0.455, -48e-12, sides=("lo",))
    assert set(got) == {"lo"} and not missed
    with pytest.raises(BenchError):
        gains.window_sides([dict(x, lo=True) for x in short], 0.455, -48e-12)
    with pytest.raises(BenchError):
        gains.window_side(short, 0.455, -48e-12, "middle")


def test_wide_regions_of_the_missed_edges_in_order():
    hi, lo = gains.WIN_WIDE_S
    assert gains.wide_regions({"hi": None}) == (hi,)
    assert gains.wide_regions({"lo": None}) == (lo,)
    assert gains.wide_regions({"lo": None, "hi": None}) == (hi, lo) == gains.wide_regions({"hi": None, "lo": None})
    for bad in ({}, {"middle": None}, {"hi": None, "x": None}):
        with pytest.raises(BenchError):
            gains.wide_regions(bad)


class _WindowRun:
    """A stand-in for gains.Run in window_stage: notes only."""
    def __init__(self):
        self.notes = []

    def note(self, s):
        self.notes.append(s)


def _fake_window_runs(monkeypatch, first_regions, wide_thr=(0.34, -0.26), late=1.2e-9):
    calls = []

    def fake(run, name, ring, edge, v30, center, regions):
        calls.append((name, regions))
        if name == "window":
            assert regions == gains.WIN_REGIONS_S
            return simulated_window_run(0.455, regions=first_regions, center=center), late
        return simulated_window_run(0.455, thr_hi=wide_thr[0], thr_lo=wide_thr[1], regions=regions,
                                    center=center), late + 0.1e-9
    monkeypatch.setattr(gains, "window_run", fake)
    return calls


def test_window_stage_runs_again_only_the_edge_it_missed(monkeypatch):
    t_hi, t_lo = true_edges(0.34, -0.26)
    # both edges bracketed: one run
    calls = _fake_window_runs(monkeypatch, gains.WIN_REGIONS_S)
    ld = gains.window_stage(_WindowRun(), None, None, 0.9, -48e-12, 0.455)
    assert [c[0] for c in calls] == ["window"] and ld["runs"] == ["window"]
    assert ld["l_hi"] == pytest.approx(t_hi, abs=1.5e-12) and ld["l_lo"] == pytest.approx(t_lo, abs=1.5e-12)
    assert ld["strobe_s"] == pytest.approx(1.2e-9)
    # the early edge missed: the second run covers the early wide region alone, and the late edge stays the first
    # run's (a second run whose late threshold were other would show)
    calls = _fake_window_runs(monkeypatch, ((-42e-12, -39e-12), (25e-12, 46e-12)), wide_thr=(0.34, -0.20))
    r = _WindowRun()
    ld = gains.window_stage(r, None, None, 0.9, -48e-12, 0.455)
    assert calls == [("window", gains.WIN_REGIONS_S), ("window_wide", (gains.WIN_WIDE_S[0],))]
    assert ld["l_hi"] == pytest.approx(t_hi, abs=1.5e-12) and ld["l_lo"] == pytest.approx(t_lo, abs=1.5e-12)
    assert ld["runs"] == ["window", "window_wide"] and ld["strobe_s"] == pytest.approx(1.3e-9)
    assert any("win_hi alone" in n for n in r.notes)
    # the late edge missed: the late wide region alone, the early edge from the first run
    calls = _fake_window_runs(monkeypatch, ((-42e-12, -21e-12), (25e-12, 28e-12)), wide_thr=(0.30, -0.26))
    ld = gains.window_stage(_WindowRun(), None, None, 0.9, -48e-12, 0.455)
    assert calls[1] == ("window_wide", (gains.WIN_WIDE_S[1],))
    assert ld["l_hi"] == pytest.approx(t_hi, abs=1.5e-12) and ld["l_lo"] == pytest.approx(t_lo, abs=1.5e-12)


def test_window_stage_fails_where_the_wide_run_misses_too(monkeypatch):
    # win_hi never on in the wide run either (a threshold above every z): the stage fails, no edge from nowhere
    _fake_window_runs(monkeypatch, ((-42e-12, -39e-12), (25e-12, 46e-12)), wide_thr=(0.9, -0.26))
    with pytest.raises(gains.NotBracketed):
        gains.window_stage(_WindowRun(), None, None, 0.9, -48e-12, 0.455)
    # an output changing past the read: fails
    _fake_window_runs(monkeypatch, gains.WIN_REGIONS_S, late=30e-9)
    with pytest.raises(BenchError):
        gains.window_stage(_WindowRun(), None, None, 0.9, -48e-12, 0.455)


def test_settled_curve_undoes_the_memory_and_skips_jumps():
    m = 0.4
    lat = [-30e-12 + 3e-12 * k for k in range(8)]
    z, reads = -0.5, []
    for k, x in enumerate(lat):
        z = (1 - m) * (0.1 - 8e9 * x) + m * z
        reads.append({"err": x, "z": z, "use": k > 0})
    pts = gains.settled_curve(reads, m, jump_max=1.0)
    assert [p[0] for p in pts] == lat[1:]
    assert all(v == pytest.approx(0.1 - 8e9 * x, abs=1e-12) for x, v in pts)
    # the first used cycles follow a jump: left out at the default limit
    assert len(gains.settled_curve(reads, m)) < len(pts)
    with pytest.raises(BenchError):
        gains.settled_curve(reads[:1], m)


def test_curve_crossing_falls_once():
    pts = [(-3e-12, 0.2), (0.0, 0.1), (3e-12, -0.05)]
    assert gains.curve_crossing(pts[::-1], 0.0, "zero") == pytest.approx(2e-12)
    assert gains.curve_crossing(pts, 0.15, "x") == pytest.approx(-1.5e-12)
    for bad in ([(0.0, 0.1), (1e-12, 0.2)], pts[:1], pts + [(6e-12, 0.1)], [(0.0, 0.1), (0.0, -0.1)]):
        with pytest.raises(gains.NotBracketed):
            gains.curve_crossing(bad, 0.0, "zero")


def test_window_cycles_cover_the_regions():
    cyc = gains.window_cycles(-47e-12)
    used = [c[1] * gains.T_OSC for c in cyc if c[3]]
    assert min(used) == pytest.approx(-89e-12) and max(used) == pytest.approx(-1e-12)    # -47 - 42, -47 + 46 ps
    assert len(used) == 8 + 8                                                          # 3 ps steps, ends included
    assert sum(1 for c in cyc if not c[3]) == 2 * gains.WIN_LEAD and all(c[0] == gains.WIN_CODE for c in cyc)
    wide = gains.window_cycles(-47e-12, gains.WIN_WIDE_S)
    assert sum(1 for c in wide if c[3]) == 16 + 13


def test_wave_value_interpolates_periodically():
    wave = [0.0, -0.1, -0.2, 0.1]
    assert gains.wave_value(wave, 0.125) == pytest.approx(-0.05)
    assert gains.wave_value(wave, 0.875) == pytest.approx(0.05)                   # between the last and the first
    assert gains.wave_value(wave, -0.125) == pytest.approx(0.05)                  # periodic


def test_window_in_wave_known_answer():
    # a wave of -4 V/ns about the crossing (128 points at 1.2 GHz), the aperture 41 ps: a window from 61 ps to
    # 21 ps before osc's crossing is +0.08 / -0.08 V of the model's sample
    f = 1.2e9
    wave = [-4e9 * (k / 128) / f if k < 64 else -4e9 * (k / 128 - 1) / f for k in range(128)]
    u_hi, u_lo = gains.window_in_wave(-61e-12, -21e-12, 41e-12, wave, f_cal=f)
    assert u_hi == pytest.approx(0.08, rel=1e-3) and u_lo == pytest.approx(-0.08, rel=1e-3)
    with pytest.raises(BenchError):
        gains.window_in_wave(-21e-12, -61e-12, 41e-12, wave, f_cal=f)            # edges swapped


def test_sat_codes_of_the_measured_codes():
    assert gains.sat_codes_of(range(16)) == tuple(gains.SAT_CODES)
    assert gains.sat_codes_of([13, 3, 4, 5, 11, 12]) == (3, 5, 13)    # first, nearest the middle (8), last
    assert gains.sat_codes_of([11, 3]) == (3, 11) and gains.sat_codes_of([7]) == (7,)
    assert gains.sat_codes_of([2, 9, 4]) == (2, 4, 9)
    for bad in ([], [3, 16], [-1]):
        with pytest.raises(BenchError):
            gains.sat_codes_of(bad)


def test_fill_saturation_over_measured_codes_only():
    codes = [None] * 16
    for k in (3, 4, 5, 11, 12, 13):
        codes[k] = {"tau": 0.5e-9 + 0.25e-9 * k}
    for k in gains.sat_codes_of([3, 4, 5, 11, 12, 13]):
        codes[k].update(qsat_pos=3e-6 * codes[k]["tau"], qsat_neg=-2e-6 * codes[k]["tau"])
    out = gains.fill_saturation(codes)
    for k in (3, 4, 5, 11, 12, 13):
        assert out[k]["qsat_pos"] == pytest.approx(3e-6 * out[k]["tau"], rel=1e-9)
        assert out[k]["qsat_neg"] == pytest.approx(-2e-6 * out[k]["tau"], rel=1e-9)
    assert out[12].get("qsat_pos_interpolated") and out[0] is None and out[7] is None
    codes[13] = {"tau": codes[13]["tau"]}                  # the last measured code without its saturating cycles
    with pytest.raises(BenchError):
        gains.fill_saturation(codes)


# ---------------------------------------------------------------- the handover run

def test_handover_plan_known_cycles():
    plan = gains.handover_plan(reads=5, fll=10, locked=3, lead=2)
    hi, lo = plan["hops"]
    assert (hi["side"], hi["due"], hi["fall"], hi["rise"], hi["step"]) == ("hi", (1, 0), 3, 13, 10)
    assert (lo["side"], lo["due"], lo["fall"], lo["rise"], lo["step"]) == ("lo", (0, 1), 18, 28, 25)
    assert plan["back"] == [18] and plan["cycles"] == 34 and plan["reads"] == 5
    for bad in (dict(reads=0), dict(fll=2, lead=2), dict(lead=0), dict(locked=0)):
        with pytest.raises(BenchError):
            gains.handover_plan(**bad)


CORE = """* a level above
.subckt drill_core ref_in en ss_en win_hi win_lo vdd vss
Xrefbuf  ref_in smp ref_clk vdd vss drill_refbuf
Xbias    en nbias pbias vmid vdd vss drill_bias
Xpulser  smp ss_en trim0 trim1 trim2 trim3 pul vdd vss drill_pulser
Xsampler osc smp vsam vdd vss drill_sampler
Xpump    vsam vtrip pul ss_en nbias vctrl vdd vss drill_pump
Xvco     vctrl b0 b1 b2 b3 osc ck vtrip vdd vss drill_vco
Xlockdet vsam vtrip smp
+ en win_hi win_lo vdd vss drill_lockdet
Cw_smp   smp vss 5f
Cw_ck    ck  vss 2f
.ends drill_core
"""


def test_core_lines_take_drill_cores_own_wiring():
    inst, wires = gains.core_lines(CORE)
    assert inst[-1] == "Xlockdet vsam vtrip smp en win_hi win_lo vdd vss drill_lockdet"   # a continuation joined
    assert len(inst) == len(gains.HO_BLOCKS) and not any("drill_vco" in ln for ln in inst)
    assert wires == ["Cw_smp smp vss 5f"]                 # ck is no net of the blocks taken
    # the real drill_core holds every block of the run once
    real, _ = gains.core_lines((gains.benchlib.ROOT / "blocks" / "drill_core.spice").read_text())
    assert [ln.split()[-1] for ln in real] == list(gains.HO_BLOCKS)
    for garbled in (CORE.replace("Xbias", "* Xbias"), CORE.replace("Xpump ", "Xpump2 smp ss_en drill_pump\nXpump "),
                    CORE.replace(".subckt drill_core", ".subckt drill_top"), ""):
        with pytest.raises(BenchError):
            gains.core_lines(garbled)


def synthetic_handover(plan, reads_hi, reads_lo, vdd=1.8, mid=None):
    """Waves of a handover run that give the reads listed for each hop (the rest of the run's Q low)."""
    n = plan["cycles"]
    t = np.arange(0.0, gains.ref_mid(n - 1) + 10e-9, 0.05e-9)

    def square(delay):
        phase = (t - gains.HO_T0_S - 0.25e-9 - delay) % gains.T_REF
        v = np.where((phase < gains.T_REF / 2) & (t > gains.HO_T0_S), vdd, 0.0)
        v[t > gains.ref_mid(n - 1) + 5e-9] = 0.0
        return v
    ref, clk = square(0.0), square(0.4e-9)
    ss = np.full(t.size, vdd)
    for h in plan["hops"]:
        ss[(t > gains.ref_mid(h["fall"]) + 1e-9) & (t <= gains.ref_mid(h["rise"]) + 1e-9)] = 0.0
    qh, ql = np.zeros(t.size), np.zeros(t.size)
    for h, reads in zip(plan["hops"], (reads_hi, reads_lo)):
        for j, (a, b) in enumerate(reads):
            k = h["rise"] + 1 + j
            sel = (t > gains.ref_mid(k) + 0.4e-9 + 0.5e-9) & (t <= gains.ref_mid(k + 1) + 0.4e-9 + 0.5e-9)
            qh[sel], ql[sel] = a * vdd, b * vdd
    if mid is not None:
        qh[np.searchsorted(t, mid - 1e-9):np.searchsorted(t, mid + 1e-9)] = vdd / 2
    return t, {"v(ref_in)": ref, "v(ref_clk)": clk, "v(ss_en)": ss, "v(qwh)": qh, "v(qwl)": ql}


def test_handover_reads_known_answer():
    plan = gains.handover_plan(reads=6, fll=8, locked=3, lead=2)
    hi = [(0, 0), (0, 0), (1, 0), (1, 0), (1, 0), (1, 0)]
    lo = [(1, 0), (0, 1), (0, 1), (0, 1), (0, 1), (0, 1)]
    t, w = synthetic_handover(plan, hi, lo)
    hops = gains.handover_reads(t, w, plan, 1.8)
    assert [h["side"] for h in hops] == ["hi", "lo"] and hops[0]["reads"] == hi and hops[1]["reads"] == lo
    assert hops[0]["rise_s"] == pytest.approx(gains.ref_mid(plan["hops"][0]["rise"]) + 1e-9, abs=0.1e-9)
    figs = gains.handover_figures(hops)
    assert figs["misreads"] == 3 and figs["blind"] == {"hi": 2, "lo": 1} and figs["blind_samples"] == 2


def test_handover_reads_refuse_garbled_waves():
    plan = gains.handover_plan(reads=4, fll=8, locked=3, lead=2)
    ok = [(1, 0)] * 4
    t, w = synthetic_handover(plan, ok, [(0, 1)] * 4)
    # a Q between the logic levels at a read
    t2, w2 = synthetic_handover(plan, ok, [(0, 1)] * 4,
                                mid=gains.ref_mid(plan["hops"][0]["rise"] + 2) + 0.4e-9 + gains.HO_READ_AFTER_S)
    with pytest.raises(BenchError, match="no logic level"):
        gains.handover_reads(t2, w2, plan, 1.8)
    # ss_en that never falls again, a missing reference edge, a run cut short
    w3 = dict(w, **{"v(ss_en)": np.full(t.size, 1.8)})
    cut = t < gains.ref_mid(plan["cycles"] - 2)
    w4 = {k: v[cut] for k, v in w.items()}
    w5 = dict(w, **{"v(ref_in)": np.where(np.abs(t - gains.ref_mid(5) - 5e-9) < 6e-9, 0.0, w["v(ref_in)"])})
    for tt, ww in ((t, w3), (t[cut], w4), (t, w5)):
        with pytest.raises(BenchError):
            gains.handover_reads(tt, ww, plan, 1.8)


def test_handover_figures_pick_the_worst_hop_and_the_last_miss():
    def hop(side, due, reads):
        return {"side": side, "due": due, "reads": reads}
    hi, lo = (1, 0), (0, 1)
    # the worse hop in either order
    a = gains.handover_figures([hop("hi", hi, [(0, 0)] * 3 + [hi] * 5), hop("lo", lo, [(1, 0)] + [lo] * 7)])
    b = gains.handover_figures([hop("hi", hi, [(0, 0)] + [hi] * 7), hop("lo", lo, [(1, 0)] * 3 + [lo] * 5)])
    assert (a["blind_samples"], a["misreads"], b["blind_samples"], b["misreads"]) == (3, 4, 3, 4)
    # a due read, then a miss: the blind count runs to the last miss
    c = gains.handover_figures([hop("hi", hi, [hi, (0, 0), hi, hi]), hop("lo", lo, [lo] * 4)])
    assert c["blind"] == {"hi": 2, "lo": 0} and c["misreads"] == 1
    # a hop whose last read is not due: no blind count, misreads still counted
    d = gains.handover_figures([hop("hi", hi, [(0, 0)] * 4), hop("lo", lo, [lo] * 4)])
    assert d["blind"]["hi"] is None and d["blind_samples"] is None and d["misreads"] == 4
    # every read due
    assert gains.handover_figures([hop("hi", hi, [hi] * 4), hop("lo", lo, [lo] * 4)])["blind_samples"] == 0
    for garbled in ([], [hop("hi", hi, [])], [hop("hi", hi, [(1, 0, 0)])], [hop("hi", hi, [(2, 0)])]):
        with pytest.raises(BenchError):
            gains.handover_figures(garbled)


def test_window_blind_samples_is_a_count(tmp_path):
    for bad in (-1.0, 2.5):
        p = full_params()
        p["win_blind_samples"] = bad
        with pytest.raises(BenchError):
            gains.write_params(p, tmp_path / "x.txt")


def test_replica_level_reads_its_run():
    import handover

    class FakeRun:
        vdd = 1.8

        def __init__(self, log):
            self.log, self.decks = log, []

        def head(self, title):
            return f"* {title}\n"

        def run(self, name, text):
            self.decks.append((name, text))
            return self.log
    run = FakeRun("junk\ngains_replica_vtrip = 7.801e-01\ngains_replica_done = 1\n")
    assert handover.replica_level(run) == pytest.approx(0.7801)
    name, deck = run.decks[0]
    assert name == "replica" and "Xvco vctrl hi hi hi hi osc ck vtrip vdd vss drill_vco" in deck and "\nop\n" in deck
    for bad in ("gains_replica_vtrip = 1.62\n", "gains_replica_vtrip = 0.1\n", "gains_replica_vtrip = nan-ish\n", "nothing\n"):
        with pytest.raises(BenchError):
            handover.replica_level(FakeRun(bad))
