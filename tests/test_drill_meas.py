"""Known-answer and bad-input tests of the loop benches' measurements (benches/drill_meas.py)."""

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import drill_meas as m

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAMES = ["osc", "smp", "i(vdd)"]

F_REF = 40e6
F_OUT = 30 * F_REF
T_OUT = 1 / F_OUT


# ---------------------------------------------------------------- helpers

def pm_crossings(f_out, f_ref, terms, t_stop, t0=0.0):
    """Rising zero crossings of sin(2 pi f_out t + sum phi sin(2 pi k f_ref t + p)), terms = [(k, phi, p)]:
    the times where the phase reaches 2 pi m, by fixed-point iteration (phi f_ref / f_out is small)."""
    mm = np.arange(math.ceil(t0 * f_out), math.floor(t_stop * f_out) + 1, dtype=float)
    t = mm / f_out
    for _ in range(60):
        pm = sum(phi * np.sin(2 * np.pi * k * f_ref * t + p) for k, phi, p in terms)
        t = (mm - pm / (2 * np.pi)) / f_out
    return t


def square(t, period, duty, t_edge, v_high=1.8, delay=0.0):
    """A trapezoidal square wave: rises at delay + k period (edge t_edge, 50 % at the edge's middle),
    high for duty * period between the 50 % points."""
    ph = np.mod(t - delay + t_edge / 2, period)
    high = duty * period
    v = np.clip(ph / t_edge, 0, 1) - np.clip((ph - high) / t_edge, 0, 1)
    return v * v_high


# ---------------------------------------------------------------- read_wrdata

@pytest.mark.parametrize("case", ["meas_single.txt", "meas_pairs.txt", "meas_header_single.txt",
                                  "meas_header_pairs.txt"])
def test_read_wrdata_layouts(case):
    d = m.read_wrdata(CASES / case, NAMES)
    assert set(d) == {"time", *NAMES}
    np.testing.assert_array_equal(d["time"], [0, 1e-10, 2.5e-10, 3e-10])
    np.testing.assert_array_equal(d["osc"], [1.0, 1.1, 1.2, 1.3])
    np.testing.assert_array_equal(d["smp"], [2.0, 2.2, 2.4, 2.6])
    np.testing.assert_array_equal(d["i(vdd)"], [-1e-3, -1.1e-3, -1.2e-3, -1.3e-3])


def test_read_wrdata_forced_layout():
    assert m.read_wrdata(CASES / "meas_single.txt", NAMES, layout="single")["smp"][1] == 2.2
    with pytest.raises(ValueError, match=r"meas_single.txt:1: 4 columns, expected 6"):
        m.read_wrdata(CASES / "meas_single.txt", NAMES, layout="pairs")
    with pytest.raises(ValueError, match=r"meas_header_pairs.txt:1: header .* in the single layout"):
        m.read_wrdata(CASES / "meas_header_pairs.txt", NAMES, layout="single")
    with pytest.raises(ValueError, match="layout must be"):
        m.read_wrdata(CASES / "meas_single.txt", NAMES, layout="both")


@pytest.mark.parametrize("case, message", [
    ("meas_bad_token.txt", r"meas_bad_token.txt:3: non-numeric value '1.2000x000e\+00'"),
    ("meas_bad_short_row.txt", r"meas_bad_short_row.txt:3: 3 columns, expected 4"),
    ("meas_bad_truncated.txt", r"meas_bad_truncated.txt:3: 3 columns, expected 4"),
    ("meas_bad_time.txt", r"meas_bad_time.txt:3: time 1e-10 does not increase"),
    ("meas_bad_nan.txt", r"meas_bad_nan.txt:2: non-finite value 'nan'"),
    ("meas_bad_pairs_time.txt", r"meas_bad_pairs_time.txt:3: time column of 'smp'"),
    ("meas_bad_header.txt", r"meas_bad_header.txt:1: header .* does not name the vectors"),
    ("meas_empty.txt", r"meas_empty.txt: 0 data rows"),
])
def test_read_wrdata_garbled(case, message):
    with pytest.raises(ValueError, match=message):
        m.read_wrdata(CASES / case, NAMES)


def test_read_wrdata_bad_arguments():
    with pytest.raises(ValueError, match="no such file"):
        m.read_wrdata(CASES / "meas_does_not_exist.txt", NAMES)
    with pytest.raises(ValueError, match=r"meas_single.txt:1: 4 columns, expected 5 .* or 8 .* for 4 vectors"):
        m.read_wrdata(CASES / "meas_single.txt", ["osc", "smp", "a", "b"])
    with pytest.raises(ValueError, match=r"meas_single.txt:1: time column of 'smp' \(2\) differs"):
        m.read_wrdata(CASES / "meas_single.txt", ["osc", "smp"])  # 4 columns read as 2 pairs
    with pytest.raises(ValueError, match="no vector names"):
        m.read_wrdata(CASES / "meas_single.txt", [])
    with pytest.raises(ValueError, match="repeat"):
        m.read_wrdata(CASES / "meas_single.txt", ["osc", "osc", "x"])
    with pytest.raises(ValueError, match="'time' is the scale"):
        m.read_wrdata(CASES / "meas_single.txt", ["time", "osc", "x"])


