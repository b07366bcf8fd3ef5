"""Tests of benches/offset.py: the zero of the detector's charge against lateness, the mismatch check and the
ring's figures, on inputs with a known answer, garbled inputs (which must fail), and both orders of the cycles.
No simulator runs here."""

import numpy as np
import pytest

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
    r = offset.ring_figures(t, osc, vt, 2 * T)
    assert r["f"] == pytest.approx(1.2e9, rel=1e-6)
    assert r["sr_fall"] == pytest.approx(-1.2 / (0.75 * T), rel=1e-3)
    assert r["sr_rise"] == pytest.approx(1.2 / (0.25 * T), rel=1e-3)
    assert r["high"] == pytest.approx(0.125 + 0.375, rel=1e-3)
    assert r["vtrip"] == pytest.approx(0.9)
    assert r["shape"][0] == pytest.approx(0.0, abs=1e-3)          # the shape starts on the falling crossing
    with pytest.raises(BenchError):
        offset.ring_figures(t, np.full_like(t, 0.5), vt, 2 * T)  # no crossing: no ring


def test_constants_are_codes():
    assert 0 <= offset.BAND_30 <= 15
    assert offset.V_PROBE[0] < offset.V_PROBE[1]
    assert set(offset.BLOCKS) <= set(gains.LEAF_BLOCKS)
