"""Tests of benches/offset.py and benches/channel30.py: the zero of the detector's charge against lateness, the mismatch check and the
ring's figures, on inputs with a known answer, garbled inputs (which must fail), and both orders of the cycles.
No simulator runs here."""

import numpy as np
import pytest

import channel30
import gains
import offset
from benchlib import BenchError


def test_zero_of_known_and_refuses():
    assert offset.zero_of(-0.8e-15, 8e-5) == pytest.approx(-10e-12)
    assert offset.zero_of(0.4e-15, 8e-5) == pytest.approx(5e-12)
    with pytest.raises(BenchError):                  # a charge that rises with lateness: no lock point
        offset.zero_of(0.4e-15, -8e-5)


def test_mismatch_spread():
    assert offset.mismatch_spread(40e-6, 38e-6) == pytest.approx(2 / 39)
    assert offset.mismatch_spread(40e-6, 40e-6) == 0.0
    with pytest.raises(BenchError):
        offset.mismatch_spread(40e-6, -1e-9)


def test_ring_figures_sawtooth():
    T = 1 / 1.2e9
    t = np.linspace(0, 12 * T, 24001)
    ph = (t / T) % 1.0
    osc = np.where(ph < 0.25, 0.3 + 1.2 * ph / 0.25, 1.5 - 1.2 * (ph - 0.25) / 0.75)   # fast rise, slow fall
    vt = np.full_like(t, 0.9)
    r = channel30.ring_figures(t, osc, vt, 2 * T)
    assert r["f"] == pytest.approx(1.2e9, rel=1e-6)
    assert r["sr_fall"] == pytest.approx(-1.2 / (0.75 * T), rel=1e-3)
    assert r["sr_rise"] == pytest.approx(1.2 / (0.25 * T), rel=1e-3)
    assert r["high"] == pytest.approx(0.125 + 0.375, rel=1e-3)
    assert r["vtrip"] == pytest.approx(0.9)
    assert r["shape"][0] == pytest.approx(0.0, abs=1e-3)          # the shape starts on the falling crossing
    with pytest.raises(BenchError):
        channel30.ring_figures(t, np.full_like(t, 0.5), vt, 2 * T)  # no crossing: no ring


def test_constants_are_codes():
    assert 0 <= channel30.BAND_30 <= 15
    assert channel30.V_PROBE[0] < channel30.V_PROBE[1]
    assert set(offset.BLOCKS) <= set(gains.LEAF_BLOCKS)


def test_nominal_point_known_and_refuses():
    params = {"q0_c": [-0.8e-15, -0.4e-15], "kpd_c_per_s": [8e-5, 2e-5], "sam_memory": 0.36}
    x, m = offset.nominal_point(params, 1)
    assert x == pytest.approx(-20e-12) and m == pytest.approx(0.36)
    assert offset.nominal_point(params, 0)[0] == pytest.approx(-10e-12)   # the code's own pair, not another's
    for broken in ({k: v for k, v in params.items() if k != "sam_memory"}, params | {"sam_memory": 1.2},
                   params | {"kpd_c_per_s": [8e-5, -2e-5]}, params | {"q0_c": [-0.8e-15]}):
        with pytest.raises(BenchError):
            offset.nominal_point(broken, 1)


def test_operating_point_wants_centre_and_memory_together():
    with pytest.raises(BenchError):
        channel30.operating_point(None, 14, 5, center=-40e-12)
    with pytest.raises(BenchError):
        channel30.operating_point(None, 14, 5, memory=0.36)


def test_landing_mean_offset_of_near_cycles():
    T = gains.T_OSC
    rows = [{"err": -0.02 * T + 3e-12, "theta": -0.02, "kind": "near"},
            {"err": 0.01 * T + 5e-12, "theta": 0.01, "kind": "near"},
            {"err": 0.4 * T, "theta": 0.1, "kind": "sat"}]          # a saturating cycle does not count
    assert channel30.landing(rows) == pytest.approx(4e-12)
    assert channel30.landing(rows[::-1]) == pytest.approx(4e-12)
    assert channel30.landing([dict(r, err=r["theta"] * T - 6e-12) for r in rows[:2]]) == pytest.approx(-6e-12)
    with pytest.raises(BenchError):
        channel30.landing(rows[2:])


def test_sample_zero_known_answer_both_orders_and_refusals():
    e = {"err": -66.4e-12, "sample": 0.2789, "kind": "near", "code": 3}
    l = {"err": -44.7e-12, "sample": 0.0163, "kind": "near", "code": 3}
    # the line through (-66.4 ps, 278.9 mV) and (-44.7 ps, 16.3 mV) crosses zero at -43.35 ps
    assert channel30.sample_zero([e, l]) == pytest.approx(-43.353e-12, abs=0.01e-12)
    assert channel30.sample_zero([l, e]) == pytest.approx(-43.353e-12, abs=0.01e-12)
    sat = {"err": -90e-12, "sample": 0.5, "kind": "sat", "code": 3}
    assert channel30.sample_zero([sat, l, e]) == pytest.approx(-43.353e-12, abs=0.01e-12)   # saturating ones left out
    assert channel30.sample_zero([e]) is None                                   # one near cycle
    rising = dict(l, sample=0.35)
    assert channel30.sample_zero([e, rising]) is None                           # a sample that rises with lateness
    assert channel30.sample_zero([e, dict(l, sample=float("nan"))]) is None     # not a number