def test_read_wrdata_from_ngspice(tmp_path):
    """Both layouts as ngspice 45 writes them: v(b) = v(a) / 2 and i(v1) = -v(a) / 2 kohm tell the columns
    apart, and a 1 MHz sine gives the time scale."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this check cannot run"
    run = tmp_path
    shutil.copy(CASES / "meas_wrdata_probe.sp", run / "probe.sp")
    res = subprocess.run([ngspice, "-b", "probe.sp"], cwd=run, capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stdout + res.stderr
    got = {}
    for f in ("pairs.txt", "single.txt", "named.txt"):
        d = m.read_wrdata(run / f, ["a", "b", "i(v1)"])
        np.testing.assert_allclose(d["b"], d["a"] / 2, atol=1e-9)
        np.testing.assert_allclose(d["i(v1)"], -d["a"] / 2e3, atol=1e-12)
        rises = m.crossings(d["time"], d["a"], 0.5, "rise")
        assert m.mean_frequency(rises, 0, 3e-6) == pytest.approx(1e6, rel=1e-4)
        got[f] = d
    np.testing.assert_array_equal(got["pairs.txt"]["a"], got["single.txt"]["a"])
    with pytest.raises(ValueError, match="4 columns, expected 6"):
        m.read_wrdata(run / "single.txt", ["a", "b", "i(v1)"], layout="pairs")


# ---------------------------------------------------------------- crossings

def test_crossings_rise_and_fall_of_a_sine():
    f = 1e6
    t = np.linspace(0, 3e-6, 30001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    level = 0.9 + 0.45  # sin = 1/2: rising at 1/12 of the period, falling at 5/12
    rise = m.crossings(t, v, level, "rise")
    fall = m.crossings(t, v, level, "fall")
    np.testing.assert_allclose(rise, (np.arange(3) + 1 / 12) / f, atol=1e-12)
    np.testing.assert_allclose(fall, (np.arange(3) + 5 / 12) / f, atol=1e-12)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, -1.0, 0.5])
    np.testing.assert_allclose(m.crossings(t, v, 0.25, "rise"), [0.25, 3.0 + 1.25 / 1.5])
    np.testing.assert_allclose(m.crossings(t, v, 0.25, "fall"), [1.0 + 2 * 0.75 / 2])
    assert m.crossings(t, v, 5.0, "rise").size == 0


def test_crossings_bad_input():
    t = np.linspace(0, 1, 5)
    v = np.array([0, 1, 0, 1, 0.0])
    with pytest.raises(ValueError, match="edge must be"):
        m.crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError, match="5 times but 4 values"):
        m.crossings(t, v[:4], 0.5, "rise")
    with pytest.raises(ValueError, match="non-finite"):
        m.crossings(t, np.array([0, np.nan, 0, 1, 0]), 0.5, "rise")
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.crossings(t[::-1], v, 0.5, "rise")
    with pytest.raises(ValueError, match="at least 2"):
        m.crossings([], [], 0.5, "rise")
    with pytest.raises(ValueError, match="level"):
        m.crossings(t, v, float("nan"), "rise")


# ---------------------------------------------------------------- frequency

def test_mean_frequency_known():
    times = np.arange(100) / 1.2e9 + 3e-9
    assert m.mean_frequency(times, 0, 1) == pytest.approx(1.2e9, rel=1e-12)
    # the window takes the crossings inside it: 11 crossings over 10 periods of a 2:1 mix is not averaged
    t2 = np.concatenate((np.arange(11) * 1e-9, 10e-9 + np.arange(1, 11) * 2e-9))
    assert m.mean_frequency(t2, 0, 10e-9) == pytest.approx(1e9)
    assert m.mean_frequency(t2, 10e-9, 30e-9) == pytest.approx(0.5e9)


def test_mean_frequency_bad_input():
    times = np.arange(10) * 1e-9
    with pytest.raises(ValueError, match="2 crossings .* at least 3"):
        m.mean_frequency(times, 0, 1.5e-9)
    with pytest.raises(ValueError, match="stop .* must be after start"):
        m.mean_frequency(times, 5e-9, 1e-9)
    with pytest.raises(ValueError, match="at least 1"):
        m.mean_frequency([], 0, 1)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.mean_frequency(times[::-1], 0, 1)
    with pytest.raises(ValueError, match="non-finite"):
        m.mean_frequency([0, np.inf, 2], 0, 1)


@pytest.mark.parametrize("err", [+50e-6, -50e-6, +0.2e-6])
def test_freq_error_ppm_known(err):
    ref = np.arange(41) / F_REF
    out = np.arange(1201) / (F_OUT * (1 + err))
    assert m.freq_error_ppm(out, ref, 30, 0, 1e-6 + 1e-12) == pytest.approx(abs(err) * 1e6, rel=1e-6, abs=1e-6)


def test_freq_error_ppm_reference_and_ratio():
    out = np.arange(1201) / F_OUT
    ref = np.arange(41) / (F_REF * (1 + 20e-6))
    assert m.freq_error_ppm(out, ref, 30, 0, 1.1e-6) == pytest.approx(20e6 / (1e6 + 20), rel=1e-6)
    ref = np.arange(41) / F_REF
    assert m.freq_error_ppm(out, ref, 15, 0, 1.1e-6) == pytest.approx(1e6, rel=1e-9)  # a divide by 2 slip
    with pytest.raises(ValueError, match="n: must be positive"):
        m.freq_error_ppm(out, ref, 0, 0, 1e-6)
    with pytest.raises(ValueError, match="reference crossing times"):
        m.freq_error_ppm(out, [], 30, 0, 1e-6)


# ---------------------------------------------------------------- sampling point

@pytest.mark.parametrize("delay", [+30e-12, -30e-12])
def test_sampling_errors_sign(delay):
    ref = 5e-9 + np.arange(30) / F_REF
    out = np.arange(int(0.8e-6 * F_OUT)) * T_OUT  # crossings at multiples of T_OUT: ref edges sit on them
    edges, err = m.sampling_points(ref, out + delay)
    np.testing.assert_allclose(err, delay, atol=1e-15)
    np.testing.assert_array_equal(edges, ref)
    np.testing.assert_array_equal(m.sampling_errors(ref, out + delay), err)


def test_sampling_errors_nearest_crossing():
    out = np.arange(10) * 1000e-12
    ref = np.array([2100e-12, 4900e-12, 6450e-12])
    err = m.sampling_errors(ref, out)
    np.testing.assert_allclose(err, [-100e-12, +100e-12, -450e-12], atol=1e-18)


def test_sampling_errors_drops_edges_outside_and_raises_inside():
    out = 10e-9 + np.arange(100) * 1e-9
    ref = np.array([2e-9, 9.3e-9, 9.6e-9, 50.1e-9, 109.45e-9, 109.6e-9, 200e-9])
    edges, err = m.sampling_points(ref, out)  # beyond the output and more than half a period off: dropped
    np.testing.assert_allclose(edges, [9.6e-9, 50.1e-9, 109.45e-9])
    np.testing.assert_allclose(err, [0.4e-9, -0.1e-9, -0.45e-9], atol=1e-18)
    one = np.delete(out, 40)  # the crossing at 50 ns missing: the edge at 50.3 ns is 0.7 ns from the nearest
    with pytest.raises(ValueError, match=r"5.03\d+e-08 s has no output crossing within half"):
        m.sampling_errors([20.3e-9, 50.3e-9], one)
    gap = np.concatenate((out[:40], out[45:]))  # five output crossings missing inside the run
    with pytest.raises(ValueError, match=r"5.24\d+e-08 s has no output crossing within half"):
        m.sampling_errors([20.3e-9, 52.4e-9], gap)
    with pytest.raises(ValueError, match="no reference edge"):
        m.sampling_errors([500e-9], out)
    with pytest.raises(ValueError, match="output crossings: 1 values"):
        m.sampling_errors(ref, [1e-9])
    with pytest.raises(ValueError, match="reference edges: not strictly increasing"):
        m.sampling_errors(ref[::-1], out)
    with pytest.raises(ValueError, match="reference edges: 0 values"):
        m.sampling_errors([], out)


def _edges_with_errors(errors):
    ref = 5e-9 + np.arange(len(errors)) / F_REF
    out = np.arange(int((ref[-1] + 2e-9) * F_OUT)) * T_OUT
    # move the output crossing nearest to each reference edge by that edge's error
    idx = np.rint(ref / T_OUT).astype(int)
    out = out.copy()
    out[idx] += np.asarray(errors) + (ref - idx * T_OUT)
    return ref, out


@pytest.mark.parametrize("first, last", [(+7e-12, -3e-12), (-3e-12, +7e-12)])
def test_phase_wander_extremes_first_and_last(first, last):
    errors = np.zeros(40)
    errors[:20] = 300e-12  # before the window: not counted
    errors[20] = first
    errors[-1] = last
    errors[21:-1] = 1e-12
    ref, out = _edges_with_errors(errors)
    assert m.phase_wander_ps(ref, out) == pytest.approx(10.0, abs=1e-6)
    assert m.phase_wander_ps(ref, out, last=19) == pytest.approx(abs(last - 1e-12) * 1e12, abs=1e-6)
    assert m.phase_wander_ps(ref, out, last=21) == pytest.approx(303.0, abs=1e-6)


def test_phase_wander_bad_input():
    ref, out = _edges_with_errors(np.zeros(15))
    with pytest.raises(ValueError, match="15 sampling errors, the last 20 needed"):
        m.phase_wander_ps(ref, out)
    with pytest.raises(ValueError, match="last: must be an integer"):
        m.phase_wander_ps(ref, out, last=2.5)


@pytest.mark.parametrize("sign", [+1, -1])
def test_lock_time_known(sign):
    errors = np.full(80, 2e-12)
    errors[:30] = sign * np.linspace(200e-12, 20e-12, 30)  # settling
    errors[50] = 2e-12 - sign * 6e-12  # one late excursion beyond tol = 5 ps, either side
    errors[51] = 2e-12 + sign * 4.9e-12  # inside the band
    ref, out = _edges_with_errors(errors)
    assert m.lock_time(ref, out, 5e-12) == pytest.approx(ref[51], abs=1e-15)
    errors[50] = 2e-12
    ref, out = _edges_with_errors(errors)
    assert m.lock_time(ref, out, 5e-12) == pytest.approx(ref[30], abs=1e-15)
    assert m.lock_time(ref, out, 1e-9) == pytest.approx(ref[0], abs=1e-15)


def test_lock_time_not_settled():
    errors = np.zeros(60)
    errors[-1] = 12e-12  # the last 20 themselves leave a 5 ps band around their mean
    ref, out = _edges_with_errors(errors)
    with pytest.raises(ValueError, match="not settled"):
        m.lock_time(ref, out, 5e-12)
    with pytest.raises(ValueError, match="tol: must be positive"):
        m.lock_time(ref, out, 0)
    with pytest.raises(ValueError, match="tol: not finite"):
        m.lock_time(ref, out, float("nan"))


# ---------------------------------------------------------------- spur

@pytest.mark.parametrize("phi, dbc", [(0.02, -40.0), (0.04, -40.0 + 20 * math.log10(2)), (0.002, -60.0)])
def test_spur_known_phase_modulation(phi, dbc):
    t = pm_crossings(F_OUT, F_REF, [(1, phi, 0.7)], 1.5e-6)
    assert m.spur_dbc(t, F_REF, 0.5e-6, 1.5e-6) == pytest.approx(dbc, abs=0.01)
    # a window of a fractional number of reference periods: the line and the sinusoids are fitted together
    assert m.spur_dbc(t, F_REF, 0.5e-6, 1.4113e-6) == pytest.approx(dbc, abs=0.01)


def test_spur_against_fft_of_a_square_wave():
    """A phase-modulated square wave (tanh of a sine): its FFT sideband against the carrier, J1/J0 of
    phi, and the spur from its crossings agree with 20 log10(phi / 2) = -40 dBc."""
    phi = 0.02
    n_cyc = 240  # 8 reference periods: the FFT is coherent, bins 5 MHz apart
    fs = 256 * F_OUT  # linear interpolation of the crossings is good to 0.01 dB at 256 points a cycle
    t = np.arange(n_cyc * 256) / fs
    theta = 2 * np.pi * F_OUT * t + phi * np.sin(2 * np.pi * F_REF * t + 0.3)
    v = np.tanh(4 * np.sin(theta))
    spec = np.abs(np.fft.rfft(v))
    carrier = spec[n_cyc]
    lower, upper = spec[n_cyc - 8], spec[n_cyc + 8]
    fft_dbc = 20 * np.log10(max(lower, upper) / carrier)
    assert fft_dbc == pytest.approx(-40.0, abs=0.05)
    assert 20 * np.log10(lower / carrier) == pytest.approx(fft_dbc, abs=0.05)
    rises = m.crossings(t, v, 0.0, "rise")
    assert m.spur_dbc(rises, F_REF, 0, t[-1]) == pytest.approx(fft_dbc, abs=0.05)
    falls = m.crossings(t, v, 0.0, "fall")
    assert m.spur_dbc(falls, F_REF, 0, t[-1]) == pytest.approx(fft_dbc, abs=0.05)


@pytest.mark.parametrize("phi1, phi2", [(0.002, 0.02), (0.02, 0.002)])
def test_spur_harmonics_worst_either_order(phi1, phi2):
    t = pm_crossings(F_OUT, F_REF, [(1, phi1, 0.1), (2, phi2, 1.9), (3, 0.0002, 0.5)], 1.2e-6)
    h = m.spur_harmonics_dbc(t, F_REF, 0.2e-6, 1.2e-6)
    np.testing.assert_allclose(h, [20 * np.log10(phi1 / 2), 20 * np.log10(phi2 / 2), -80.0], atol=0.02)
    assert h.max() == pytest.approx(-40.0, abs=0.02)
    assert m.spur_dbc(t, F_REF, 0.2e-6, 1.2e-6) == pytest.approx(20 * np.log10(phi1 / 2), abs=0.02)


def test_spur_bad_input():
    t = pm_crossings(F_OUT, F_REF, [(1, 0.02, 0)], 1e-6)
    with pytest.raises(ValueError, match="less than one reference period"):
        m.spur_dbc(t, 10e6, 0, 50e-9)
    with pytest.raises(ValueError, match="crossings in .* at least"):
        m.spur_dbc(t, F_REF, 0, 5e-9)
    with pytest.raises(ValueError, match="f_ref: must be positive"):
        m.spur_dbc(t, -F_REF, 0, 1e-6)
    with pytest.raises(ValueError, match="not below half the crossing rate"):
        m.spur_dbc(t, 500e6, 0, 1e-6)
    with pytest.raises(ValueError, match=r"at 1 x f_ref .* not resolved"):
        m.spur_dbc(np.arange(1200) / F_OUT, F_REF, 0, 1e-6)  # a clean clock has no spur to give
    with pytest.raises(ValueError, match=r"at 2 x f_ref .* not resolved"):
        m.spur_harmonics_dbc(t, F_REF, 0, 1e-6)  # a tone at f_ref alone: nothing at 2 f_ref
    with pytest.raises(ValueError, match="kmax: must be at least 1"):
        m.spur_harmonics_dbc(t, F_REF, 0, 1e-6, kmax=0)
    rng = np.random.default_rng(3)
    noisy = np.arange(1200) / F_OUT + rng.normal(0, 1e-12, 1200)  # 1 ps rms of noise, no tone
    with pytest.raises(ValueError, match="not resolved"):
        m.spur_dbc(noisy, F_REF, 0, 1e-6)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.spur_dbc(t[::-1], F_REF, 0, 1e-6)
    with pytest.raises(ValueError, match="non-finite"):
        m.spur_dbc(np.append(t, np.nan), F_REF, 0, 1e-6)


# ---------------------------------------------------------------- duty

@pytest.mark.parametrize("duty", [0.60, 0.40])
def test_duty_known(duty):
    t = np.linspace(0, 20 * T_OUT, 20 * 200 + 1)
    v = square(t, T_OUT, duty, 30e-12, delay=0.1 * T_OUT)
    assert m.duty_pct(t, v, 0.9, 0, t[-1]) == pytest.approx(duty * 100, abs=0.05)
    # the inverted clock has the complementary duty: a swapped edge reads 100 - duty
    assert m.duty_pct(t, 1.8 - v, 0.9, 0, t[-1]) == pytest.approx(100 - duty * 100, abs=0.05)


def test_duty_bad_input():
    t = np.linspace(0, 20 * T_OUT, 4001)
    v = square(t, T_OUT, 0.5, 30e-12)
    with pytest.raises(ValueError, match="rising crossings .* at least 2"):
        m.duty_pct(t, v, 0.9, 0, 0.5 * T_OUT)
    with pytest.raises(ValueError, match="rising crossings .* at least 2"):
        m.duty_pct(t, v, 5.0, 0, t[-1])
    glitch = v.copy()
    k = np.searchsorted(t, 5.25 * T_OUT)
    glitch[k:k + 3] = 0.0  # a runt low inside a high phase
    with pytest.raises(ValueError, match="irregular clock"):
        m.duty_pct(t, glitch, 0.9, 0, t[-1])
    # samples that touch the level and turn back: rising crossings with no falling one between them
    tt = np.arange(9) * 1e-9
    vv = np.array([0, 0.9, 0, 0.9, 0, 0.9, 1.8, 0, 0.0])
    with pytest.raises(ValueError, match="0 falling crossings between"):
        m.duty_pct(tt, vv, 0.9, 0, tt[-1])
    with pytest.raises(ValueError, match="times but"):
        m.duty_pct(t, v[:-1], 0.9, 0, t[-1])
    with pytest.raises(ValueError, match="must be after start"):
        m.duty_pct(t, v, 0.9, t[-1], 0)


# ---------------------------------------------------------------- power

def test_power_known_sign_and_nonuniform_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0, 1e-6, 300) ** 3 * 1e12)))
    # crowded near t = 0, as after a start-up: a plain mean of the samples would be wrong
    i = -1e-3 * (1 + t / 1e-6)  # delivering 1..2 mA, rising linearly
    assert m.power_mw(t, i, 1.8, 0, 1e-6) == pytest.approx(1.8 * 1.5, rel=1e-9)
    assert m.power_mw(t, i, 1.8, 0, 0.5e-6) == pytest.approx(1.8 * 1.25, rel=1e-9)
    assert m.power_mw(t, i, 1.8, 0.5e-6, 1e-6) == pytest.approx(1.8 * 1.75, rel=1e-9)
    assert m.power_mw(t, -i, 1.8, 0, 1e-6) == pytest.approx(-1.8 * 1.5, rel=1e-9)  # a source that absorbs
    assert abs(np.mean(i) * -1.8e3 - 2.7) > 0.1  # the test's steps really are uneven


def test_power_bad_input():
    t = np.linspace(0, 1e-6, 11)
    i = np.full(11, -1e-3)
    with pytest.raises(ValueError, match="outside the run"):
        m.power_mw(t, i, 1.8, 0, 2e-6)
    with pytest.raises(ValueError, match="11 times but 10 values"):
        m.power_mw(t, i[:-1], 1.8, 0, 1e-6)
    with pytest.raises(ValueError, match="vdd: must be positive"):
        m.power_mw(t, i, 0, 0, 1e-6)
    with pytest.raises(ValueError, match="non-finite"):
        m.power_mw(t, np.where(t > 5e-7, np.nan, i), 1.8, 0, 1e-6)
    with pytest.raises(ValueError, match="not strictly increasing"):
        m.power_mw(t[::-1], i, 1.8, 0, 1e-6)
    with pytest.raises(ValueError, match="at least 2"):
        m.power_mw([], [], 1.8, 0, 1e-6)
    with pytest.raises(ValueError, match="not numeric"):
        m.power_mw(t, ["a"] * 11, 1.8, 0, 1e-6)


# ---------------------------------------------------------------- the behavioural loop, measured twice

def test_behavioural_loop_against_the_module(tmp_path):
    """The behavioural loop deck measures its own figures in ngspice's control language; the same waveform,
    written with wrdata, measured here gives the same figures (an independent implementation of each)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this check cannot run"
    run = tmp_path
    res = subprocess.run([ngspice, "-b", "-D", "wrfile=wave.txt", str(ROOT / "benches" / "loop_behavioural.sp")],
                         cwd=run, capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stdout[-2000:] + res.stderr[-2000:]
    printed = {}
    for line in res.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("freq_error_ppm", "phase_wander_ps", "lock_time_us"):
            printed[parts[0].strip()] = float(parts[1])
    assert set(printed) == {"freq_error_ppm", "phase_wander_ps", "lock_time_us"}, res.stdout[-2000:]
    d = m.read_wrdata(run / "wave.txt", ["osc", "smp", "vsam", "vctrl", "div"], layout="single")
    t = d["time"]
    ref = m.crossings(t, d["smp"], 0.9, "rise")
    out = m.crossings(t, d["osc"], 0.9, "fall")
    div = m.crossings(t, d["div"], 0.9, "rise")
    # the deck's window: the last 41 sampling edges that have a whole output period after them
    ref = ref[ref < t[-1] - T_OUT]
    a, b = ref[-41], ref[-1]
    ppm = m.freq_error_ppm(div, ref, 1, a - 12.5e-9, b + 12.5e-9)
    assert ppm == pytest.approx(printed["freq_error_ppm"], abs=0.02)
    assert m.phase_wander_ps(ref, out) == pytest.approx(printed["phase_wander_ps"], abs=0.005)
    assert m.lock_time(ref, out, 5e-12) * 1e6 == pytest.approx(printed["lock_time_us"], abs=1e-3)
    # and it is locked: the specification's bars for the transistor loop, met with a wide margin here
    assert m.freq_error_ppm(out, ref, 30, t[-1] - 1e-6, t[-1]) < 100
    assert printed["phase_wander_ps"] < 10


def test_spur_unresolved_gives_its_bound():
    """1 ps rms of timing noise over 1200 crossings and no tone: the 3-standard-error bound is
    20 log10(2 pi f_out 3 sigma sqrt(2 / n) / 2) = -66.7 dBc; a -50 dBc tone in the same noise is resolved."""
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-12, 1200)
    noisy = np.arange(1200) / F_OUT + noise
    with pytest.raises(m.SpurUnresolved) as caught:
        m.spur_dbc(noisy, F_REF, 0, 1e-6)
    expected = 20 * np.log10(2 * np.pi * F_OUT * 3 * 1e-12 * np.sqrt(2 / 1200) / 2)
    assert caught.value.bound_dbc == pytest.approx(expected, abs=1.0)
    phi = 2 * 10 ** (-50 / 20)
    tone = pm_crossings(F_OUT, F_REF, [(1, phi, 0)], 1e-6)[:1200]
    t = tone + noise[:tone.size]
    assert m.spur_dbc(t, F_REF, 0, 1e-6) == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("sign", [+1, -1])
