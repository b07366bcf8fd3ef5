"""Tests of the tuning bench's figures (benches/tuning.py): hand-made curves with known answers, worst picks in
both orders, and missing or garbled inputs that must fail with a clear message."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tuning  # noqa: E402

CASES = ROOT / "tests" / "cases"
GRID = [round(0.4 + 0.1 * j, 3) for j in range(11)]


def linear(f0, slope):
    return [f0 + slope * (v - 0.4) for v in GRID]


def known_curves(shift=150.0):
    """Band k: f(0.4) = 600 + 40 k MHz (+shift from band 9 up), slope 100 + 5 k MHz/V (as tuning_known.csv)."""
    return [linear(600 + 40 * k + (shift if k >= 9 else 0), 100 + 5 * k) for k in range(16)]


# ---------------------------------------------------------------- known answers

def test_known_csv_figures():
    vctrl, curves, current = tuning.read_csv(CASES / "tuning_known.csv")
    assert vctrl == pytest.approx(GRID)
    figs = tuning.figures(vctrl, curves, current)
    # band 8 ends at 700 + 45 * 8 = 1060 MHz, band 9 starts at 600 + 360 + 150 = 1110 MHz: 1080 MHz is missed
    assert tuning.channels_missed(vctrl, curves) == [1080.0]
    assert figs["channels_missed"] == 1
    assert figs["overlap_mhz"] == pytest.approx(-50.0)
    assert tuning.least_overlap(vctrl, curves) == (pytest.approx(-50.0), 8)
    assert figs["f_lowest_mhz"] == pytest.approx(600.0)
    assert figs["f_highest_mhz"] == pytest.approx(1525.0)
    for k in range(16):
        assert figs[f"kvco_band{k}_mhz_per_v"] == pytest.approx(100 + 5 * k)
    # 1200 MHz: band 9 (1110 + 145 (v - 0.4)) at 1.021 V, band 10 (1150 + 150 (v - 0.4)) at 0.733 V and
    # band 11 (1190 + 155 (v - 0.4)) at 0.465 V; band 9's crossing lies nearest 0.9 V
    band, v, slope, cur = tuning.at_frequency(vctrl, curves, 1200.0, current)
    assert band == 9 and v == pytest.approx(0.4 + 90 / 145) and slope == pytest.approx(145.0)
    assert cur == pytest.approx(1.0 + 0.001 * 1200, rel=1e-6)
    assert figs["kvco_1200_mhz_per_v"] == pytest.approx(145.0)
    assert figs["i_vco_1200_ma"] == pytest.approx(2.2, rel=1e-6)


def test_no_gap_figures():
    curves = known_curves(shift=0.0)
    assert tuning.channels_missed(GRID, curves) == []
    # f_max(k) - f_min(k + 1) = 700 + 45 k - (640 + 40 k) = 60 + 5 k: least at k = 0
    assert tuning.overlaps(GRID, curves) == pytest.approx([60 + 5 * k for k in range(15)])
    assert tuning.least_overlap(GRID, curves) == (pytest.approx(60.0), 0)
    assert tuning.f_highest(GRID, curves) == pytest.approx(700 + 45 * 15)


def test_channel_at_band_edge_counts_as_reached():
    curves = [linear(600, 40), linear(640, 40)]       # 600..640 and 640..680
    assert tuning.channels_missed(GRID, curves, channels=[600.0, 640.0, 680.0, 720.0]) == [720.0]


def test_slope_sign_and_factor():
    assert tuning.slope_at(GRID, linear(800, 250)) == pytest.approx(250.0)
    assert tuning.slope_at(GRID, linear(800, -250)) == pytest.approx(-250.0)
    # a bent curve: 0.8 V -> 1000, 0.9 V -> 1020, 1.0 V -> 1080: central difference (1080 - 1000) / 0.2 = 400
    c = linear(1000, 0)
    c[GRID.index(0.9)], c[GRID.index(1.0)] = 1020, 1080
    c[GRID.index(1.1):] = [1080] * (len(GRID) - GRID.index(1.1))
    assert tuning.slope_at(GRID, c) == pytest.approx(400.0)
    # off-grid point: the slope of its interval (0.9..1.0 V: 600 MHz/V)
    assert tuning.slope_at(GRID, c, 0.95) == pytest.approx(600.0)


# ---------------------------------------------------------------- worst picks in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_either_order(order):
    # three bands in frequency order with overlaps 80 and 20 (or 20 and 80 when built the other way round)
    lows = [600.0, 700.0, 800.0]
    spans = [180.0, 120.0, 100.0] if order == 1 else [120.0, 180.0, 100.0]
    curves = [linear(lo, sp) for lo, sp in zip(lows, spans)]
    ov, k = tuning.least_overlap(GRID, curves)
    if order == 1:
        assert (ov, k) == (pytest.approx(20.0), 1)
    else:
        assert (ov, k) == (pytest.approx(20.0), 0)


@pytest.mark.parametrize("swap", [False, True])
def test_lowest_and_highest_in_any_band(swap):
    a, b = linear(700, 100), linear(650, 300)        # b has both the lowest (650) and the highest (950)
    curves = [b, a] if swap else [a, b]
    assert tuning.f_lowest(GRID, curves) == pytest.approx(650.0)
    assert tuning.f_highest(GRID, curves) == pytest.approx(950.0)


def test_falling_curve_range_is_its_min_and_max():
    c = linear(900, -100)                             # 900 at 0.4 V down to 800 at 1.4 V
    assert tuning.band_ranges(GRID, [c, c]) == [(pytest.approx(800.0), pytest.approx(900.0))] * 2


# ---------------------------------------------------------------- the frequency of a waveform

def sawtooth(period, n, rise_frac=0.9, steps=200):
    """Slow rise 0 -> 1 over rise_frac of the period, then a fast fall: falling crossings of 0.5 are at
    (rise_frac + (1 - rise_frac) / 2) of each period, rising ones at rise_frac / 2."""
    t, v = [], []
    for i in range(n * steps + 1):
        x = i / steps
        ph = x - math.floor(x)
        t.append(x * period)
        v.append(ph / rise_frac if ph < rise_frac else (1 - ph) / (1 - rise_frac))
    return t, v


def test_mean_frequency_known_sine():
    f = 1.234e9
    t = [i * 5e-12 for i in range(4000)]
    v = [0.9 + 0.8 * math.sin(2 * math.pi * f * x) for x in t]
    assert tuning.mean_frequency(t, v, 0.9, 2e-9, 18e-9) == pytest.approx(f, rel=1e-4)


def test_falling_crossings_are_the_falling_edges():
    period = 1e-9
    t, v = sawtooth(period, 5)
    cross = tuning.falling_crossings(t, v, 0.5)
    assert len(cross) == 5
    assert cross[0] == pytest.approx(0.95 * period, rel=1e-6)         # not 0.45 (a rising crossing)
    assert cross[1] - cross[0] == pytest.approx(period, rel=1e-6)
    assert tuning.mean_frequency(t, v, 0.5, 0, 5 * period) == pytest.approx(1 / period, rel=1e-6)


def test_mean_frequency_of_a_stopped_ring_fails():
    t = [i * 1e-11 for i in range(1000)]
    with pytest.raises(tuning.CurveError, match="does not run"):
        tuning.mean_frequency(t, [0.9] * len(t), 0.9, 0, 1e-8)


# ---------------------------------------------------------------- missing or garbled inputs

def test_garbled_csv_fails_clearly():
    with pytest.raises(tuning.CurveError, match="line 41: garbled"):
        tuning.read_csv(CASES / "tuning_garbled.csv")


def test_missing_column_fails_clearly():
    with pytest.raises(tuning.CurveError, match="need .*f_mhz"):
        tuning.read_csv(CASES / "tuning_missing_column.csv")


def test_short_band_fails_clearly():
    with pytest.raises(tuning.CurveError, match="different vctrl grids"):
        tuning.read_csv(CASES / "tuning_short_band.csv")


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(tuning.CurveError, match="no curve file"):
        tuning.read_csv(tmp_path / "absent.csv")


@pytest.mark.parametrize("bad, msg", [(float("nan"), "finite positive"), (-5.0, "finite positive"),
                                      ("fast", "not a number"), (None, "not a number")])
def test_bad_frequency_fails(bad, msg):
    curves = known_curves()
    curves[3][4] = bad
    with pytest.raises(tuning.CurveError, match=msg):
        tuning.figures(GRID, curves)


def test_missing_point_fails():
    curves = known_curves()
    curves[5] = curves[5][:-1]
    with pytest.raises(tuning.CurveError, match="band 5: 10 points for a grid of 11"):
        tuning.channels_missed(GRID, curves)


def test_bad_grid_fails():
    with pytest.raises(tuning.CurveError, match="not strictly rising"):
        tuning.f_lowest([0.4, 0.6, 0.5], [[1, 2, 3], [2, 3, 4]])


def test_garbled_waveform_fails(tmp_path):
    p = tmp_path / "band00.txt"
    p.write_text(" time v(osc) i(vddo)\n" + "".join(f" {i * 1e-11:.6e} 0.9 -1e-3\n" for i in range(200))
                 + " 2.0e-9 0.9x -1e-3\n")
    with pytest.raises(tuning.CurveError, match="garbled"):
        tuning.read_wave(p)
    with pytest.raises(tuning.CurveError, match="no waveform"):
        tuning.read_wave(tmp_path / "band01.txt")


def test_report_refuses_a_nan_figure():
    curves = known_curves()
    lines = []
    figs = tuning.report(GRID, curves, [[1.0] * 11 for _ in curves], lines.append)
    assert "channels_missed = 1" in lines and len(figs) == len(lines)
    assert all(" = " in line for line in lines)
