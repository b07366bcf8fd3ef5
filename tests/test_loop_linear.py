"""Tests of model/loop_linear.py: the loop against a closed-form second-order type-II loop, the sampled loop gain
against its Poisson sum, the gains taken from a parameter file (a factor of 2 caught), the worst over channels in
either order, and garbled inputs, which must fail. Every file is written into tmp_path."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_linear as ll  # noqa: E402

F_REF = 40e6
GRID = [round(0.4 + 0.1 * i, 3) for i in range(11)]


def second_order(wn, zeta):
    """Closed forms of H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2): -3 dB bandwidth (Hz) and peaking
    (dB). |H|^2 = (1 + 4 z^2 x) / ((1 - x)^2 + 4 z^2 x), x = (w / wn)^2; its maximum is at
    x* = (sqrt(1 + 8 z^2) - 1) / (4 z^2)."""
    a = 1 + 2 * zeta ** 2
    bw = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    h2 = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return bw, 10 * math.log10(h2)


def type2_loop(wn, zeta, **kw):
    """A Loop whose continuous-time L is wn^2 (1 + s 2 zeta / wn) / s^2 (C2 = 0): tau_z = 2 zeta / wn,
    wn^2 = beta 2 pi K_vco / C1."""
    c1, kvco = 40e-12, 1e9
    r = 2 * zeta / wn / c1
    beta = wn ** 2 * c1 / (2 * math.pi * kvco)
    return ll.Loop(beta=beta, r=r, c1=c1, c2=0.0, kvco=kvco, f_ref=F_REF, **kw)


@pytest.mark.parametrize("fn_mhz,zeta", [(1.0, 0.707), (0.6, 1.2), (1.5, 0.45)])
def test_continuous_matches_second_order_type2(fn_mhz, zeta):
    wn = 2 * math.pi * fn_mhz * 1e6
    loop = type2_loop(wn, zeta, continuous=True)
    bw, pk = loop.bandwidth_peaking()
    bw0, pk0 = second_order(wn, zeta)
    assert bw == pytest.approx(bw0, rel=1e-6)
    assert pk == pytest.approx(pk0, abs=1e-4)
    # omega_c of docs/architecture.md (beta R 2 pi K_vco) is 2 zeta wn for this loop
    assert loop.omega_c() == pytest.approx(2 * zeta * wn, rel=1e-12)


def test_factor_of_two_in_gain_is_caught():
    wn, zeta = 2 * math.pi * 1e6, 0.707
    loop = type2_loop(wn, zeta, continuous=True)
    doubled = ll.Loop(beta=2 * loop.beta, r=loop.r, c1=loop.c1, c2=0.0, kvco=loop.kvco, f_ref=F_REF, continuous=True)
    bw0, _ = second_order(wn, zeta)
    bw2, _ = second_order(math.sqrt(2) * wn, math.sqrt(2) * zeta)     # wn^2 and zeta^2 both double
    assert doubled.bandwidth_peaking()[0] == pytest.approx(bw2, rel=1e-6)
    assert abs(doubled.bandwidth_peaking()[0] / bw0 - 1) > 0.3


def test_sampled_gain_equals_poisson_sum():
    loop = ll.Loop(beta=2e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, delay=0.65e-9, tau=1.25e-9)
    n = np.arange(-30000, 30001)
    for f in (3e4, 1e6, 7e6, 19e6):
        direct = np.sum(loop.l_p(2j * np.pi * (f + n * F_REF)))
        assert loop.l_d(f) == pytest.approx(direct, rel=1e-7)


def test_sampled_tends_to_continuous_far_below_f_ref():
    kw = dict(beta=2e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9)
    fast = ll.Loop(f_ref=40e9, delay=1e-12, tau=1e-12, **kw)
    cont = ll.Loop(f_ref=40e9, continuous=True, **kw)
    for a, b in zip(fast.bandwidth_peaking(), cont.bandwidth_peaking()):
        assert a == pytest.approx(b, rel=2e-3, abs=2e-3)
    # at 40 MHz the sampling and the pulse's delay move the response: the model does not drop them
    slow = ll.Loop(f_ref=F_REF, delay=0.65e-9, tau=1.25e-9, **kw)
    cont40 = ll.Loop(f_ref=F_REF, continuous=True, **kw)
    assert abs(slow.bandwidth_peaking()[0] / cont40.bandwidth_peaking()[0] - 1) > 0.02


def test_pulse_past_the_period_fails():
    with pytest.raises(ll.ModelError):
        ll.Loop(beta=2e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, delay=20e-9, tau=6e-9)


# ---------------------------------------------------------------- parameter and choices files

def params_text(kpd=4e-5, kvco=1e9, c2=2e-12, quadratic=0.0, drop=None, extra="", memory=0.0):
    """A complete synthetic parameter file: band b runs f = 600 MHz + 50 MHz b + kvco (v - 0.9) + quadratic
    (v - 0.9)^2 on the grid 0.4..1.4 V; every trim code has the detector gain kpd (C/s); the sampler's memory is
    `memory` (0: none)."""
    lines = ["# synthetic parameters for tests/test_loop_linear.py", "corner tt", "source schematic",
             "vdd_v 1.8", "temp_c 27", f"f_ref_hz {F_REF:g}", "bias_settle_s 1e-6", "vmid_v 0.9",
             "preset_tau_s 2e-7", "r_ohm 10000", "c1_f 4e-11", f"c2_f {c2:g}", "leak_a 1e-12",
             f"vctrl_grid_v {len(GRID)} " + " ".join(f"{v:g}" for v in GRID)]
    for b in range(16):
        fs = [600e6 + 50e6 * b + kvco * (v - 0.9) + quadratic * (v - 0.9) ** 2 for v in GRID]
        lines.append(f"fvco_hz_b{b:02d} {len(GRID)} " + " ".join(f"{f:.9g}" for f in fs))
    lines += ["kpd_cal_f_hz 1.2e9", "sr_lock_v_per_s -2.85e9",
              "wave_v 8 0.5 0.35 0 -0.35 -0.5 -0.35 0 0.35",
              "tau_pul_s 16 " + " ".join(f"{0.5e-9 + 0.25e-9 * k:.6g}" for k in range(16)),
              "pul_start_s 6.5e-10",
              "kpd_c_per_s 16 " + " ".join(f"{kpd:g}" for _ in range(16)),
              "q0_c 16 " + " ".join("0" for _ in range(16)),
              "qsat_pos_c 16 " + " ".join("3e-15" for _ in range(16)),
              "qsat_neg_c 16 " + " ".join("-3e-15" for _ in range(16)),
              "icp_up_a 2e-5", "icp_dn_a -2e-5", "pfd_dz_up_s 1.5e-9", "pfd_dz_dn_s 1.5e-9", "pfd_slope 1",
              "div_delay_s 3e-10", "ref_to_smp_s 2e-10", "ref_to_clk_s 3e-10", f"sam_memory {memory:g}",
              "r_gear_ohm 2.6e3", "gear_step_v 1e-4", "icp_gear_up_a 8e-5", "icp_gear_dn_a -8e-5",
              "icp_fine_up_a 5e-6", "icp_fine_dn_a -5e-6", "pfd_wmin_s 1e-10", "aperture_s 4.1e-11",
              "win_hi_v 0.08", "win_lo_v -0.08", "win_strobe_s 1.26e-8", "win_blind_samples 0"]
    if drop:
        lines = [ln for ln in lines if not ln.startswith(drop + " ")]
    return "\n".join(lines) + "\n" + extra


def choices_text(order=None, trim=3, trims=None):
    """Channel N in band N - 16 (f = 600 + 50 (N - 16) MHz reaches 40 N MHz at vctrl 0.9 + (40 N - 600 - 50 (N - 16))
    MHz / K_vco), trim 3 (or trims[N])."""
    chans = list(ll.CHANNELS) if order is None else order
    rows = [f"{ch} {band_for(ch)} {trims[ch] if trims else trim}" for ch in chans]
    return "# channel band trim\n" + "\n".join(rows) + "\n"


def band_for(ch):
    # 40 N MHz against 600 + 50 b MHz at 0.9 V: b = round((40 N - 600) / 50), within 0..15
    return min(15, max(0, round((40 * ch - 600) / 50)))


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_beta_and_kvco_from_the_parameter_file(tmp_path):
    kpd, kvco = 4e-5, 1.1e9
    params = ll.load_params(write(tmp_path, "p.txt", params_text(kpd=kpd, kvco=kvco)))
    loop, vc = ll.channel_loop(params, 30, band_for(30), 3)
    f = 30 * F_REF
    # beta = kpd(f) / (2 pi f T_ref), kpd(f) = kpd f / f_cal
    assert loop.beta == pytest.approx(kpd * (f / 1.2e9) / (2 * math.pi * f / F_REF), rel=1e-12)
    assert loop.beta == pytest.approx(kpd / (2 * math.pi * 1.2e9 / F_REF), rel=1e-12)
    assert loop.kvco == pytest.approx(kvco, rel=1e-9)
    f0 = 600e6 + 50e6 * band_for(30)
    assert vc == pytest.approx(0.9 + (f - f0) / kvco, abs=1e-9)
    assert loop.tau == pytest.approx(0.5e-9 + 0.25e-9 * 3)
    assert loop.delay == pytest.approx(6.5e-10)


def test_kvco_is_the_smooth_slope_not_a_grid_segment(tmp_path):
    # f = ... + kvco (v - 0.9) + q (v - 0.9)^2: the true slope at v is kvco + 2 q (v - 0.9)
    kvco, q = 1e9, 1.5e9
    params = ll.load_params(write(tmp_path, "p.txt", params_text(kvco=kvco, quadratic=q)))
    for ch in (17, 22, 30):
        vc, k = ll.lock_point(params, band_for(ch), ch * F_REF)
        true = kvco + 2 * q * (vc - 0.9)
        assert k == pytest.approx(true, rel=1e-6)     # Akima's cubic is exact on a parabola


def test_model_figures_from_files_match_second_order(tmp_path):
    """With C2 far below C1 and no sampling, every channel is a second-order type-II loop of wn^2 =
    beta 2 pi K_vco / C1 and zeta = wn R C1 / 2."""
    kpd, kvco = 4e-5, 1e9
    p = write(tmp_path, "p.txt", params_text(kpd=kpd, kvco=kvco, c2=1e-18))
    c = write(tmp_path, "c.txt", choices_text())
    figs, rows = ll.figures(p, c, continuous=True)
    beta = kpd / (2 * math.pi * 1.2e9 / F_REF)
    wn = math.sqrt(beta * 2 * math.pi * kvco / 4e-11)
    zeta = wn * 1e4 * 4e-11 / 2
    bw0, pk0 = second_order(wn, zeta)
    assert figs["bw_min_mhz"] == pytest.approx(bw0 / 1e6, rel=1e-4)
    assert figs["bw_max_mhz"] == pytest.approx(bw0 / 1e6, rel=1e-4)
    assert figs["peaking_db"] == pytest.approx(pk0, abs=1e-3)
    # a factor of 2 in the detector's gain moves the figures past any tolerance
    p2 = write(tmp_path, "p2.txt", params_text(kpd=2 * kpd, kvco=kvco, c2=1e-18))
    figs2, _ = ll.figures(p2, c, continuous=True)
    assert figs2["bw_min_mhz"] / figs["bw_min_mhz"] > 1.3


def test_worst_over_channels_in_both_orders(tmp_path):
    p = write(tmp_path, "p.txt", params_text())
    trims = {ch: (0 if ch == 20 else 15 if ch == 27 else 3) for ch in ll.CHANNELS}
    kpds = dict(enumerate(np.linspace(2e-5, 8e-5, 16)))
    text = params_text().replace("kpd_c_per_s 16 " + " ".join("4e-05" for _ in range(16)),
                                 "kpd_c_per_s 16 " + " ".join(f"{kpds[k]:g}" for k in range(16)))
    p = write(tmp_path, "p.txt", text)
    fwd = write(tmp_path, "fwd.txt", choices_text(trims=trims))
    rev = write(tmp_path, "rev.txt", choices_text(order=list(reversed(ll.CHANNELS)), trims=trims))
    f1, rows1 = ll.figures(p, fwd)
    f2, rows2 = ll.figures(p, rev)
    assert f1 == f2
    bw = {r["channel"]: r["bw_hz"] for r in rows1}
    assert f1["bw_min_mhz"] == pytest.approx(bw[20] / 1e6)     # trim 0: the least gain
    assert f1["bw_max_mhz"] == pytest.approx(bw[27] / 1e6)     # trim 15: the greatest
    assert f1["bw_max_mhz"] > 1.5 * f1["bw_min_mhz"]
    # worst() itself, given the rows in either order
    assert ll.worst(rows1) == ll.worst(list(reversed(rows1)))


def test_cli_prints_figures(tmp_path, capsys):
    p = write(tmp_path, "p.txt", params_text())
    c = write(tmp_path, "c.txt", choices_text())
    assert ll.main([str(p), str(c), "--csv", str(tmp_path / "t.csv")]) == 0
    out = capsys.readouterr().out
    for name in ("bw_min_mhz", "bw_max_mhz", "peaking_db"):
        assert any(line.startswith(f"{name} = ") for line in out.splitlines())
    assert len((tmp_path / "t.csv").read_text().splitlines()) == 16


@pytest.mark.parametrize("mutate", [
    lambda t: t.replace("r_ohm 10000\n", ""),                              # missing key
    lambda t: t + "r_ohm 10000\n",                                         # repeated key
    lambda t: t + "bogus_key 1\n",                                         # unknown key
    lambda t: t.replace("c1_f 4e-11", "c1_f 4e-11x"),                      # not a number
    lambda t: t.replace("c1_f 4e-11", "c1_f nan"),                         # not finite
    lambda t: t.replace("c1_f 4e-11", "c1_f 4e-11 5"),                     # two tokens for a scalar
    lambda t: t.replace("kpd_c_per_s 16 ", "kpd_c_per_s 15 "),             # count disagrees
    lambda t: t.replace("tau_pul_s 16 5e-10", "tau_pul_s 16 -5e-10"),      # a negative pulse
    lambda t: t.replace("r_ohm 10000", "r_ohm 0"),                         # no resistor
    lambda t: t.replace("source schematic", "source guess"),               # unknown source
    lambda t: t.replace("vctrl_grid_v 11 0.4 0.5", "vctrl_grid_v 11 0.5 0.4"),  # grid not rising
])
def test_garbled_parameter_file_fails(tmp_path, mutate):
    p = write(tmp_path, "p.txt", mutate(params_text()))
    with pytest.raises(ll.ModelError):
        ll.load_params(p)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ll.ModelError):
        ll.load_params(tmp_path / "none.txt")
    with pytest.raises(ll.ModelError):
        ll.load_choices(tmp_path / "none.txt")
    assert ll.main([str(tmp_path / "none.txt"), str(tmp_path / "none2.txt")]) == 1


@pytest.mark.parametrize("mutate", [
    lambda t: t.replace("\n30 ", "\n#30 "),           # a channel missing
    lambda t: t + "30 13 3\n",                         # a channel twice
    lambda t: t + "31 13 3\n",                         # outside 16..30
    lambda t: t.replace("\n16 1 3", "\n16 16 3"),      # band out of range
    lambda t: t.replace("\n16 1 3", "\n16 1 16"),      # trim out of range
    lambda t: t.replace("\n16 1 3", "\n16 1 3.5"),     # not an integer
    lambda t: t.replace("\n16 1 3", "\n16 1"),         # a field short
])
def test_garbled_choices_fail(tmp_path, mutate):
    text = choices_text()
    assert "\n16 1 3" in text
    c = write(tmp_path, "c.txt", mutate(text))
    with pytest.raises(ll.ModelError):
        ll.load_choices(c)


def test_unreachable_channel_fails(tmp_path):
    p = write(tmp_path, "p.txt", params_text())
    c = write(tmp_path, "c.txt", choices_text().replace("\n30 12 3", "\n30 0 3"))
    assert "\n30 0 3" in c.read_text()
    with pytest.raises(ll.ModelError):
        ll.figures(p, c)


# ---------------------------------------------------------------- an independent time-domain check of H(f)

def time_domain_response(loop, f, periods=64, per_period=16, memory=0.0):
    """The loop simulated in time, exactly (matrix exponentials of the filter and the ring's phase between events):
    at each sample t_k = k T the error e_k = phi_ref(t_k) - phi(t_k) is the new sample; the pump's input keeps the
    share `memory` of its last value, u_k = (1 - m) e_k + m u_{k-1} (the sampler's transfer, by its recursion, not
    by M(z)), and sets a pump pulse of charge beta T u_k, width tau, d after the sample. phi_ref = cos(2 pi f t).
    Returns the complex amplitude of the output phase at f from the last `periods` periods (per_period points
    each), after as many periods of settling."""
    from scipy.linalg import expm
    t_ref, r, c1, c2, k = loop.t_ref, loop.r, loop.c1, loop.c2, loop.kvco
    # state [phi, v2 (vctrl), v1 (C1)], input I into vctrl
    a = np.array([[0, 2 * np.pi * k, 0], [0, -1 / (r * c2), 1 / (r * c2)], [0, 1 / (r * c1), -1 / (r * c1)]])
    b = np.array([0, 1 / c2, 0])

    cache = {}

    def step(x, current, dt):
        key = round(dt * 1e18)
        if key not in cache:
            m = np.zeros((4, 4))
            m[:3, :3], m[:3, 3] = a * dt, b * dt
            cache[key] = expm(m)
        e = cache[key]
        return e[:3, :3] @ x + e[:3, 3] * current

    x = np.zeros(3)
    u = 0.0
    out_t, out_phi = [], []
    sub = t_ref / per_period
    for n in range(2 * periods):
        t0 = n * t_ref
        err = math.cos(2 * np.pi * f * t0) - x[0]
        u = (1 - memory) * err + memory * u
        current = loop.beta * t_ref * u / loop.tau
        # the record: points at t0 + j sub; the pulse [d, d + tau] lies inside the first sub-interval or two
        edges = sorted({0.0, loop.delay, loop.delay + loop.tau, *[j * sub for j in range(per_period + 1)]})
        tt = 0.0
        for e_next in edges[1:]:
            if n >= periods and any(abs(tt - j * sub) < 1e-18 for j in range(per_period)):
                out_t.append(t0 + tt)
                out_phi.append(x[0])
            on = loop.delay <= tt < loop.delay + loop.tau - 1e-18
            x = step(x, current if on else 0.0, e_next - tt)
            tt = e_next
    out_t, out_phi = np.array(out_t), np.array(out_phi)
    return 2 * np.mean(out_phi * np.exp(-2j * np.pi * f * out_t))


@pytest.mark.parametrize("cycles", [1, 3, 5])
def test_time_domain_loop_matches_h(cycles):
    loop = ll.Loop(beta=3e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, delay=0.65e-9, tau=1.25e-9)
    periods = 64
    f = cycles * F_REF / periods
    # settle: the loop's slowest pole is near 1 / (R C1) = 0.4 us: 64 periods (1.6 us) settle it well
    got = time_domain_response(loop, f, periods=periods)
    want = loop.h(f)
    assert abs(got - want) < 0.002 * abs(want)
    # the continuous-time L / (1 + L) is further off than that: the sampling is in the model, not dropped
    cont = ll.Loop(beta=3e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, continuous=True).h(f)
    assert abs(cont - want) > 2 * abs(got - want)


@pytest.mark.parametrize("memory,cycles", [(0.37, 1), (0.37, 3), (0.6, 5)])
def test_time_domain_loop_with_memory_matches_h(memory, cycles):
    """The pole of the sampler's memory against the recursion u_k = (1 - m) e_k + m u_{k-1} in time."""
    kw = dict(beta=3e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, delay=0.65e-9, tau=1.25e-9)
    loop = ll.Loop(memory=memory, **kw)
    periods = 96          # the memory slows the loop's settling a little: more periods than without
    f = cycles * F_REF / periods
    got = time_domain_response(loop, f, periods=periods, memory=memory)
    want = loop.h(f)
    assert abs(got - want) < 0.002 * abs(want)
    # the loop without the memory is off by more than that: the pole is in the model
    bare = ll.Loop(**kw).h(f)
    assert abs(bare - want) > 5 * abs(got - want)


def test_memory_zero_is_the_loop_without_it(tmp_path):
    """m = 0 gives L_p / (1 + L_d) exactly, and the figures of a file with sam_memory 0 are those of the loop
    built without the memory."""
    kw = dict(beta=2e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, delay=0.65e-9, tau=1.25e-9)
    loop = ll.Loop(memory=0.0, **kw)
    f = np.logspace(4, math.log10(F_REF / 2), 200)
    s = 2j * np.pi * f
    assert np.allclose(loop.mem(f), 1.0, rtol=0, atol=0)
    assert np.allclose(loop.h(f), loop.l_p(s) / (1 + loop.l_d(f)), rtol=1e-14, atol=0)
    path = loop.z(s) * 2 * np.pi * loop.kvco / s
    assert np.allclose(loop.current_to_phase(f), path / (1 + loop.l_d(f)), rtol=1e-14, atol=0)
    assert ll.Loop(**kw).bandwidth_peaking() == loop.bandwidth_peaking()
    p = write(tmp_path, "p.txt", params_text())
    c = write(tmp_path, "c.txt", choices_text())
    params = ll.load_params(p)
    assert params["sam_memory"] == 0.0
    loop30, _ = ll.channel_loop(params, 30, band_for(30), 3)
    assert loop30.memory == 0.0
    figs, rows = ll.figures(p, c)
    for r in rows:
        plain = ll.Loop(beta=r["beta_a_per_rad"], r=1e4, c1=4e-11, c2=2e-12, kvco=r["kvco_hz_per_v"], f_ref=F_REF,
                        delay=6.5e-10, tau=0.5e-9 + 0.25e-9 * 3)
        bw, pk = plain.bandwidth_peaking()
        assert r["bw_hz"] == pytest.approx(bw, rel=1e-9) and r["peaking_db"] == pytest.approx(pk, abs=1e-9)


@pytest.mark.parametrize("memory", [0.1, 0.37, 0.43, 0.8])
def test_memory_pole_dc_gain_and_phase(memory):
    """M(z) = (1 - m) / (1 - m z^-1): unit gain at dc (kpd is the settled gain), phase -atan2(m sin wT, 1 - m cos wT),
    |M| = (1 - m) / sqrt(1 - 2 m cos wT + m^2)."""
    loop = ll.Loop(beta=2e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, delay=0.65e-9, tau=1.25e-9,
                   memory=memory)
    assert loop.mem(0.0) == pytest.approx(1.0, abs=1e-15)
    f = np.array([1e5, 1e6, 2.5e6, 7e6, 19e6])
    wt = 2 * np.pi * f / F_REF
    m = memory
    assert np.angle(loop.mem(f)) == pytest.approx(-np.arctan2(m * np.sin(wt), 1 - m * np.cos(wt)), abs=1e-12)
    assert np.abs(loop.mem(f)) == pytest.approx((1 - m) / np.sqrt(1 - 2 * m * np.cos(wt) + m * m), rel=1e-12)
    # the pole lags: at f_ref / 16 (2.5 MHz) m = 0.37 gives 12.1 degrees (atan(0.1416 / 0.6582), worked by hand)
    if memory == 0.37:
        assert math.degrees(-np.angle(loop.mem(2.5e6))) == pytest.approx(12.14, abs=0.01)
    # a memory in the wrong direction (a lead, z = -m) is not this: the sign of the phase is caught
    lead = (1 + m) / (1 + m * np.exp(-1j * wt))
    assert np.all(np.angle(lead) > 0) and np.all(np.angle(loop.mem(f)) < 0)
    # the memory lowers the phase margin and raises the peaking against the loop without it
    bare = ll.Loop(beta=2e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, delay=0.65e-9, tau=1.25e-9)
    assert loop.unity_gain()[1] < bare.unity_gain()[1]
    assert loop.bandwidth_peaking()[1] > bare.bandwidth_peaking()[1]


@pytest.mark.parametrize("memory", [-0.1, 1.0, 1.5, float("nan")])
def test_memory_out_of_range_fails(memory):
    with pytest.raises(ll.ModelError):
        ll.Loop(beta=2e-7, r=1e4, c1=40e-12, c2=2e-12, kvco=1e9, f_ref=F_REF, memory=memory)


@pytest.mark.parametrize("mutate,message", [
    (lambda t: t.replace("sam_memory 0\n", ""), "missing key(s) sam_memory"),
    (lambda t: t.replace("sam_memory 0\n", "sam_memory zero\n"), "is not a number"),
    (lambda t: t.replace("sam_memory 0\n", "sam_memory 0.4 0.4\n"), "takes one number"),
    (lambda t: t.replace("sam_memory 0\n", "sam_memory 1\n"), "must lie in 0 <= m < 1"),
    (lambda t: t.replace("sam_memory 0\n", "sam_memory -0.3\n"), "must lie in 0 <= m < 1"),
])
def test_missing_or_garbled_memory_fails(tmp_path, mutate, message):
    text = params_text()
    assert "sam_memory 0\n" in text
    p = write(tmp_path, "p.txt", mutate(text))
    with pytest.raises(ll.ModelError, match=message.replace("(", r"\(").replace(")", r"\)")):
        ll.load_params(p)
    c = write(tmp_path, "c.txt", choices_text())
    assert ll.main([str(p), str(c)]) == 1


def partial_text(codes, window=False):
    """params_text with every per-code entry outside `codes` not measured ('-'), and the window's keys too
    unless window: a partial file as benches/gains.py writes it (complete=False)."""
    out = []
    for line in params_text(kpd=4e-5).splitlines():
        key, *rest = line.split()
        if key in ll.ARRAYS16:
            vals = rest[1:]
            line = f"{key} 16 " + " ".join(v if k in codes else "-" for k, v in enumerate(vals))
        elif key in ("win_hi_v", "win_lo_v", "win_strobe_s", "win_blind_samples") and not window:
            line = f"{key} -"
        out.append(line)
    return "\n".join(out) + "\n"


def test_partial_file_read_only_when_asked_and_refused_at_an_unmeasured_trim(tmp_path):
    path = write(tmp_path, "p.txt", partial_text({3, 11}))
    with pytest.raises(ll.ModelError):            # a reader that wants a complete file refuses '-'
        ll.load_params(path)
    params = ll.load_params(path, complete=False)
    assert math.isnan(params["kpd_c_per_s"][4]) and params["kpd_c_per_s"][3] == pytest.approx(4e-5)
    assert math.isnan(params["win_hi_v"])
    full = ll.load_params(write(tmp_path, "f.txt", params_text(kpd=4e-5)))
    loop, vc = ll.channel_loop(params, 30, band_for(30), 3)
    ref, vref = ll.channel_loop(full, 30, band_for(30), 3)
    assert loop.beta == pytest.approx(ref.beta, rel=1e-12) and vc == pytest.approx(vref, abs=1e-12)
    assert loop.bandwidth_peaking()[0] == pytest.approx(ref.bandwidth_peaking()[0], rel=1e-9)
    with pytest.raises(ll.ModelError, match="not measured"):   # a trim whose detector the file does not hold
        ll.channel_loop(params, 30, band_for(30), 4)
    # the figures over channels: every channel at a measured trim, and one channel at an unmeasured one
    ok = write(tmp_path, "c.txt", choices_text(trim=3))
    figs, _ = ll.figures(path, ok, complete=False)
    assert figs == pytest.approx(ll.figures(tmp_path / "f.txt", ok)[0], rel=1e-9)
    trims = {ch: 3 for ch in ll.CHANNELS} | {20: 5}
    with pytest.raises(ll.ModelError, match="trim 5"):
        ll.figures(path, write(tmp_path, "c5.txt", choices_text(trims=trims)), complete=False)


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("r_ohm 10000", "r_ohm -"),          # only the sampler's, window's and per-code keys may be '-'
    lambda s: s.replace("kpd_c_per_s 16 - - - 4e-05", "kpd_c_per_s 16 - - - x"),   # a garbled entry is still refused
    lambda s: s.replace("sam_memory 0", "sam_memory -"),    # a sampler not measured: the channel's loop refuses it
])
def test_partial_file_refuses_what_it_may_not_leave_out(tmp_path, edit):
    text = partial_text({3})
    assert edit(text) != text
    path = write(tmp_path, "p.txt", edit(text))
    with pytest.raises(ll.ModelError):
        params = ll.load_params(path, complete=False)
        ll.channel_loop(params, 30, band_for(30), 3)