def test_phase_wander_across_half_a_period(sign):
    """Output crossings half an output period from the edges, 1 ps to either side in turn: the nearest
    crossing changes sides from edge to edge (errors near +T/2 and -T/2), and the wander is still 2 ps."""
    ref = 5e-9 + np.arange(30) / F_REF
    out = np.arange(int(0.8e-6 * F_OUT)) * T_OUT + 0.5 * T_OUT
    idx = np.rint(ref / T_OUT - 0.5).astype(int)
    out[idx] += sign * 1e-12 * (-1.0) ** np.arange(idx.size)
    assert m.phase_wander_ps(ref, out) == pytest.approx(2.0, abs=1e-6)


def test_sampling_points_keeps_an_edge_where_the_local_period_is_long():
    """An edge in the middle of a spacing 0.2 % longer than the median: both neighbours are a little over
    half the median away, and the edge is kept with the nearer one (no missing crossing)."""
    out = np.arange(100) * 1000e-12
    out[51:] += 2e-12  # the spacing from crossing 50 to 51 is 1002 ps
    edges, err = m.sampling_points([50.5005e-9], out)
    np.testing.assert_allclose(err, [-500.5e-12], atol=1e-18)


# ---------------------------------------------------------------- crossing resolution and the spur's floor

def _linear_crossing_errors(t, v, level, exact):
    """The true error of each linearly interpolated crossing against the exact crossing times."""
    got = m.crossings(t, v, level, "rise")
    return np.abs(got - exact[:got.size])


