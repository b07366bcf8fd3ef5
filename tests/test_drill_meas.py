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


def test_read_wrdata_from_ngspice():
    """Both layouts as ngspice 45 writes them: v(b) = v(a) / 2 and i(v1) = -v(a) / 2 kohm tell the columns
    apart, and a 1 MHz sine gives the time scale."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this check cannot run"
    run = ROOT / "build" / "dev" / "meas" / "pytest_wrdata"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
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

def test_behavioural_loop_against_the_module():
    """The behavioural loop deck measures its own figures in ngspice's control language; the same waveform,
    written with wrdata, measured here gives the same figures (an independent implementation of each)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this check cannot run"
    run = ROOT / "build" / "dev" / "meas" / "pytest_loop_behavioural"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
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
    shutil.rmtree(run, ignore_errors=True)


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
