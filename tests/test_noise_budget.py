"""Tests of model/noise_budget.py: the ISF extraction on synthetic crossings with a known answer, the phase noise
formula and the integration of known spectra to known jitter (a factor of 2 and a wrong sign caught), the reading
of ngspice's noise files and of the netlist, and garbled or missing inputs, which must fail. Every file is written
into tmp_path; nothing here runs ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise_budget as nb  # noqa: E402

T = 833.3e-12


# ---------------------------------------------------------------- the ISF from kicks

def true_h(x):
    """A known ISF (rad/C): a sine with a dc term, like a ring node's."""
    return 2e13 * np.sin(2 * np.pi * x) + 3e12


def synthetic_run(h=true_h, q=1e-15, kicks=24, spacing=2, settle=1.0, noise_s=20e-15, sign=1, seed=1):
    """Crossing sequences of a ring (six sequences: three nodes, two edges) with kicks of charge sign*q, each
    shifting every later crossing by dt = -h(x) q T / (2 pi), x the kick's phase after the unperturbed falling
    crossing of sequence 0; crossings inside the settling window get extra junk; a slow drift and crossing noise
    are added. Returns (sequences, kick times, settle list, true x, true h, t_fall0)."""
    rng = np.random.default_rng(seed)
    t_fall0 = 10e-9
    offsets = [0.0, 0.5 * T, T / 6, T / 6 + 0.5 * T, T / 3, T / 3 + 0.5 * T]
    n_per = 8 + kicks * spacing + 4
    kt, xs, hs, dts = [], [], [], []
    shift = 0.0
    for i in range(kicks):
        tk = t_fall0 + (3 + i * spacing + (i + 0.37) / kicks) * T
        x = ((tk - t_fall0 - shift) / T) % 1
        dt = -h(x) * sign * q * T / (2 * np.pi)
        kt.append(tk), xs.append(x), hs.append(h(x)), dts.append(dt)
        shift += dt
    kt, dts = np.array(kt), np.array(dts)
    seqs = []
    for off in offsets:
        n = np.arange(n_per)
        t = t_fall0 + off + n * T + 2e-16 * n ** 2 - 1e-18 * n ** 3
        for i, tk in enumerate(kt):
            t = t + np.where(t >= tk, dts[i], 0.0)
            t = t + np.where((t > tk) & (t < tk + settle * T), 0.3e-12, 0.0)    # the kick's transient
        seqs.append(t + rng.normal(0, noise_s, t.shape))
    return seqs, kt, [settle] * kicks, np.array(xs), np.array(hs), t_fall0


def test_isf_extraction_recovers_a_known_isf():
    seqs, kt, settle, xs, hs, t0 = synthetic_run()
    period, dt, offsets, resid = nb.fit_kicks(seqs, kt, settle, T, 9e-9)
    assert period == pytest.approx(T, rel=1e-5)
    assert resid < 40e-15
    h = nb.isf_from_steps(dt, 1e-15, period)
    x = nb.kick_phases(kt, dt, offsets[0], period)
    assert np.max(np.abs(x - xs)) < 2e-3
    assert np.max(np.abs(h - hs)) < 0.02 * np.max(np.abs(hs))
    # a factor of 2 or a swapped sign would be far outside that
    assert np.max(np.abs(2 * h - hs)) > 0.3 * np.max(np.abs(hs))
    assert np.max(np.abs(-h - hs)) > 0.3 * np.max(np.abs(hs))


def test_isf_sign_follows_the_kick():
    """Kicks that draw charge (q < 0) give steps of the other sign; read with their own sign they give the same ISF,
    read with the wrong sign its negative, which the known answer catches."""
    seqs, kt, settle, xs, hs, t0 = synthetic_run(sign=-1)
    period, dt, offsets, _ = nb.fit_kicks(seqs, kt, settle, T, 9e-9)
    x = nb.kick_phases(kt, dt, offsets[0], period)
    assert np.max(np.abs(x - xs)) < 2e-3
    right = nb.isf_from_steps(dt, -1e-15, period)
    wrong = nb.isf_from_steps(dt, 1e-15, period)
    assert np.max(np.abs(right - hs)) < 0.02 * np.max(np.abs(hs))
    assert np.max(np.abs(wrong - hs)) > 1.5 * np.max(np.abs(hs))
    # a later crossing is a phase lag: positive dt gives negative h
    assert np.all(nb.isf_from_steps([1e-12], 1e-15, T) < 0)