@pytest.mark.parametrize("points", [40, 80])
def test_crossing_resolution_of_a_sampled_sine(points):
    """A sine sampled at `points` a period, crossing sin = 1/2 (rising at 1/12 of the period, where the
    curvature is not zero): the resolution is the linear interpolation's own worst error (within 10 %, the
    parabola being nearly exact), about h^2 |v''| / (8 |v'|), and a step twice as long gives 4 times it."""
    f = 1e9
    h = 1 / f / (points + 0.0917)  # incommensurate: the crossings fall everywhere between the samples
    t = np.arange(0, 200e-9, h) + 0.37 * h
    v = np.sin(2 * np.pi * f * t)
    exact = (np.arange(200) + 1 / 12) / f
    true = _linear_crossing_errors(t, v, 0.5, exact).max()
    res = m.crossing_resolution(t, v, 0.5, "rise", 0, t[-1])
    assert res == pytest.approx(true, rel=0.1)
    w = 2 * np.pi * f
    worst = h ** 2 * w ** 2 * 0.5 / (8 * w * np.cos(np.pi / 6))  # h^2 |v''| / (8 |v'|) at sin = 1/2
    assert 0.8 * worst <= res <= 1.25 * worst  # and the terms beyond h^2
    t2 = np.arange(0, 200e-9, 2 * h) + 0.37 * h
    res2 = m.crossing_resolution(t2, np.sin(2 * np.pi * f * t2), 0.5, "rise", 0, t2[-1])
    assert res2 == pytest.approx(4 * res, rel=0.1)


