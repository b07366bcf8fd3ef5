"""Tests of the tuning bench (benches/tuning.py): figures of hand-made curves with known answers, synthetic ring
waveforms measured against a band's plan, the plans, pilots and runs again, worst picks in both orders, and
missing or garbled inputs that must fail with a clear message."""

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


def test_window_crossings_known_sine():
    f = 1.234e9
    t = [i * 5e-12 for i in range(4000)]
    v = [0.9 + 0.8 * math.sin(2 * math.pi * f * x) for x in t]
    cross, swing = tuning.window_crossings(t, v, 2e-9, 18e-9)
    assert (cross[-1] - cross[0]) / (len(cross) - 1) == pytest.approx(1 / f, rel=1e-4)
    assert swing == pytest.approx(1.6, rel=1e-3)
    # falling through 0.9 V: at half periods of the sine (sin falls through 0 at phase 0.5)
    assert cross[0] * f % 1 == pytest.approx(0.5, abs=1e-3)


def test_falling_crossings_are_the_falling_edges():
    period = 1e-9
    t, v = sawtooth(period, 5)
    cross = tuning.falling_crossings(t, v, 0.5)
    assert len(cross) == 5
    assert cross[0] == pytest.approx(0.95 * period, rel=1e-6)         # not 0.45 (a rising crossing)
    assert cross[1] - cross[0] == pytest.approx(period, rel=1e-6)
    # the window's own mid level (half way between 0 and 1) gives the same crossings
    wc, swing = tuning.window_crossings(t, v, 0, 5 * period)
    assert wc == pytest.approx(cross, rel=1e-9) and swing == pytest.approx(1.0)


def test_window_crossings_of_a_stopped_ring():
    t = [i * 1e-11 for i in range(1000)]
    assert tuning.window_crossings(t, [0.9] * len(t), 0, 1e-8) == ([], 0.0)
    with pytest.raises(tuning.CurveError, match="no samples in 20.0..30.0 ns"):
        tuning.window_crossings(t, [0.9] * len(t), 2e-8, 3e-8)
    with pytest.raises(tuning.CurveError, match="differ in length"):
        tuning.window_crossings(t, [0.9] * 10, 0, 1e-8)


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


def test_report_prints_every_figure():
    curves = known_curves()
    lines = []
    figs = tuning.report(GRID, curves, [[1.0] * 11 for _ in curves], lines.append)
    assert "channels_missed = 1" in lines and len(figs) == len(lines)
    assert all(" = " in line for line in lines)


def test_report_refuses_a_nan_figure():
    # a current missing from a CSV reads as nan: the figure at 1200 MHz would be nan, so nothing is printed
    curves = known_curves()
    current = [[1.0] * 11 for _ in curves]
    current[9] = [float("nan")] * 11                 # band 9 holds 1200 MHz nearest 0.9 V (see above)
    lines = []
    with pytest.raises(tuning.CurveError, match="figure i_vco_1200_ma is nan"):
        tuning.report(GRID, curves, current, lines.append)
    assert lines == []


@pytest.mark.parametrize("swap", [False, True])
def test_1200_is_taken_in_the_band_nearest_mid_range_in_either_order(swap):
    # band a reaches 1200 MHz at 0.6 V (slope 500), band b at 1.0 V (slope 300): b is nearer 0.9 V
    a, b = linear(1100, 500), linear(1020, 300)
    curves = [b, a] if swap else [a, b]
    current = [[2.0] * 11, [3.0] * 11] if swap else [[3.0] * 11, [2.0] * 11]    # b draws 2 mA
    band, v, slope, cur = tuning.at_frequency(GRID, curves, 1200.0, current)
    assert band == (0 if swap else 1)
    assert v == pytest.approx(1.0) and slope == pytest.approx(300.0) and cur == pytest.approx(2.0)