def test_isf_of_a_bias_node_is_its_frequency_sensitivity():
    """A dc ISF h (rad/C) means a dc current i moves the frequency by h i / (2 pi): a constant-h ring kicked gives
    back that constant."""
    seqs, kt, settle, xs, hs, t0 = synthetic_run(h=lambda x: -3e13 + 0 * x, kicks=6, spacing=5, settle=3.0)
    period, dt, offsets, resid = nb.fit_kicks(seqs, kt, settle, T, 9e-9)
    h = nb.isf_from_steps(dt, 1e-15, period)
    assert np.allclose(h, -3e13, rtol=0.01)


def test_fit_fails_on_a_skipped_crossing():
    seqs, kt, settle, *_ = synthetic_run()
    seqs[2] = np.delete(seqs[2], 30)
    with pytest.raises(nb.NoiseError):
        nb.fit_kicks(seqs, kt, settle, T, 9e-9)


def test_fit_fails_on_kicks_without_crossings_between():
    seqs, kt, settle, *_ = synthetic_run()
    kt2 = kt.copy()
    kt2[5] = kt2[4] + 0.1 * T             # no crossing between kick 4 and kick 5
    with pytest.raises(nb.NoiseError):
        nb.fit_kicks(seqs, kt2, settle, T, 9e-9)
    with pytest.raises(nb.NoiseError):
        nb.fit_kicks(seqs, kt[::-1], settle, T, 9e-9)    # times not rising


def test_periodic_interpolation():
    x = np.array([0.9, 0.1, 0.4])
    h = np.array([9.0, 1.0, 4.0])
    assert nb.periodic_interp(x, h, 0.25) == pytest.approx(2.5)
    assert nb.periodic_interp(x, h, 0.0) == pytest.approx(5.0)        # across the wrap: 9 at 0.9, 1 at 1.1
    assert nb.periodic_interp(x, h, 1.25) == pytest.approx(2.5)
    with pytest.raises(nb.NoiseError):
        nb.periodic_interp([0.2], [1.0], 0.5)


# ---------------------------------------------------------------- the phase noise of a device

def test_cyclostationary_formula_known_answers():
    f = np.array([1e4, 1e6])
    n = 64
    x = np.arange(n) / n
    sw = np.full(n, 4e-23)
    sfl = np.outer(np.ones(n), 1e-20 * 1e6 / f)         # 1/f
    # constant h: white and flicker both pass: (h^2 S_w + h^2 S_fl) / omega^2
    h = np.full(n, 2e13)
    got = nb.cyclo_sphi(h, sw, sfl, f)
    want = (2e13 ** 2 * (4e-23 + 1e-20 * 1e6 / f)) / (2 * np.pi * f) ** 2
    assert np.allclose(got, want, rtol=1e-12)
    # an ISF with no dc term up-converts no flicker: only <h^2> S_w = h0^2 / 2 S_w is left
    hs = 2e13 * np.sin(2 * np.pi * x)
    got = nb.cyclo_sphi(hs, sw, sfl, f)
    assert np.allclose(got, (2e13 ** 2 / 2 * 4e-23) / (2 * np.pi * f) ** 2, rtol=1e-9)
    # |h| in place of h would let flicker through: the sign of the ISF counts
    assert np.all(nb.cyclo_sphi(np.abs(hs), sw, sfl, f) > 10 * got)
    # noise only where h is positive (a device that conducts half the cycle): flicker sees <h alpha> = h0 / pi
    on = (np.sin(2 * np.pi * x) > 0).astype(float)
    got = nb.cyclo_sphi(hs, sw * on, sfl * on[:, None], f)
    want = (np.mean(hs ** 2 * on) * 4e-23 + np.mean(hs * on) ** 2 * 1e-20 * 1e6 / f) / (2 * np.pi * f) ** 2
    assert np.allclose(got, want, rtol=1e-12)
    assert np.mean(hs * on) == pytest.approx(2e13 / np.pi, rel=0.01)