@pytest.mark.parametrize("bent_first", [True, False])
def test_crossing_resolution_edge_and_worst_either_order(bent_first):
    """Straight falling ramps (resolved exactly) and rising edges of which one is bent: the rising
    resolution is the bent edge's, wherever it stands; the falling one is nil; a swapped edge shows."""
    h = 10e-12
    t = np.arange(0, 4e-9, h) + 0.3 * h
    v = np.zeros_like(t)
    bent = 0 if bent_first else 2
    for k in range(3):  # three cycles of 1 ns: a rise over 0.2 ns from 0.1 ns, a fall over 0.4 ns from 0.5 ns
        ph = t - k * 1e-9
        r = np.clip((ph - 0.1e-9) / 0.2e-9, 0, 1)
        rise = r ** 2 if k == bent else r  # the bent edge: a parabola from 0 to 1
        fall = np.clip((ph - 0.5e-9) / 0.4e-9, 0, 1)
        v += np.where((ph >= 0) & (ph < 1e-9), rise - fall, 0)
    res_rise = m.crossing_resolution(t, v, 0.3, "rise", 0, 3e-9)
    # the parabola r^2 = 0.3 is crossed at r = sqrt(0.3): its linear interpolation errs by at most
    # h^2 v'' / (8 v') = h^2 (2 / T^2) / (8 (2 sqrt(0.3) / T)) with T = 0.2 ns
    bound = h ** 2 * (2 / 0.2e-9 ** 2) / (8 * 2 * np.sqrt(0.3) / 0.2e-9)
    assert 0.05 * bound < res_rise <= 1.01 * bound
    assert m.crossing_resolution(t, v, 0.3, "fall", 0, 3e-9) < 1e-18
    # a window that leaves out the bent edge resolves the rise exactly
    window = (1e-9, 3e-9) if bent_first else (0, 2e-9)
    assert m.crossing_resolution(t, v, 0.3, "rise", *window) < 1e-18