def test_1200_unreached_prints_no_kvco():
    curves = [linear(600, 100), linear(700, 100)]    # highest 800 MHz
    figs = tuning.figures(GRID, curves, [[1.0] * 11] * 2)
    assert "kvco_1200_mhz_per_v" not in figs and "i_vco_1200_ma" not in figs
    assert figs["f_highest_mhz"] == pytest.approx(800.0)


# ---------------------------------------------------------------- the plan of a band's transient

def test_plan_known_schedule():
    periods = [(1.0 + 0.1 * j) * 1e-9 for j in range(11)]       # unequal, so a level can't take another's
    p = tuning.plan(periods, 0.5e-9)
    assert p["step"] == pytest.approx(0.5e-9 / tuning.PLAN_STEPS)
    ns = 1e-9
    # level 0: START_NS + START_PERIODS periods of 1 ns, then WINDOW_PERIODS of them
    w0 = tuning.START_NS * ns + tuning.START_PERIODS * 1e-9
    assert p["levels"][0] == (0.0, pytest.approx(w0), pytest.approx(w0 + tuning.WINDOW_PERIODS * 1e-9))
    # level 3: its edge ends EDGE_NS after level 2's window, its window opens SETTLE_NS + 1 period (1.3 ns) later
    prev_w1 = p["levels"][2][2]
    edge_end, a, b = p["levels"][3]
    assert edge_end == pytest.approx(prev_w1 + tuning.EDGE_NS * ns)
    assert a == pytest.approx(edge_end + tuning.SETTLE_NS * ns + tuning.SETTLE_PERIODS * 1.3e-9)
    assert b - a == pytest.approx(tuning.WINDOW_PERIODS * 1.3e-9)
    assert p["steps"][2] == (pytest.approx(prev_w1 + tuning.EDGE_NS * ns / 2), pytest.approx(0.1))
    assert p["tstop"] == pytest.approx(p["levels"][-1][2])
    assert all(x[2] < y[0] for x, y in zip(p["levels"], p["levels"][1:]))       # windows in time order


def staircase_at(expr, t):
    return eval(expr.replace("tanh", "math.tanh"), {"math": math, "time": t})


def test_staircase_holds_each_level_in_its_window():
    p = tuning.plan([(1.0 + 0.2 * j) * 1e-9 for j in range(11)], 0.4e-9)
    expr = tuning.staircase(p["steps"])
    for j, (edge_end, w0, w1) in enumerate(p["levels"]):
        for t in (w0, 0.5 * (w0 + w1), w1):
            assert staircase_at(expr, t) == pytest.approx(tuning.VCTRL[j], abs=5e-5)
    # and it moves between: half way through the edge it is half way between the levels
    tc = p["steps"][4][0]
    assert staircase_at(expr, tc) == pytest.approx(0.5 * (tuning.VCTRL[4] + tuning.VCTRL[5]), abs=2e-4)