def test_cyclostationary_formula_rejects_bad_input():
    with pytest.raises(nb.NoiseError):
        nb.cyclo_sphi(np.ones(4), np.ones(3), np.ones((4, 2)), np.array([1.0, 2.0]))
    with pytest.raises(nb.NoiseError):
        nb.cyclo_sphi(np.ones(4), -np.ones(4), np.ones((4, 2)), np.array([1.0, 2.0]))


# ---------------------------------------------------------------- integration to jitter

def test_flat_phase_noise_integrates_to_known_jitter():
    f = np.logspace(4, math.log10(20e6), 801)
    l = -100.0
    s = 2 * 10 ** (l / 10) * np.ones_like(f)
    sigma = nb.jitter_s(f, s, 1.2e9)
    want = math.sqrt(2 * 1e-10 * (20e6 - 1e4)) / (2 * math.pi * 1.2e9)     # 8.38 ps
    assert sigma == pytest.approx(want, rel=1e-4)
    assert sigma * 1e12 == pytest.approx(8.386, abs=0.002)
    assert np.allclose(nb.l_dbc(s), l)


def test_one_over_f2_phase_noise_integrates_to_known_jitter():
    f = np.logspace(3, 8, 2001)
    k = 1e2                                  # S_phi = k / f^2: L(1 MHz) = 10 log10(k / 2e12) = -103 dBc/Hz
    sigma = nb.jitter_s(f, k / f ** 2, 1.2e9)
    want = math.sqrt(k * (1 / 1e4 - 1 / 20e6)) / (2 * math.pi * 1.2e9)
    assert sigma == pytest.approx(want, rel=1e-4)


def test_integration_needs_the_whole_band():
    f = np.logspace(5, 7, 100)
    with pytest.raises(nb.NoiseError):
        nb.jitter_s(f, np.ones_like(f), 1.2e9)
    f = np.logspace(4, 8, 100)
    with pytest.raises(nb.NoiseError):
        nb.jitter_s(f, -np.ones_like(f), 1.2e9)


def test_fom_and_a_noiseless_source():
    assert nb.fom_db(1e-12, 1e-3) == pytest.approx(-240.0)
    assert nb.fom_db(2e-12, 1e-3) == pytest.approx(-240.0 + 20 * math.log10(2))
    with pytest.raises(nb.NoiseError):
        nb.fom_db(0.0, 1e-3)
    with pytest.raises(nb.NoiseError):
        nb.require_noise("a source", np.zeros(10))
    with pytest.raises(nb.NoiseError):
        nb.require_noise("a source", np.array([1.0, np.nan]))
    nb.require_noise("a source", np.array([1e-20, 2e-20]))


def test_reference_table():
    assert nb.reference_l(10e3) == pytest.approx(-138.5)
    assert nb.reference_l(1e6) == pytest.approx(-143.0)
    assert nb.reference_l(math.sqrt(10e3 * 100e3)) == pytest.approx((-138.5 - 143) / 2)


# ---------------------------------------------------------------- ngspice's files