def test_crossing_resolution_bad_input():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 3e9 * t)
    with pytest.raises(ValueError, match="edge must be"):
        m.crossing_resolution(t, v, 0.0, "both", 0, 1e-9)
    with pytest.raises(ValueError, match="no crossing"):
        m.crossing_resolution(t, v, 2.0, "rise", 0, 1e-9)
    with pytest.raises(ValueError, match="no crossing"):
        m.crossing_resolution(t, v, 0.5, "rise", 2e-9, 3e-9)
    with pytest.raises(ValueError, match="non-finite"):
        m.crossing_resolution(t, np.where(t > 5e-10, np.nan, v), 0.5, "rise", 0, 1e-9)
    with pytest.raises(ValueError, match="101 times but 100 values"):
        m.crossing_resolution(t, v[:-1], 0.5, "rise", 0, 1e-9)
    with pytest.raises(ValueError, match="must be after start"):
        m.crossing_resolution(t, v, 0.5, "rise", 1e-9, 0)


def test_spur_resolution_floor():
    """A -50 dBc tone (2 pi f_out A / 2 = 10^(-50/20): A = 0.839 ps) on clean crossings: resolved with no
    resolution given, or one of 0.5 ps (floor 4 d / pi = 0.64 ps); refused with 1 ps (floor 1.27 ps), its
    bound then 20 log10(4 f_out d) = -46.4 dBc, whatever the fit's residual."""
    phi = 2 * 10 ** (-50 / 20)
    t = pm_crossings(F_OUT, F_REF, [(1, phi, 0.4)], 1.1e-6)
    assert m.spur_dbc(t, F_REF, 0.1e-6, 1.1e-6) == pytest.approx(-50, abs=0.01)
    assert m.spur_dbc(t, F_REF, 0.1e-6, 1.1e-6, resolution=0.5e-12) == pytest.approx(-50, abs=0.01)
    with pytest.raises(m.SpurUnresolved, match="what crossing times resolved") as caught:
        m.spur_dbc(t, F_REF, 0.1e-6, 1.1e-6, resolution=1e-12)
    assert caught.value.bound_dbc == pytest.approx(20 * np.log10(4 * F_OUT * 1e-12), abs=0.01)
    with pytest.raises(m.SpurUnresolved):
        m.spur_harmonics_dbc(t, F_REF, 0.1e-6, 1.1e-6, kmax=1, resolution=1e-12)
    with pytest.raises(ValueError, match="resolution: must not be negative"):
        m.spur_dbc(t, F_REF, 0.1e-6, 1.1e-6, resolution=-1e-12)
    with pytest.raises(ValueError, match="resolution: not finite"):
        m.spur_dbc(t, F_REF, 0.1e-6, 1.1e-6, resolution=float("nan"))