def test_plan_refuses_bad_periods():
    with pytest.raises(tuning.CurveError, match="finite positive"):
        tuning.plan([1e-9] * 10, 1e-9)
    with pytest.raises(tuning.CurveError, match="finite positive"):
        tuning.plan([1e-9] * 10 + [float("nan")], 1e-9)
    with pytest.raises(tuning.CurveError, match="finite positive"):
        tuning.plan([1e-9] * 11, -1e-9)
    with pytest.raises(tuning.CurveError, match="finite positive"):
        tuning.plan([1e-9] * 10 + ["slow"], 1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_predict_plan_scales_by_the_ratio_and_takes_the_least_period(rising):
    # prev is the slower of the two bands before; its least period is at the top (rising) or at the bottom
    prev = [(2.0 - 0.1 * j if rising else 1.0 + 0.1 * j) * 1e-9 for j in range(11)]
    before = [x / 1.2 for x in prev]                              # ratio 1.2 at every level
    before[3] = prev[3] / 3.0                                     # ratio 3: clamped to RHO_MAX
    before[7] = prev[7] * 2.0                                     # ratio 0.5: clamped to RHO_MIN
    p = tuning.predict_plan(prev, before)
    for j in range(11):
        rho = {3: tuning.RHO_MAX, 7: tuning.RHO_MIN}.get(j, tuning.RHO_MARGIN * 1.2)
        assert p["periods"][j] == pytest.approx(rho * prev[j])
    assert p["fastest"] == pytest.approx(1.0e-9)
    q = tuning.predict_plan(prev)
    assert q["periods"] == pytest.approx([tuning.RHO_FIRST * x for x in prev])


def test_predict_plan_refuses_a_missing_period():
    prev = [1e-9] * 11
    with pytest.raises(tuning.CurveError, match="prev: 11 finite positive"):
        tuning.predict_plan(prev[:-1] + [None])
    with pytest.raises(tuning.CurveError, match="before: 11 finite positive"):
        tuning.predict_plan(prev, prev[:5])


@pytest.mark.parametrize("falling", [True, False])
def test_replan_from_measured_periods(falling):
    old = tuning.plan([1e-9] * 11, 0.5e-9)
    measured = [(1.5 - 0.05 * j if falling else 1.0 + 0.05 * j) * 1e-9 for j in range(11)]
    measured[2] = None                                            # fewer than two crossings there
    p = tuning.replan(old, measured)
    m = tuning.REPLAN_MARGIN
    assert p["periods"][0] == pytest.approx(m * measured[0])
    assert p["periods"][10] == pytest.approx(m * measured[10])
    edge_end, _, w1 = old["levels"][2]
    assert p["periods"][2] == pytest.approx(w1 - edge_end)        # the whole span it had
    assert p["fastest"] == pytest.approx(1.0e-9 / m)
    assert p["slow"] == 1.0
    assert tuning.replan(old, measured, unsteady=True)["slow"] == 2.0
    with pytest.raises(tuning.CurveError, match="does not run"):
        tuning.replan(old, [None] * 11)


def test_chains_run_from_the_fastest_band():
    assert tuning.chains(range(16), 2) == [[15, 13, 11, 9, 7, 5, 3, 1], [14, 12, 10, 8, 6, 4, 2, 0]]
    assert tuning.chains([3, 9, 5], 2) == [[9, 3], [5]]
    assert tuning.chains([4], 2) == [[4]]


# ---------------------------------------------------------------- a band's run measured against its plan

def ring_wave(the_plan, freqs, dt=None, i_ma=None, ripple_ma=0.5, stop_at=None, jump=None):
    """A ring node (0.05..1.75 V sine) whose frequency is freqs[j] (Hz) from the middle of level j's edge, sampled
    every dt (the plan's step); supply current -(i_ma[j]) mA with a ripple at the ring's frequency. stop_at: a
    level where the ring stands still at 0.9 V; jump: (level, factor) multiplies the frequency from the middle
    of that level's window on."""
    dt = dt or the_plan["step"]
    i_ma = i_ma or [1.0 + 0.001 * f / 1e6 for f in freqs]
    changes = [tc for tc, _ in the_plan["steps"]]
    n = int(the_plan["tstop"] / dt) + 2
    t, v, i = [], [], []
    phase = 0.0
    for k in range(n):
        x = k * dt
        j = sum(1 for tc in changes if tc <= x)
        f = freqs[j]
        if jump and j == jump[0]:
            _, w0, w1 = the_plan["levels"][j]
            if x >= 0.5 * (w0 + w1):
                f *= jump[1]
        if stop_at is not None and j == stop_at:
            f = 0.0
        phase += f * dt
        t.append(x)
        s = math.sin(2 * math.pi * phase)
        v.append(0.9 if f == 0 else 0.9 + 0.85 * s)
        i.append(-1e-3 * (i_ma[j] + ripple_ma * s))
    return t, v, i


FREQS = [(600 + 40 * j) * 1e6 for j in range(11)]                  # 600..1000 MHz


def plan_for(freqs, margin=1.1):
    return tuning.plan([margin / f for f in freqs], 1 / max(freqs))


def test_measure_band_known_curve_and_current():
    p = plan_for(FREQS)
    i_ma = [2.0 + 0.1 * j for j in range(11)]
    t, v, i = ring_wave(p, FREQS, i_ma=i_ma)
    fs, cs, periods, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert problems == [] and not unsteady
    assert fs == pytest.approx([f / 1e6 for f in FREQS], rel=1e-4)
    # current drawn from vddo is positive; the ripple cancels over whole periods (not over the window)
    assert cs == pytest.approx(i_ma, rel=1e-3)
    assert periods == pytest.approx([1 / f for f in FREQS], rel=1e-4)


def test_measure_band_coarse_step_is_a_broken_rule():
    p = plan_for(FREQS)
    t, v, i = ring_wave(p, FREQS, dt=1 / max(FREQS) / 20)         # 20 steps a period at 1 GHz
    fs, cs, periods, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert fs[-1] is None and cs[-1] is None
    assert any("vctrl 1.4 V" in q and "time step" in q for q in problems)
    assert fs[0] is not None                                      # 600 MHz: 33 steps a period, allowed
    assert periods[-1] == pytest.approx(1e-9, rel=1e-3)           # still measured, for the next plan


def with_gap(t, v, i, at, samples):
    """The waveform with `samples` samples left out after time `at` (one long time step there)."""
    k = next(n for n, x in enumerate(t) if x >= at)
    return t[:k] + t[k + samples:], v[:k] + v[k + samples:], i[:k] + i[k + samples:]


def test_measure_band_one_long_step_in_a_window_is_a_broken_rule():
    p = plan_for(FREQS)
    t, v, i = ring_wave(p, FREQS, dt=p["step"] / 2)               # 2 * PLAN_STEPS a period at the top
    _, w0, w1 = p["levels"][5]
    # one step of 5 samples there: 1.25 ns / (2.5 ns / PLAN_STEPS) = 17 steps a period at 800 MHz, < MIN_STEPS
    t, v, i = with_gap(t, v, i, 0.5 * (w0 + w1), 4)
    *_, problems, _ = tuning.measure_band(t, v, i, p, 1.8)
    assert len(problems) == 1 and "vctrl 0.9 V" in problems[0] and "time step" in problems[0]
    # the same gap in an edge, outside every window: no rule broken
    t, v, i = ring_wave(p, FREQS, dt=p["step"] / 2)
    t, v, i = with_gap(t, v, i, p["steps"][4][0], 4)
    *_, problems, _ = tuning.measure_band(t, v, i, p, 1.8)
    assert problems == []


def test_measure_band_too_slow_level_is_a_broken_rule():
    p = plan_for(FREQS)
    slow = list(FREQS)
    slow[4] = FREQS[4] / 2.5                                      # the window holds 1.3 periods
    t, v, i = ring_wave(p, slow)
    fs, cs, periods, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert fs[4] is None and [q for q in problems if "vctrl 0.8 V" in q and "whole periods" in q]
    assert fs[3] == pytest.approx(FREQS[3] / 1e6, rel=1e-4) and fs[5] == pytest.approx(FREQS[5] / 1e6, rel=1e-4)
    # its period from the whole level after the edge, for the next plan
    assert periods[4] == pytest.approx(1 / slow[4], rel=2e-2)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_measure_band_unsettled_window_is_a_broken_rule(factor):
    p = plan_for(FREQS)
    t, v, i = ring_wave(p, FREQS, jump=(6, factor))               # 1 % off half way through the window
    fs, cs, periods, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert unsteady and fs[6] is None
    assert [q for q in problems if "vctrl 1.0 V" in q and "not settled" in q]
    assert all(fs[j] is not None for j in range(11) if j != 6)


def test_measure_band_stopped_ring_is_a_broken_rule():
    p = plan_for(FREQS)
    t, v, i = ring_wave(p, FREQS, stop_at=2)
    fs, cs, periods, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert fs[2] is None and periods[2] is None
    assert [q for q in problems if "vctrl 0.6 V" in q and "does not run" in q]


def test_window_current_known_mean():
    t = [k * 1e-12 for k in range(1001)]
    ramp = [-(1e-3 + 1e-3 * x / 1e-9) for x in t]                 # -1 mA .. -2 mA over 1 ns
    assert tuning.window_current(t, ramp, 0.0, 1e-9) == pytest.approx(-1.5e-3)
    assert tuning.window_current(t, ramp, 0.25e-9, 0.75e-9) == pytest.approx(-1.5e-3)
    assert tuning.window_current(t, ramp, 0.0, 0.5e-9) == pytest.approx(-1.25e-3)
    # a window that starts between samples: the part of the interval inside it only
    assert tuning.window_current([0, 1, 2], [0, 2, 2], 0.5, 2) == pytest.approx((1.5 * 0.5 + 2 * 1) / 1.5)
    with pytest.raises(tuning.CurveError, match="no samples"):
        tuning.window_current(t, ramp, 2e-9, 3e-9)


# ---------------------------------------------------------------- runs again, and giving up

def fake_runs(monkeypatch, true_freqs, stop=False):
    """run_band replaced by a ring of known frequencies sampled at each plan's own step."""
    calls = []

    def run_band(run_dir, files, code, the_plan, n):
        calls.append(the_plan)
        return ring_wave(the_plan, true_freqs, stop_at=(None if not stop else 0))

    monkeypatch.setattr(tuning, "run_band", run_band)
    return calls


def test_tune_band_runs_again_from_its_own_periods(monkeypatch):
    calls = fake_runs(monkeypatch, FREQS)
    guess = tuning.plan([0.6e-9] * 11, 0.6e-9)                     # windows too short at 600 MHz, step too coarse
    fs, cs, periods = tuning.tune_band(None, None, 3, 1.8, guess)
    assert len(calls) == 2
    assert calls[1]["fastest"] == pytest.approx(1e-9 / tuning.REPLAN_MARGIN, rel=1e-3)
    assert fs == pytest.approx([f / 1e6 for f in FREQS], rel=1e-4)


def test_tune_band_first_plan_good_runs_once(monkeypatch):
    calls = fake_runs(monkeypatch, FREQS)
    tuning.tune_band(None, None, 3, 1.8, plan_for(FREQS))
    assert len(calls) == 1


def test_tune_band_gives_up_after_max_runs(monkeypatch):
    calls = []

    def run_band(run_dir, files, code, the_plan, n):
        calls.append(n)
        return ring_wave(the_plan, FREQS, dt=the_plan["step"] * 2)   # always twice too coarse

    monkeypatch.setattr(tuning, "run_band", run_band)
    with pytest.raises(tuning.CurveError, match=f"band 7: after {tuning.MAX_RUNS} runs, .*time step"):
        tuning.tune_band(None, None, 7, 1.8, plan_for(FREQS))
    assert calls == list(range(1, tuning.MAX_RUNS + 1))


def test_tune_band_stopped_ring_fails_clearly(monkeypatch):
    def run_band(run_dir, files, code, the_plan, n):
        t, v, i = ring_wave(the_plan, FREQS)
        return t, [0.9] * len(t), i

    monkeypatch.setattr(tuning, "run_band", run_band)
    with pytest.raises(tuning.CurveError, match="band 2: no level shows two falling crossings.*does not run"):
        tuning.tune_band(None, None, 2, 1.8, plan_for(FREQS))


# ---------------------------------------------------------------- the deck and the files

@pytest.mark.parametrize("code", [1, 5, 10, 15])
def test_deck_band_bits(code):
    p = plan_for(FREQS)
    deck = tuning.deck_text("h.spice", "n.spice", "/d/drill_div.spice", "k.spice", code, p, "w.txt")
    for b in range(4):
        bit = (code >> b) & 1
        # bit 1: the inverter's input source is low, so that band<b> is high
        assert f"Vb{b} bs{b} 0 DC " + ("0" if bit else "{vdd}") in deck
    assert f"tran {p['step'] * 1e12 / 10:.4g}p {p['tstop'] * 1e9:.4f}n 0 {p['step'] * 1e12:.4g}p" in deck
    assert "wrdata w.txt v(osc) i(vddo)" in deck and "set num_threads=1" in deck
    assert "XDUT vctrl band0 band1 band2 band3 osc ck vtrip vddo vss drill_vco" in deck


def test_csv_round_trip(tmp_path):
    curves = known_curves()
    current = [[1.0 + 0.01 * k + 0.001 * j for j in range(11)] for k in range(16)]
    tuning.write_csv(tmp_path / "tuning.csv", GRID, curves, current)
    vctrl, c2, i2 = tuning.read_csv(tmp_path / "tuning.csv")
    assert vctrl == pytest.approx(GRID) and c2 == [pytest.approx(c, abs=1e-3) for c in curves]
    assert i2 == [pytest.approx(c, abs=1e-5) for c in current]


def test_read_wave_refuses_short_header_few_samples_and_time_going_back(tmp_path):
    rows = "".join(f" {k * 1e-11:.6e} 0.9 -1e-3\n" for k in range(200))
    (tmp_path / "a.txt").write_text(" time v(osc)\n" + rows)
    with pytest.raises(tuning.CurveError, match="lacks time, v\\(osc\\), i\\(vddo\\)"):
        tuning.read_wave(tmp_path / "a.txt")
    (tmp_path / "b.txt").write_text(" time v(osc) i(vddo)\n" + "".join(rows.splitlines(True)[:50]))
    with pytest.raises(tuning.CurveError, match="did not run"):
        tuning.read_wave(tmp_path / "b.txt")
    (tmp_path / "c.txt").write_text(" time v(osc) i(vddo)\n" + rows + " 1.0e-10 0.9 -1e-3\n")
    with pytest.raises(tuning.CurveError, match="does not rise"):
        tuning.read_wave(tmp_path / "c.txt")


def test_plot_writes_a_small_png(tmp_path):
    pytest.importorskip("matplotlib")
    tuning.write_csv(tmp_path / "tuning.csv", GRID, known_curves(), [[1.0] * 11 for _ in range(16)])
    tuning.plot([tmp_path / "tuning.csv"], tmp_path / "t.png")
    data = (tmp_path / "t.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150_000


def test_coarse_step_scatter_is_not_taken_as_unsettled():
    p = plan_for(FREQS)
    t, v, i = ring_wave(p, FREQS, dt=1 / max(FREQS) / 20, jump=(10, 1.01))
    *_, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert not unsteady                                            # the next run doubles no settling time
    assert [q for q in problems if "vctrl 1.4 V" in q and "not settled" in q]


# ---------------------------------------------------------------- the pilot of a chain's first band

def test_pilot_plan_and_the_plan_from_it():
    pp = tuning.pilot_plan()
    assert pp["vctrl"] == [0.4, 0.9, 1.4] and len(pp["levels"]) == 3
    assert [dv for _, dv in pp["steps"]] == pytest.approx([0.5, 0.5])
    # measured: 2 ns at 0.4 V, 1.5 ns at 0.9 V, 1 ns at 1.4 V
    p = tuning.plan_from_pilot(pp, [2e-9, 1.5e-9, 1e-9])
    m = tuning.REPLAN_MARGIN
    assert p["periods"] == pytest.approx([m * 2e-9] * 5 + [m * 1.5e-9] * 5 + [m * 1e-9])
    assert p["fastest"] == pytest.approx(1e-9 / m) and p["vctrl"] == tuning.VCTRL
    # a level with no period measured takes its whole span
    edge_end, _, w1 = pp["levels"][1]
    q = tuning.plan_from_pilot(pp, [2e-9, None, 1e-9])
    assert q["periods"][5] == pytest.approx(w1 - edge_end)
    with pytest.raises(tuning.CurveError, match="does not run"):
        tuning.plan_from_pilot(pp, [None, None, None])
    with pytest.raises(tuning.CurveError, match="2 measured periods for a plan of 3 levels"):
        tuning.plan_from_pilot(pp, [2e-9, 1e-9])


def test_pilot_run_measures_its_three_levels(monkeypatch):
    true = {0.4: 500e6, 0.9: 800e6, 1.4: 1000e6}

    def run_band(run_dir, files, code, the_plan, n):
        assert n == 0
        return ring_wave(the_plan, [true[v] for v in the_plan["vctrl"]], dt=10e-12)

    monkeypatch.setattr(tuning, "run_band", run_band)
    p = tuning.pilot(None, None, 15, 1.8)
    m = tuning.REPLAN_MARGIN
    assert p["periods"][0] == pytest.approx(m * 2e-9, rel=1e-3)
    assert p["periods"][7] == pytest.approx(m * 1.25e-9, rel=1e-3)
    assert p["fastest"] == pytest.approx(1e-9 / m, rel=1e-3)


# ---------------------------------------------------------------- the chains of bands

def fake_bench(monkeypatch, tmp_path, true, fail_code=None):
    """run() on stand-in files, with run_band a ring of the frequencies true[code][level] (Hz)."""
    for name in ("h.spice", "n.spice", "div.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setattr(tuning.benchlib, "kit_cells", lambda names, have="": "* no kit cells\n")
    calls = []

    def run_band(run_dir, files, code, the_plan, n):
        calls.append((code, n))
        if code == fail_code:
            raise tuning.benchlib.BenchError(f"ngspice failed on band {code}")
        f = [true[code][tuning.VCTRL.index(v)] for v in the_plan["vctrl"]]
        return ring_wave(the_plan, f, i_ma=[1.0 + 0.1 * code] * len(f))

    monkeypatch.setattr(tuning, "run_band", run_band)
    return calls


def band_freqs(k):
    return [f * (1 + 0.08 * k) for f in FREQS]


def test_run_returns_each_band_in_code_order(monkeypatch, tmp_path):
    true = {k: band_freqs(k) for k in range(6)}
    calls = fake_bench(monkeypatch, tmp_path, true)
    curves, current = tuning.run(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.8,
                                 div=tmp_path / "div.spice", codes=[0, 3, 5, 1])
    assert curves[0] == pytest.approx([f / 1e6 for f in true[0]], rel=1e-4)
    assert curves[1] == pytest.approx([f / 1e6 for f in true[3]], rel=1e-4)
    assert curves[2] == pytest.approx([f / 1e6 for f in true[5]], rel=1e-4)
    assert curves[3] == pytest.approx([f / 1e6 for f in true[1]], rel=1e-4)
    assert current[2] == pytest.approx([1.5] * 11, rel=1e-3)
    # chains 5, 1 and 3, 0: each starts with a pilot (run 0) of its fastest band
    assert [c for c in calls if c[1] == 0] in ([(5, 0), (3, 0)], [(3, 0), (5, 0)])
    assert calls.index((5, 0)) < calls.index((5, 1)) < calls.index((1, 1))
    assert calls.index((3, 1)) < calls.index((0, 1))


def test_run_failing_band_ends_the_bench(monkeypatch, tmp_path):
    import threading
    true = {k: band_freqs(k) for k in range(16)}
    calls = fake_bench(monkeypatch, tmp_path, true)
    fake = tuning.run_band
    started, gone = threading.Event(), threading.Event()

    def run_band(run_dir, files, code, the_plan, n):
        if code == 15:                                  # the odd chain fails on its first run, once the
            assert started.wait(10)                     # even chain has begun its first band
            gone.set()
            raise tuning.benchlib.BenchError("ngspice failed on band 15")
        started.set()
        assert gone.wait(10)
        return fake(run_dir, files, code, the_plan, n)

    monkeypatch.setattr(tuning, "run_band", run_band)
    with pytest.raises(tuning.benchlib.BenchError, match="band 15"):
        tuning.run(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.8, div=tmp_path / "div.spice")
    # the even chain ends its band 14 (pilot and run) and starts no other
    assert sorted(set(calls)) == [(14, 0), (14, 1)]