RAW_HEAD = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {nvar}
No. Points: {npts}
Variables:
"""


def raw_text(names, table, plotname="Noise Spectral Density Curves"):
    out = RAW_HEAD.format(nvar=len(names), npts=len(table)).replace("Noise Spectral Density Curves", plotname)
    for j, n in enumerate(names):
        out += f"\t{j}\t{n}\tvoltage-density\n"
    out += "Values:\n"
    for i, row in enumerate(table):
        out += f" {i}\t{row[0]:.10e}\n" + "".join(f"\t{v:.10e}\n" for v in row[1:])
    return out


def noise_table():
    f = np.array([1e3, 1e4, 1e5, 1e6])
    mos_fl = 1e-10 * np.sqrt(1e3 / f)                # A/sqrt(Hz)
    mos_id = np.full(4, 3e-12)
    mos_rd = np.full(4, 1e-12)
    r_th = np.full(4, 2e-12)
    total = np.sqrt(mos_fl ** 2 + mos_id ** 2 + mos_rd ** 2 + r_th ** 2)
    dev = np.sqrt(mos_fl ** 2 + mos_id ** 2 + mos_rd ** 2)
    names = ["frequency", "inoise_spectrum", "onoise.m.xa.msky130_fd_pr__nfet_01v8",
             "onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xa.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xa.msky130_fd_pr__nfet_01v8.rd", "onoise_r.xr.rbody", "onoise_r.xr.rbody_1overf",
             "onoise_r.xr.rbody_thermal", "onoise_spectrum"]
    cols = [f, total * 7, dev, mos_fl, mos_id, mos_rd, r_th, np.zeros(4), r_th, total]
    return names, np.column_stack(cols), (f, mos_fl, mos_id, mos_rd, r_th)


def test_noise_components_split_white_and_flicker(tmp_path):
    names, table, (f, fl, idn, rd, rth) = noise_table()
    p = tmp_path / "n.raw"
    p.write_text(raw_text(names, table))
    freq, comps = nb.noise_components(nb.read_raw_ascii(p))
    assert np.allclose(freq, f)
    assert set(comps) == {"m.xa.msky130_fd_pr__nfet_01v8", "r.xr.rbody"}
    w, flk = comps["m.xa.msky130_fd_pr__nfet_01v8"]
    assert np.allclose(w, idn ** 2 + rd ** 2, rtol=1e-9)
    assert np.allclose(flk, fl ** 2, rtol=1e-9)
    w, flk = comps["r.xr.rbody"]
    assert np.allclose(w, rth ** 2, rtol=1e-9) and np.all(flk == 0)


def test_noise_components_missing_one_fails(tmp_path):
    names, table, _ = noise_table()
    keep = [j for j, n in enumerate(names) if not n.endswith(".rd")]
    p = tmp_path / "n.raw"
    p.write_text(raw_text([names[j] for j in keep], table[:, keep]))
    with pytest.raises(nb.NoiseError):
        nb.noise_components(nb.read_raw_ascii(p))


@pytest.mark.parametrize("mutate", [
    lambda t: t.replace("Values:\n", ""),                       # no values
    lambda t: t.replace("No. Points: 4", "No. Points: 5"),      # counts disagree
    lambda t: t.replace("1.0000000000e+03", "1.0e+03x", 1),     # not a number
    lambda t: t.replace("Flags: real", "Flags: complex"),       # not a real plot
    lambda t: t.replace("\t3\t", "\t7\t", 1),                   # variable lines garbled
    lambda t: t[: len(t) // 2],                                 # cut short
])
def test_garbled_raw_fails(tmp_path, mutate):
    names, table, _ = noise_table()
    p = tmp_path / "n.raw"
    p.write_text(mutate(raw_text(names, table)))
    with pytest.raises(nb.NoiseError):
        nb.noise_components(nb.read_raw_ascii(p))


def test_raw_missing_or_of_another_analysis(tmp_path):
    with pytest.raises(nb.NoiseError):
        nb.read_raw_ascii(tmp_path / "none.raw")
    names, table, _ = noise_table()
    p = tmp_path / "n.raw"
    p.write_text(raw_text(names, table, plotname="Transient Analysis"))
    with pytest.raises(nb.NoiseError):
        nb.noise_components(nb.read_raw_ascii(p))


def test_loglog_interp():
    f = np.array([1e3, 1e5])
    v = np.array([1e-20, 1e-22])
    assert nb.loglog_interp(f, v, np.array([1e4]))[0] == pytest.approx(1e-21, rel=1e-9)
    assert np.all(nb.loglog_interp(f, np.zeros(2), np.array([1e4])) == 0)


def test_read_wave(tmp_path):
    p = tmp_path / "w.dat"
    t = np.linspace(0, 1e-9, 200)
    np.savetxt(p, np.column_stack([t, np.sin(t * 1e10), np.cos(t * 1e10)]))
    w = nb.read_wave(p, ["a", "b"])
    assert np.allclose(w["b"], np.cos(t * 1e10))
    with pytest.raises(nb.NoiseError):
        nb.read_wave(p, ["a"])                       # a column too many
    p.write_text(p.read_text().replace("e", "x", 3))
    with pytest.raises(nb.NoiseError):
        nb.read_wave(p, ["a", "b"])
    with pytest.raises(nb.NoiseError):
        nb.read_wave(tmp_path / "none.dat", ["a", "b"])


# ---------------------------------------------------------------- the netlist

NETLIST = """* test netlist
.subckt cellx ci mi p co mo vdd vss
XMA1 a1 qa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 xa ci a1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA10 a3 ci vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cellx
.subckt drill_clkbuf ck clk_en clk_out vdd vss
XMI0N ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=1
XMI0P ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1
.ends drill_clkbuf
"""
DIV = """.subckt drill_div ck nsel0 nsel1 nsel2 nsel3 div_out vdd vss
X0 ck  mo1 nsel0 co0 mo0 vdd vss cellx
X1 co0 mo2 nsel1 co1 mo1 vdd vss cellx
.ends drill_div
"""


def test_ck_load_copies_the_gates_on_ck():
    lines = nb.ck_load_lines(NETLIST, DIV)
    assert len(lines) == 4
    assert "Xckl_div_XMA4 vdd ck vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29" in lines[0]
    assert lines[1].startswith("Xckl_div_XMA10 vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.84")
    assert lines[2].startswith("Xckl_buf_XMI0N vss ck vss vss") and lines[3].startswith("Xckl_buf_XMI0P vdd ck vdd vdd")


def test_ck_load_fails_when_ck_drives_something_else():
    bad = NETLIST.replace("XMA10 a3 ci vss vss", "XMA10 ci a3 vss vss")      # ck on a drain
    with pytest.raises(nb.NoiseError):
        nb.ck_load_lines(bad, DIV)
    with pytest.raises(nb.NoiseError):
        nb.ck_load_lines(NETLIST.replace("drill_clkbuf", "other_buf"), DIV)


def test_subckt_and_device_reading():
    ports, lines = nb.subckt_lines(NETLIST, "cellx")
    assert ports == ["ci", "mi", "p", "co", "mo", "vdd", "vss"]
    name, nodes, model, params = nb.device(lines, "XMA4")
    assert nodes == ["xa", "ci", "a1", "vdd"] and model == "sky130_fd_pr__pfet_01v8_hvt" and "pd=2.58" in params
    with pytest.raises(nb.NoiseError):
        nb.device(lines, "XMNONE")
    with pytest.raises(nb.NoiseError):
        nb.subckt_lines(NETLIST, "drill_vco")


def test_cli_needs_its_inputs(capsys):
    assert nb.main([]) == 1
    assert "noise budget failed" in capsys.readouterr().err


def test_plot_rejects_a_garbled_table(tmp_path):
    p = tmp_path / "noise.csv"
    p.write_text("# title\nf_hz,ring_free,total\n1e4,-80,x\n")
    assert nb.main(["--plot", str(p), str(tmp_path / "a.png")]) == 1
    assert nb.main(["--plot", str(tmp_path / "none.csv"), str(tmp_path / "a.png")]) == 1


def test_kick_schedule_is_20_to_50_kicks_in_rising_time():
    sched, nper = nb.kick_schedule(20e-9, T)
    assert 20 <= len(sched) <= 50
    times = [s[1] for s in sched]
    assert all(b > a + T for a, b in zip(times, times[1:]))         # a period at least between kicks
    assert {s[0] for s in sched} == set(nb.KICK_Q)
    for node, count, _, _ in nb.KICK_PLAN:                             # each node's kicks spread over the period
        xs = sorted(((s[1] - 20e-9) / T) % 1 for s in sched if s[0] == node)
        assert len(xs) == count and max(np.diff(xs + [xs[0] + 1])) < 1.5 / count
    # after each kick's settling there is at least half a period before the next kick (crossings for the fit),
    # across the change from one node's group to the next too
    for a, b in zip(sched, sched[1:]):
        assert b[1] - (a[1] + a[3] * T) >= 0.5 * T


# ---------------------------------------------------------------- the loop's transfers with the sampler's memory

def memory_files(tmp_path, memory):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_loop_linear import choices_text, params_text   # the linear model's synthetic files
    p = tmp_path / f"p_{memory:g}.txt"
    p.write_text(params_text(memory=memory))
    c = tmp_path / "c.txt"
    c.write_text(choices_text())
    return p, c


@pytest.mark.parametrize("memory", [0.0, 0.37])
def test_budget_transfers_pass_the_memory(tmp_path, memory):
    """The budget's channel-30 loop carries sam_memory: what enters with the sample is shaped by
    H = L_p M / (1 + L_d M), a current into vctrl by (Z 2 pi K_vco / s) / (1 + L_d M) (no M in its path)."""
    p, c = memory_files(tmp_path, memory)
    params = nb.loop_linear.load_params(p)
    op = nb.operating_point(params, nb.loop_linear.load_choices(c), {"temp": 27.0, "vdd": 1.8})
    loop = op["loop"]
    assert loop.memory == memory
    f = np.logspace(4, math.log10(20e6), 50)
    s = 2j * np.pi * f
    z = np.exp(2j * np.pi * f / loop.f_ref)
    mz = (1 - memory) / (1 - memory / z)
    assert np.allclose(loop.h(f), loop.l_p(s) * mz / (1 + loop.l_d(f) * mz), rtol=1e-12, atol=0)
    path = loop.z(s) * 2 * np.pi * loop.kvco / s
    assert np.allclose(loop.current_to_phase(f), path / (1 + loop.l_d(f) * mz), rtol=1e-12, atol=0)
    if memory:
        bare = nb.loop_linear.Loop(beta=loop.beta, r=loop.r, c1=loop.c1, c2=loop.c2, kvco=loop.kvco, f_ref=loop.f_ref,
                                   delay=loop.delay, tau=loop.tau)
        # the memory's lag raises the sampled noise near the bandwidth: |H| peaks higher than without it
        assert np.max(np.abs(loop.h(f))) > np.max(np.abs(bare.h(f)))


@pytest.mark.parametrize("edit", ["missing", "token"])
def test_budget_refuses_a_file_without_the_memory(tmp_path, capsys, edit):
    p, c = memory_files(tmp_path, 0.37)
    text = p.read_text()
    assert "sam_memory 0.37\n" in text
    p.write_text(text.replace("sam_memory 0.37\n", "" if edit == "missing" else "sam_memory 0.37s\n"))
    assert nb.main([str(p), str(c)]) == 1           # before any run or the corner's environment
    err = capsys.readouterr().err
    assert "noise budget failed" in err and "sam_memory" in err


def test_device_lists_name_the_ring():
    """Every device that the budget copies by name is in blocks/drill_vco.spice, and every device of drill_vco
    with a drain or source on the floor's inner nodes (fx, fy) or on sd is in the V-I list."""
    text = (Path(__file__).resolve().parent.parent / "blocks" / "drill_vco.spice").read_text()
    _, lines = nb.subckt_lines(text, "drill_vco")
    for name in nb.STAGE0 + nb.VI_PD + nb.VI_ND + nb.REPLICA:
        assert nb.device(lines, name)[0].upper() == name
    inner = {nb.parse_element(ln)[0].upper() for ln in lines if ln.upper().startswith("X")
             and {"fx", "fy", "sd"} & set(nb.parse_element(ln)[1])}
    assert inner and inner <= set(nb.VI_PD)
    with pytest.raises(nb.NoiseError):
        nb.device(lines, "XROFF")