# ---------------------------------------------------------------- the model against the transistors

def _damped(step, n, settled=0.0, scale=1.0):
    """A damped response from settled + step, settled to 1e-6 of the step after 110 edges."""
    k = np.arange(n)
    return settled + step * np.exp(-k / (8 * scale)) * np.cos(k / (5 * scale))


def test_step_error_known():
    """A 100 ps step: one response with its deviation 10 ps larger at one edge, and another settled 30 ps
    off (a static offset, not an error of the step): 10 % and 0 %."""
    a = _damped(100e-12, 150)
    b = a.copy()
    b[7] += 10e-12
    assert m.step_error_pct(a, b) == pytest.approx(10.0, rel=1e-4)
    assert m.step_error_pct(b, a) == pytest.approx(10.0, rel=1e-4)
    shifted = _damped(100e-12, 150, settled=30e-12)
    shifted[0] = a[0]  # the same first sample: the first edge is where both start
    assert m.step_error_pct(a, shifted) == pytest.approx(30.0, rel=1e-4)  # the first edge: 30 ps from settled
    assert m.step_error_pct(a, _damped(100e-12, 150) + 30e-12) == pytest.approx(0.0, abs=1e-9)
    # a step of the other sign, and a slower response: the difference is a share of the step's size
    neg, slow = _damped(-100e-12, 150), _damped(-100e-12, 150, scale=1.25)
    got = m.step_error_pct(neg, slow)
    assert got == pytest.approx(np.abs(neg - slow).max() / 100e-12 * 100, rel=1e-3)
    assert got == pytest.approx(m.step_error_pct(-neg, -slow), rel=1e-12)
    assert m.step_error_pct(neg, slow) != pytest.approx(m.step_error_pct(slow, neg) * 2, rel=0.01)


def test_step_error_worst_either_order():
    a = _damped(100e-12, 150)
    early, late = a.copy(), a.copy()
    early[2] += 4e-12
    early[30] += 12e-12
    late[2] += 12e-12
    late[30] += 4e-12
    assert m.step_error_pct(a, early) == pytest.approx(12.0, rel=1e-4)
    assert m.step_error_pct(a, late) == pytest.approx(12.0, rel=1e-4)


def test_step_error_lengths_and_bad_input():
    a = _damped(100e-12, 150)
    b = _damped(100e-12, 130)  # the shorter sets the edges compared
    assert m.step_error_pct(a, b) == pytest.approx(
        np.abs((a - a[-20:].mean())[:130] - (b - b[-20:].mean())).max() / abs(a[0] - a[-20:].mean()) * 100)
    with pytest.raises(ValueError, match="30 edges in both responses, at least 40"):
        m.step_error_pct(a, a[:30])
    with pytest.raises(ValueError, match="no step"):
        m.step_error_pct(np.zeros(50), a)
    with pytest.raises(ValueError, match="non-finite"):
        m.step_error_pct(np.append(a, np.nan), a)
    with pytest.raises(ValueError, match="not numeric"):
        m.step_error_pct(["x"] * 50, a)
    with pytest.raises(ValueError, match="settle: must be at least 2"):
        m.step_error_pct(a, a, settle=1)


# ---------------------------------------------------------------- a run's state, for a run continued from it

STATE_HEADER = "time a xcore.osc xcore.xclkbuf.xfb.a_592_47# m.xcore.xm1.msky130_fd_pr__nfet_01v8#body vdd#branch\n"


def test_read_state_last_row(tmp_path):
    f = tmp_path / "snap.dat"
    f.write_text(STATE_HEADER + " 1.0e-9 0.1 0.2 0.3 0.4 -1e-3\n 1.1e-9 1.5 -0.25 1.8 0.0 -2e-3\n")
    assert m.read_state(f) == {"a": 1.5, "xcore.osc": -0.25, "xcore.xclkbuf.xfb.a_592_47#": 1.8}


@pytest.mark.parametrize("text, message", [
    ("", r"0 data rows"),
    (STATE_HEADER, r"0 data rows"),
    (" 1.0e-9 0.1 0.2 0.3 0.4 -1e-3\n 1.1e-9 1.5 -0.25 1.8 0.0 -2e-3\n", r":1: no header line"),
    (STATE_HEADER + " 1.0e-9 0.1 0.2 0.3 0.4\n", r":2: 5 columns, expected 6"),
    (STATE_HEADER + " 1.0e-9 0.1 0.2 0.3 0.4 0\n 1.1e-9 0.1 0.2x 0.3 0.4 0\n", r":3: xcore.osc = '0.2x'"),
    (STATE_HEADER + " 1.0e-9 0.1 nan 0.3 0.4 0\n", r":2: xcore.osc = 'nan'"),
    ("time a a\n 0 1 2\n", r"node a repeats"),
    ("time vdd#branch\n 0 1\n", r"no node voltage"),
])
def test_read_state_garbled(tmp_path, text, message):
    f = tmp_path / "snap.dat"
    f.write_text(text)
    with pytest.raises(ValueError, match=message):
        m.read_state(f)


def test_read_state_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        m.read_state(tmp_path / "none.dat")


# ---------------------------------------------------------------- settling of a series, and the spur's phasor

@pytest.mark.parametrize("sign", [+1, -1])
def test_settled_index_known(sign):
    err = np.full(60, 3e-12)
    err[:10] = 3e-12 + sign * np.linspace(100e-12, 10e-12, 10)
    err[25] = 3e-12 - sign * 5.5e-12  # a late excursion just beyond 5 ps, either side
    assert m.settled_index(err, 5e-12) == 26
    err[25] = 3e-12 - sign * 4.5e-12
    assert m.settled_index(err, 5e-12) == 10
    assert m.settled_index(err, 1e-9) == 0
    with pytest.raises(ValueError, match="not settled"):
        m.settled_index(np.append(err, 20e-12), 5e-12)
    with pytest.raises(ValueError, match="the last 20 needed"):
        m.settled_index(err[:12], 5e-12)
    with pytest.raises(ValueError, match="non-finite"):
        m.settled_index(np.append(err, np.inf), 5e-12)


def test_spur_phasor_known_and_compared():
    """A 2 ps timing modulation at f_ref with a phase of 0.7 rad: the phasor's size is 2 ps, and two runs
    whose modulations differ by 0.2 ps in size (or by 0.1 rad in phase) differ by 0.2 ps (by 0.2 ps)."""
    def tie(amp, ph):
        phi = 2 * np.pi * F_OUT * amp
        return pm_crossings(F_OUT, F_REF, [(1, phi, ph)], 0.6e-6)
    p = m.spur_phasor_s(tie(2e-12, 0.7), F_REF, 0.1e-6, 0.6e-6)
    assert abs(p) == pytest.approx(2e-12, rel=1e-3)
    assert abs(p - m.spur_phasor_s(tie(2.2e-12, 0.7), F_REF, 0.1e-6, 0.6e-6)) == pytest.approx(0.2e-12, rel=1e-2)
    assert abs(p - m.spur_phasor_s(tie(2e-12, 0.8), F_REF, 0.1e-6, 0.6e-6)) == pytest.approx(
        2 * 2e-12 * np.sin(0.05), rel=1e-2)
    with pytest.raises(ValueError, match="crossings in"):
        m.spur_phasor_s(tie(2e-12, 0.7), F_REF, 0.1e-6, 0.102e-6)


def test_read_wrdata_named(tmp_path):
    f = tmp_path / "all.dat"
    f.write_text(" time clk_out xcore.osc vdd#branch time m.x#body\n 1e-9 0.1 0.2 -1e-3 1e-9 0\n"
                 " 2e-9 1.7 0.3 -2e-3 2e-9 0\n")
    got = m.read_wrdata_named(f, ["v(clk_out)", "xcore.osc", "i(vdd)"])
    np.testing.assert_array_equal(got["time"], [1e-9, 2e-9])
    np.testing.assert_array_equal(got["v(clk_out)"], [0.1, 1.7])
    np.testing.assert_array_equal(got["xcore.osc"], [0.2, 0.3])
    np.testing.assert_array_equal(got["i(vdd)"], [-1e-3, -2e-3])
    with pytest.raises(ValueError, match=r"vector time stands 2 times"):
        m.read_wrdata_named(f, ["time"])
    with pytest.raises(ValueError, match=r"vector v\(ck\) stands 0 times"):
        m.read_wrdata_named(f, ["v(ck)"])


@pytest.mark.parametrize("text, message", [
    ("1e-9 0.1\n2e-9 0.2\n", r":1: no header line"),
    (" time a\n 1e-9 0.1\n 2e-9 0.2 0.3\n", r":3: 3 columns, expected 2"),
    (" time a\n 1e-9 0.1\n 2e-9 x\n", r":3: a value that is not a number"),
    (" time a\n 1e-9 0.1\n 2e-9 inf\n", r":3: a value that is not finite"),
    (" time a\n 1e-9 0.1\n", r"1 data rows"),
    (" time a\n 2e-9 0.1\n 2e-9 0.2\n", r"time 2e-09 does not increase"),
])
def test_read_wrdata_named_garbled(tmp_path, text, message):
    f = tmp_path / "all.dat"
    f.write_text(text)
    with pytest.raises(ValueError, match=message):
        m.read_wrdata_named(f, ["a"])
    with pytest.raises(ValueError, match="no such file"):
        m.read_wrdata_named(tmp_path / "none.dat", ["a"])


def test_step_error_pct_fewer_edges_when_asked():
    """A caller that judged its last errors settled may compare a series shorter than twice them, never one of
    settle edges or fewer; the figure is that of the same edges."""
    a = np.concatenate([[40e-12, 10e-12], np.zeros(20)])
    b = np.concatenate([[40e-12, 14e-12], np.zeros(20)])
    with pytest.raises(ValueError, match="at least 40 needed"):
        m.step_error_pct(a, b)
    assert m.step_error_pct(a, b, settle=20, least=22) == pytest.approx(10.0, rel=1e-9)
    assert m.step_error_pct(b, a, settle=20, least=22) == pytest.approx(10.0 * 40 / 40, rel=1e-9)
    with pytest.raises(ValueError, match="least"):
        m.step_error_pct(a, b, settle=20, least=20)
    with pytest.raises(ValueError, match="at least 23 needed"):
        m.step_error_pct(a, b, settle=20, least=23)
