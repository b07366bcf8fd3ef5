"""Tests of the tuning bench (benches/tuning.py): figures of hand-made curves with known answers (bands in code
order and out of it), synthetic ring waveforms measured against a band's plan, the plans, pilots and runs
again, the ngspice session on a small deck, worst picks in both orders, and missing or garbled inputs that must
fail with a clear message. Every file a test writes goes into its tmp_path."""

import math
import shutil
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
    figs = tuning.figures(vctrl, curves, current, full=True)
    # band 8 ends at 700 + 45 * 8 = 1060 MHz, band 9 starts at 600 + 360 + 150 = 1110 MHz: 1080 MHz is missed
    assert tuning.channels_missed(vctrl, curves) == [1080.0]
    assert figs["channels_missed"] == 1
    assert figs["overlap_mhz"] == pytest.approx(-50.0)
    assert tuning.least_overlap(vctrl, curves) == (pytest.approx(-50.0), (8, 9))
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
    assert [o for o, _, _ in tuning.overlaps(GRID, curves)] == pytest.approx([60 + 5 * k for k in range(15)])
    assert [(a, b) for _, a, b in tuning.overlaps(GRID, curves)] == [(k, k + 1) for k in range(15)]
    assert tuning.least_overlap(GRID, curves) == (pytest.approx(60.0), (0, 1))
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
        assert (ov, k) == (pytest.approx(20.0), (1, 2))
    else:
        assert (ov, k) == (pytest.approx(20.0), (0, 1))


# ---------------------------------------------------------------- bands out of code order

def out_of_order(perm):
    """Bands 600..700, 670..820 and 800..900 MHz (overlaps 30 and 20), given the codes perm[0..2]."""
    ranges = [(600.0, 700.0), (670.0, 820.0), (800.0, 900.0)]
    curves = [None] * 3
    for code, (lo, hi) in zip(perm, ranges):
        curves[code] = linear(lo, hi - lo)
    return curves


@pytest.mark.parametrize("perm", [(0, 1, 2), (0, 2, 1), (2, 1, 0), (1, 0, 2)])
def test_overlap_of_bands_adjacent_in_frequency_whatever_their_codes(perm):
    curves = out_of_order(perm)
    order = tuning.frequency_order(tuning.band_ranges(GRID, curves))
    assert order == list(perm)
    ov = tuning.overlaps(GRID, curves)
    assert [o for o, _, _ in ov] == pytest.approx([30.0, 20.0])
    assert [(a, b) for _, a, b in ov] == [(perm[0], perm[1]), (perm[1], perm[2])]
    assert tuning.least_overlap(GRID, curves) == (pytest.approx(20.0), (perm[1], perm[2]))
    # the union 600..900 MHz holds every channel from 600 to 880 MHz, whatever the codes
    assert tuning.channels_missed(GRID, curves, channels=[560.0 + 40 * n for n in range(10)]) == [560.0, 920.0]
    figs = tuning.figures(GRID, curves)
    assert figs["overlap_mhz"] == pytest.approx(20.0)
    assert figs["f_lowest_mhz"] == pytest.approx(600.0) and figs["f_highest_mhz"] == pytest.approx(900.0)


def test_band_below_the_band_under_it_is_no_false_gap():
    # band 1 lies wholly above band 2; in code order 0 -> 1 would read a gap of 700 - 800 = -100 MHz
    curves = out_of_order((0, 2, 1))
    assert tuning.least_overlap(GRID, curves)[0] == pytest.approx(20.0)
    # and a real gap between bands out of order is found: band 2 (here the middle one) cut to 720..780 MHz
    curves[2] = linear(720.0, 60.0)
    assert tuning.least_overlap(GRID, curves) == (pytest.approx(-20.0), (0, 2))
    assert tuning.channels_missed(GRID, curves, channels=[680.0, 710.0, 750.0, 790.0, 840.0]) == [710.0, 790.0]


@pytest.mark.parametrize("swap", [False, True])
def test_band_within_another_has_no_neighbour_of_its_own(swap):
    # 650..700 lies within 600..900: the union's ends are 600..900 and 850..1000, which overlap by 50 MHz
    # (taken in range order, 650..700 next to 850..1000 would read a gap of 700 - 850 = -150 MHz)
    a, inner, c = linear(600, 300), linear(650, 50), linear(850, 150)
    curves = [c, inner, a] if swap else [a, inner, c]
    ov, pair = tuning.least_overlap(GRID, curves)
    assert ov == pytest.approx(50.0) and pair == ((2, 0) if swap else (0, 2))
    assert tuning.frequency_order(tuning.band_ranges(GRID, curves)) == ([2, 0] if swap else [0, 2])


def test_equal_bands_keep_the_lowest_code_and_all_nested_fails():
    same = linear(700, 100)
    assert tuning.frequency_order([(700.0, 800.0), (600.0, 750.0), (700.0, 800.0)]) == [1, 0]
    with pytest.raises(tuning.CurveError, match="no two bands are adjacent"):
        tuning.least_overlap(GRID, [linear(600, 400), same, linear(650, 50)])


# ---------------------------------------------------------------- a band's points must rise

def test_falling_band_fails_and_flat_stretch_passes():
    curves = known_curves(shift=0.0)
    flat = list(curves[4])
    flat[0:3] = [flat[0], flat[0] * (1 - 0.5 * tuning.RISE_TOL), flat[0]]      # a flat stretch's scatter
    curves[4] = flat
    tuning.check_rising(GRID, curves)
    fall = list(curves[6])
    fall[8] = fall[7] * (1 - 2 * tuning.RISE_TOL)
    curves[6] = fall
    with pytest.raises(tuning.CurveError, match="band 6 falls .* at 1.1 V to .* at 1.2 V"):
        tuning.figures(GRID, curves)
    # at the sign-off levels: a band whose middle point lies below its start
    with pytest.raises(tuning.CurveError, match="band 1 falls"):
        tuning.figures(tuning.EDGES, [[600, 700, 800], [700, 650, 900]])


def test_sign_off_figures_are_the_four_of_the_rows():
    curves = [[600.0, 700.0, 800.0], [760.0, 900.0, 1250.0]]
    figs = tuning.figures(tuning.EDGES, curves, [[1.0] * 3] * 2)
    assert figs == {"channels_missed": 0, "f_lowest_mhz": pytest.approx(600.0),
                    "f_highest_mhz": pytest.approx(1250.0), "overlap_mhz": pytest.approx(40.0)}
    # a gap from 770 to 790 MHz: the channel at 780 MHz (N = 19.5 is none; 760 and 800 are reached) ...
    curves = [[600.0, 700.0, 770.0], [790.0, 900.0, 1250.0]]
    figs = tuning.figures(tuning.EDGES, curves)
    assert figs["overlap_mhz"] == pytest.approx(-20.0) and figs["channels_missed"] == 0
    # ... and from 730 to 790 MHz: 760 MHz (N = 19) is missed
    figs = tuning.figures(tuning.EDGES, [[600.0, 700.0, 730.0], [790.0, 900.0, 1250.0]])
    assert figs["overlap_mhz"] == pytest.approx(-60.0) and figs["channels_missed"] == 1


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


def test_window_crossings_are_the_falling_edges():
    period = 1e-9
    t, v = sawtooth(period, 5)
    # the window's own mid level is half way between 0 and 1
    cross, swing = tuning.window_crossings(t, v, 0, 5 * period)
    assert len(cross) == 5 and swing == pytest.approx(1.0)
    assert cross[0] == pytest.approx(0.95 * period, rel=1e-6)         # not 0.45 (a rising crossing)
    assert cross[1] - cross[0] == pytest.approx(period, rel=1e-6)
    # a window's mid level is its own: a sawtooth offset by 1 V in a later window crosses at the same phase
    v2 = [x + (1.0 if a > 2.5 * period else 0.0) for a, x in zip(t, v)]
    late, _ = tuning.window_crossings(t, v2, 3 * period, 5 * period)
    assert late == pytest.approx([3.95 * period, 4.95 * period], rel=1e-6)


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
    figs = tuning.report(GRID, curves, [[1.0] * 11 for _ in curves], lines.append, full=True)
    assert "channels_missed = 1" in lines and len(figs) == len(lines) == 4 + 16 + 2
    assert all(" = " in line for line in lines)
    # the sign-off run prints the four figures of the rows only
    lines = []
    tuning.report(GRID, curves, None, lines.append)
    assert [line.split(" = ")[0] for line in lines] == ["channels_missed", "f_lowest_mhz", "f_highest_mhz",
                                                        "overlap_mhz"]


def test_report_refuses_a_nan_figure():
    # a current missing from a CSV reads as nan: the figure at 1200 MHz would be nan, so nothing is printed
    curves = known_curves()
    current = [[1.0] * 11 for _ in curves]
    current[9] = [float("nan")] * 11                 # band 9 holds 1200 MHz nearest 0.9 V (see above)
    lines = []
    with pytest.raises(tuning.CurveError, match="figure i_vco_1200_ma is nan"):
        tuning.report(GRID, curves, current, lines.append, full=True)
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
    figs = tuning.figures(GRID, curves, [[1.0] * 11] * 2, full=True)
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
    # level 3: its edge ends EDGE_NS after level 2's window, its window opens SETTLE_NS + the settling periods
    # of a 0.1 V step (of 1.3 ns) later
    prev_w1 = p["levels"][2][2]
    edge_end, a, b = p["levels"][3]
    assert edge_end == pytest.approx(prev_w1 + tuning.EDGE_NS * ns)
    assert tuning.settle_periods(0.1) == pytest.approx(tuning.SETTLE_PERIODS + 0.1 * tuning.SETTLE_PERIODS_PER_V)
    assert a == pytest.approx(edge_end + tuning.SETTLE_NS * ns + tuning.settle_periods(0.1) * 1.3e-9)
    assert b - a == pytest.approx(tuning.WINDOW_PERIODS * 1.3e-9)
    assert p["steps"][2] == (pytest.approx(prev_w1 + tuning.EDGE_NS * ns / 2), pytest.approx(0.1))
    assert p["tstop"] == pytest.approx(p["levels"][-1][2])
    assert all(x[2] < y[0] for x, y in zip(p["levels"], p["levels"][1:]))       # windows in time order


def staircase_at(expr, t, centres_ns):
    """The deck's vctrl expression at time t, with v(tcN) the step times (ns) that a run's commands set."""
    for n, c in enumerate(centres_ns, start=1):
        expr = expr.replace(f"v(tc{n})", repr(c))
    assert "v(" not in expr
    return eval(expr.replace("tanh", "math.tanh"), {"math": math, "time": t})


def deck_and_commands(levels, the_plan, code=5):
    """vctrl's expression from the deck of `levels` and the step times from a run's commands."""
    deck = tuning.deck_text("h.spice", "n.spice", "k.spice", levels)
    expr = next(line for line in deck.splitlines() if line.startswith("Bc vcs 0 V = "))[len("Bc vcs 0 V = "):]
    lines = tuning.run_commands(code, the_plan, "w.txt", 1.8, levels)
    centres = [float(line.split("=")[1]) for line in lines if line.startswith("alter vtc")]
    return deck, expr, centres


@pytest.mark.parametrize("levels", [tuning.VCTRL, tuning.EDGES])
def test_staircase_holds_each_level_in_its_window(levels):
    p = tuning.plan([(1.0 + 0.2 * j) * 1e-9 for j in range(len(levels))], 0.4e-9, vctrl=levels)
    deck, expr, centres = deck_and_commands(levels, p)
    dvs = [b - a for a, b in zip(levels, levels[1:])]
    assert len(centres) == len(levels) - 1
    assert all(f"Vtc{n} tc{n} 0 DC 1e6" in deck for n in range(1, len(levels)))
    for j, (edge_end, w0, w1) in enumerate(p["levels"]):
        for t in (w0, 0.5 * (w0 + w1), w1):
            # within 0.04 % of the step from the levels (0.2 mV for the 0.5 V steps, 0.04 mV for 0.1 V)
            assert staircase_at(expr, t, centres) == pytest.approx(levels[j], abs=4e-4 * max(dvs))
    # and it moves between: half way through the edge it is half way between the levels
    tc = p["steps"][1][0]
    assert staircase_at(expr, tc, centres) == pytest.approx(0.5 * (levels[1] + levels[2]), abs=2e-4)


def test_pilot_in_the_deck_of_the_full_curves_holds_its_own_levels():
    # the full curves' deck steps 0.1 V at a time; the pilot's 0.5 V steps are five of them at once
    p = tuning.guess_plan()
    deck, expr, centres = deck_and_commands(tuning.VCTRL, p)
    assert len(centres) == 10
    assert centres[:5] == [pytest.approx(p["steps"][0][0] * 1e9, abs=1e-4)] * 5
    assert centres[5:] == [pytest.approx(p["steps"][1][0] * 1e9, abs=1e-4)] * 5
    for j, (edge_end, w0, w1) in enumerate(p["levels"]):
        for t in (w0, 0.5 * (w0 + w1), w1):
            assert staircase_at(expr, t, centres) == pytest.approx(tuning.EDGES[j], abs=2e-4)


def test_step_times_refuse_levels_that_are_not_the_decks():
    p = tuning.guess_plan()
    with pytest.raises(tuning.CurveError, match="not the deck's"):
        tuning.step_times(p, [0.4, 0.8, 1.4])
    with pytest.raises(tuning.CurveError, match="not the deck's"):
        tuning.step_times(tuning.plan([1e-9] * 3, 1e-9, vctrl=[0.5, 0.9, 1.4]), tuning.VCTRL)
    # a plan at every level of its deck: one step time each
    q = tuning.plan([1e-9] * 11, 1e-9)
    assert tuning.step_times(q, tuning.VCTRL) == [tc for tc, _ in q["steps"]]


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
    t, v, i = ring_wave(p, FREQS, dt=1 / max(FREQS) / 40)         # 40 steps a period at 1 GHz
    fs, cs, periods, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert fs[-1] is None and cs[-1] is None
    assert any("vctrl 1.4 V" in q and "time step" in q for q in problems)
    assert fs[0] is not None                                      # 600 MHz: 67 steps a period, allowed
    assert fs[5] is not None and fs[6] is None                    # 800 MHz: 50 allowed; 840 MHz: 47.6 not
    assert periods[-1] == pytest.approx(1e-9, rel=1e-3)           # still measured, for the next plan


def with_gap(t, v, i, at, samples):
    """The waveform with `samples` samples left out after time `at` (one long time step there)."""
    k = next(n for n, x in enumerate(t) if x >= at)
    return t[:k] + t[k + samples:], v[:k] + v[k + samples:], i[:k] + i[k + samples:]


def test_measure_band_one_long_step_in_a_window_is_a_broken_rule():
    p = plan_for(FREQS)
    t, v, i = ring_wave(p, FREQS, dt=p["step"] / 2)               # 2 * PLAN_STEPS a period at the top
    _, w0, w1 = p["levels"][5]
    # one step of 5 samples there: 1.25 ns / (2.5 ns / PLAN_STEPS) = 28 steps a period at 800 MHz, < MIN_STEPS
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
    # drawn from the supply source (ngspice's current into its + terminal is negative): positive, in mA
    assert tuning.window_current_ma(t, ramp, 0.0, 1e-9, 1.8) == pytest.approx(1.5)
    assert tuning.window_current_ma(t, ramp, 0.25e-9, 0.75e-9, 1.8) == pytest.approx(1.5)
    assert tuning.window_current_ma(t, ramp, 0.0, 0.5e-9, 1.8) == pytest.approx(1.25)
    # a window that starts between samples: the part of the interval inside it only
    assert tuning.window_current_ma([0, 1, 2], [0, -2e-3, -2e-3], 0.5, 2, 1.8) == \
        pytest.approx((1.5 * 0.5 + 2 * 1) / 1.5)
    with pytest.raises(tuning.CurveError, match="supply current .* outside the run"):
        tuning.window_current_ma(t, ramp, 2e-9, 3e-9, 1.8)


# ---------------------------------------------------------------- runs again, and giving up

def fake_runs(monkeypatch, true_freqs, stop=False):
    """run_band replaced by a ring of known frequencies sampled at each plan's own step."""
    calls = []

    def run_band(sim, code, the_plan, n):
        calls.append(the_plan)
        return ring_wave(the_plan, true_freqs, stop_at=(None if not stop else 0))

    monkeypatch.setattr(tuning, "run_band", run_band)
    return calls


def test_tune_band_runs_again_from_its_own_periods(monkeypatch):
    calls = fake_runs(monkeypatch, FREQS)
    guess = tuning.plan([0.6e-9] * 11, 0.6e-9)                     # windows too short at 600 MHz, step too coarse
    fs, cs, periods = tuning.tune_band(None, 3, 1.8, guess)
    assert len(calls) == 2
    assert calls[1]["fastest"] == pytest.approx(1e-9 / tuning.REPLAN_MARGIN, rel=1e-3)
    assert fs == pytest.approx([f / 1e6 for f in FREQS], rel=1e-4)


def test_tune_band_first_plan_good_runs_once(monkeypatch):
    calls = fake_runs(monkeypatch, FREQS)
    tuning.tune_band(None, 3, 1.8, plan_for(FREQS))
    assert len(calls) == 1


def test_tune_band_gives_up_after_max_runs(monkeypatch):
    calls = []

    def run_band(sim, code, the_plan, n):
        calls.append(n)
        return ring_wave(the_plan, FREQS, dt=the_plan["step"] * 2)   # always twice too coarse

    monkeypatch.setattr(tuning, "run_band", run_band)
    with pytest.raises(tuning.CurveError, match=f"band 7: after {tuning.MAX_RUNS} runs, .*time step"):
        tuning.tune_band(None, 7, 1.8, plan_for(FREQS))
    assert calls == list(range(1, tuning.MAX_RUNS + 1))


def test_tune_band_stopped_ring_fails_clearly(monkeypatch):
    def run_band(sim, code, the_plan, n):
        t, v, i = ring_wave(the_plan, FREQS)
        return t, [0.9] * len(t), i

    monkeypatch.setattr(tuning, "run_band", run_band)
    with pytest.raises(tuning.CurveError, match="band 2: no level shows two falling crossings.*does not run"):
        tuning.tune_band(None, 2, 1.8, plan_for(FREQS))


# ---------------------------------------------------------------- the deck and the files

@pytest.mark.parametrize("levels", [tuning.EDGES, tuning.VCTRL])
def test_deck_holds_the_circuit_and_no_analysis(levels):
    deck = tuning.deck_text("h.spice", "n.spice", "k.spice", levels)
    assert "XDUT vctrl band0 band1 band2 band3 osc ck vtrip vddo vss drill_vco" in deck
    assert "Xdiv ck tielo tielo co mo vdd vss drill_tspc23" in deck          # the divider's first cell on ck
    assert not any(line.startswith(".include") and "drill_div" in line for line in deck.splitlines())
    assert "Xsam osc smp vsam vdd vss drill_sampler" in deck and ".ic v(osc)=0" in deck
    assert "set num_threads=1" in deck and "echo tuning_loaded = 1" in deck
    assert "tran " not in deck and "wrdata" not in deck
    assert all(f"Vb{b} bs{b} 0 DC {{vdd}}" in deck for b in range(4))
    assert deck.count("tanh(") == len(levels) - 1 and f"Vtc{len(levels)} " not in deck
    assert f"Bc vcs 0 V = {levels[0]:.4f} +" in deck


@pytest.mark.parametrize("code", [1, 5, 10, 15])
def test_run_commands_band_bits_and_transient(code):
    p = plan_for(FREQS)
    lines = tuning.run_commands(code, p, "w.txt", 1.8, tuning.VCTRL)
    for b in range(4):
        bit = (code >> b) & 1
        # bit 1: the inverter's input source is low, so that band<b> is high
        assert f"alter vb{b} dc=" + ("0" if bit else "1.8") in lines
    assert f"tran {p['step'] * 1e12 / 10:.4g}p {p['tstop'] * 1e9:.4f}n 0 {p['step'] * 1e12:.4g}p" in lines
    assert lines[-4:-1] == [lines[-4], "wrdata w.txt v(osc) i(vddo)", "echo tuning_done = 1"]
    assert lines[-1] == "destroy all"
    assert [float(x.split("=")[1]) for x in lines if x.startswith("alter vtc")] == \
        pytest.approx([tc * 1e9 for tc, _ in p["steps"]], abs=1e-4)
    bad = dict(p, steps=p["steps"][:-1])
    with pytest.raises(tuning.CurveError, match="11 levels has 9 steps"):
        tuning.run_commands(code, bad, "w.txt", 1.8, tuning.VCTRL)


@pytest.mark.parametrize("levels", [tuning.EDGES, tuning.VCTRL])
def test_csv_round_trip(tmp_path, levels):
    curves = [[600.0 + 40 * k + 100 * j for j in range(len(levels))] for k in range(16)]
    current = [[1.0 + 0.01 * k + 0.001 * j for j in range(len(levels))] for k in range(16)]
    tuning.write_csv(tmp_path / "tuning.csv", levels, curves, current)
    vctrl, c2, i2 = tuning.read_csv(tmp_path / "tuning.csv")
    assert vctrl == pytest.approx(levels) and c2 == [pytest.approx(c, abs=1e-3) for c in curves]
    assert i2 == [pytest.approx(c, abs=1e-5) for c in current]


def test_read_wave_refuses_short_header_few_samples_and_time_going_back(tmp_path):
    rows = "".join(f" {k * 1e-11:.6e} 0.9 -1e-3\n" for k in range(200))
    (tmp_path / "a.txt").write_text(" time v(osc)\n" + rows)
    with pytest.raises(tuning.CurveError, match="does not name the vectors"):
        tuning.read_wave(tmp_path / "a.txt")
    (tmp_path / "b.txt").write_text(" time v(osc) i(vddo)\n" + "".join(rows.splitlines(True)[:50]))
    with pytest.raises(tuning.CurveError, match="did not run"):
        tuning.read_wave(tmp_path / "b.txt")
    (tmp_path / "c.txt").write_text(" time v(osc) i(vddo)\n" + rows + " 1.0e-10 0.9 -1e-3\n")
    with pytest.raises(tuning.CurveError, match="does not increase"):
        tuning.read_wave(tmp_path / "c.txt")
    (tmp_path / "d.txt").write_text(" time v(osc) i(vddo)\n" + rows + " 3.0e-9 0.9\n")
    with pytest.raises(tuning.CurveError, match="2 columns, expected 3"):
        tuning.read_wave(tmp_path / "d.txt")


def test_read_wave_known_columns(tmp_path):
    rows = "".join(f" {k * 1e-11:.6e} {0.1 * (k % 7):.3f} {-1e-3 * k:.6e}\n" for k in range(150))
    (tmp_path / "w.txt").write_text(" time v(osc) i(vddo)\n" + rows)
    t, v, i = tuning.read_wave(tmp_path / "w.txt")
    assert t[3] == pytest.approx(3e-11) and v[3] == pytest.approx(0.3) and i[3] == pytest.approx(-3e-3)


def test_plot_writes_a_small_png(tmp_path):
    # matplotlib is a requirement of the project: without it this test fails (plot raises), it never skips
    tuning.write_csv(tmp_path / "tuning.csv", GRID, known_curves(), [[1.0] * 11 for _ in range(16)])
    tuning.write_csv(tmp_path / "edges.csv", tuning.EDGES, [[600.0 + 50 * k, 700.0 + 50 * k, 800.0 + 60 * k]
                                                            for k in range(16)], [[1.0] * 3] * 16)
    tuning.plot([tmp_path / "tuning.csv", tmp_path / "edges.csv"], tmp_path / "t.png")
    data = (tmp_path / "t.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150_000


def test_plot_without_matplotlib_fails(tmp_path, monkeypatch):
    import builtins
    real = builtins.__import__

    def no_matplotlib(name, *a, **k):
        if name == "matplotlib" or name.startswith("matplotlib."):
            raise ImportError("no matplotlib")
        return real(name, *a, **k)

    monkeypatch.setattr(builtins, "__import__", no_matplotlib)
    tuning.write_csv(tmp_path / "tuning.csv", GRID, known_curves(), [[1.0] * 11 for _ in range(16)])
    with pytest.raises(tuning.benchlib.BenchError, match="needs matplotlib"):
        tuning.plot([tmp_path / "tuning.csv"], tmp_path / "t.png")
    assert not (tmp_path / "t.png").exists()


def test_coarse_step_scatter_is_not_taken_as_unsettled():
    p = plan_for(FREQS)
    t, v, i = ring_wave(p, FREQS, dt=1 / max(FREQS) / 20, jump=(10, 1.01))
    *_, problems, unsteady = tuning.measure_band(t, v, i, p, 1.8)
    assert not unsteady                                            # the next run doubles no settling time
    assert [q for q in problems if "vctrl 1.4 V" in q and "not settled" in q]


# ---------------------------------------------------------------- the first band: the guess and the pilot

def test_guess_plan_and_the_plan_from_a_pilot():
    pp = tuning.guess_plan()
    assert pp["vctrl"] == [0.4, 0.9, 1.4] and len(pp["levels"]) == 3
    assert pp["periods"] == pytest.approx([p * 1e-9 for p in tuning.GUESS_PERIODS_NS])
    assert pp["fastest"] == pytest.approx(tuning.GUESS_FAST_NS * 1e-9)
    assert [dv for _, dv in pp["steps"]] == pytest.approx([0.5, 0.5])
    # the 0.5 V steps settle over more periods than the full curves' 0.1 V ones
    edge_end, w0, _ = pp["levels"][1]
    assert w0 - edge_end == pytest.approx(tuning.SETTLE_NS * 1e-9 + tuning.settle_periods(0.5) * pp["periods"][1])
    assert tuning.settle_periods(0.5) > tuning.settle_periods(0.1) + 1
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

    def run_band(sim, code, the_plan, n):
        assert n == 0
        return ring_wave(the_plan, [true[v] for v in the_plan["vctrl"]], dt=10e-12)

    monkeypatch.setattr(tuning, "run_band", run_band)
    p = tuning.pilot(None, 15, 1.8)
    m = tuning.REPLAN_MARGIN
    assert p["periods"][0] == pytest.approx(m * 2e-9, rel=1e-3)
    assert p["periods"][7] == pytest.approx(m * 1.25e-9, rel=1e-3)
    assert p["fastest"] == pytest.approx(1e-9 / m, rel=1e-3)


# ---------------------------------------------------------------- the bands of a run, one after the other

class FakeSession:
    """Stands in for the ngspice session: records that it was opened and closed."""
    opened = []

    def __init__(self, run_dir, deck, vdd, levels):
        self.run_dir, self.deck, self.vdd, self.levels, self.closed = Path(run_dir), deck, vdd, levels, False
        FakeSession.opened.append(self)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.closed = True
        return False


def fake_bench(monkeypatch, tmp_path, true, fail_code=None):
    """run() on stand-in files and a stand-in session, with run_band a ring of the frequencies
    true[code][level] (Hz, at VCTRL)."""
    for name in ("h.spice", "n.spice", "div.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setattr(tuning.benchlib, "kit_cells", lambda names, have="": "* no kit cells\n")
    FakeSession.opened = []
    monkeypatch.setattr(tuning, "Session", FakeSession)
    calls = []

    def run_band(sim, code, the_plan, n):
        assert isinstance(sim, FakeSession) and not sim.closed
        calls.append((code, n, tuple(the_plan["vctrl"])))
        if code == fail_code:
            raise tuning.benchlib.BenchError(f"ngspice failed on band {code}")
        f = [true[code][tuning.VCTRL.index(v)] for v in the_plan["vctrl"]]
        return ring_wave(the_plan, f, i_ma=[1.0 + 0.1 * code] * len(f))

    monkeypatch.setattr(tuning, "run_band", run_band)
    return calls


def band_freqs(k):
    return [f * (1 + 0.08 * k) for f in FREQS]


def run_fake(tmp_path, **kw):
    return tuning.run(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.8, **kw)


def test_sign_off_run_measures_each_band_at_the_edges_in_code_order(monkeypatch, tmp_path):
    true = {k: band_freqs(k) for k in range(6)}
    calls = fake_bench(monkeypatch, tmp_path, true)
    curves, current = run_fake(tmp_path, codes=[0, 3, 5, 1])
    at = [tuning.VCTRL.index(v) for v in tuning.EDGES]
    for j, code in enumerate([0, 3, 5, 1]):
        assert curves[j] == pytest.approx([true[code][x] / 1e6 for x in at], rel=1e-4)
    assert current[2] == pytest.approx([1.5] * 3, rel=1e-3)
    # one after the other from the fastest code down, every run at EDGES, the first from the guess (no pilot)
    assert [(c, n) for c, n, _ in calls] == [(5, 1), (3, 1), (1, 1), (0, 1)]
    assert {lv for _, _, lv in calls} == {tuple(tuning.EDGES)}
    assert len(FakeSession.opened) == 1 and FakeSession.opened[0].closed
    assert FakeSession.opened[0].deck == "tuning.sp" and (tmp_path / "tuning.sp").is_file()
    assert FakeSession.opened[0].levels == tuning.EDGES
    assert "Vtc2 tc2 0 DC 1e6" in (tmp_path / "tuning.sp").read_text()


def test_full_curves_run_starts_with_a_pilot(monkeypatch, tmp_path):
    true = {k: band_freqs(k) for k in range(3)}
    calls = fake_bench(monkeypatch, tmp_path, true)
    curves, _ = run_fake(tmp_path, codes=[2, 1, 0], levels=tuning.VCTRL)
    assert curves[1] == pytest.approx([f / 1e6 for f in true[1]], rel=1e-4)
    assert [(c, n) for c, n, _ in calls] == [(2, 0), (2, 1), (1, 1), (0, 1)]
    assert calls[0][2] == tuple(tuning.EDGES) and {lv for _, _, lv in calls[1:]} == {tuple(tuning.VCTRL)}
    assert "Vtc10 tc10 0 DC 1e6" in (tmp_path / "tuning.sp").read_text()
    assert FakeSession.opened[0].levels == tuning.VCTRL


def test_run_failing_band_ends_the_bench(monkeypatch, tmp_path):
    true = {k: band_freqs(k) for k in range(16)}
    calls = fake_bench(monkeypatch, tmp_path, true, fail_code=13)
    with pytest.raises(tuning.benchlib.BenchError, match="band 13"):
        run_fake(tmp_path)
    # bands 15 and 14 ran, 13 failed, no other started; the session was closed
    assert [(c, n) for c, n, _ in calls] == [(15, 1), (14, 1), (13, 1)]
    assert FakeSession.opened[0].closed


def test_run_refuses_other_levels(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {0: band_freqs(0)})
    with pytest.raises(tuning.CurveError, match="runs at EDGES"):
        run_fake(tmp_path, levels=[0.4, 1.4])


# ---------------------------------------------------------------- the ngspice session, on a small deck

SESSION_DECK = """* session test: an RC charged from v1
V1 a 0 DC 1
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo tuning_loaded = 1
.endc
.end
"""


def ngspice_or_fail():
    assert shutil.which("ngspice"), "ngspice is not installed: this check cannot run"


def test_session_runs_commands_on_the_loaded_deck(tmp_path):
    ngspice_or_fail()
    (tmp_path / "s.sp").write_text(SESSION_DECK)
    with tuning.Session(tmp_path, "s.sp", 1.8, tuning.EDGES) as sim:
        for n, v1 in enumerate((2.0, 0.5)):
            # each run sets the source and starts from its own operating point: b at v1 (1 - exp(-t / 1 ns))
            sim.run([f"alter v1 dc={v1}", ".ic v(b)=0", "tran 10p 3n uic", f"wrdata w{n}.txt v(b)",
                     "echo tuning_done = 1", "destroy all"], tmp_path / f"r{n}.log", f"r{n}")
            d = tuning.drill_meas.read_wrdata(tmp_path / f"w{n}.txt", ["v(b)"])
            k = int(abs(d["time"] - 1e-9).argmin())
            assert d["v(b)"][k] == pytest.approx(v1 * (1 - math.exp(-d["time"][k] / 1e-9)), rel=2e-3)
            assert "tuning_done = 1" in (tmp_path / f"r{n}.log").read_text()
    assert sim.proc.poll() == 0


def test_session_error_and_end_fail(tmp_path, monkeypatch):
    ngspice_or_fail()
    (tmp_path / "s.sp").write_text(SESSION_DECK)
    with tuning.Session(tmp_path, "s.sp", 1.8, tuning.EDGES) as sim:
        with pytest.raises(tuning.benchlib.BenchError, match="ngspice failed in bad"):
            sim.run(["tran 10p"], tmp_path / "bad.log", "bad")             # no stop time: an error line
        with pytest.raises(tuning.benchlib.BenchError, match="ngspice failed in gone"):
            sim.run(["source absent.sp"], tmp_path / "gone.log", "gone")     # a command that failed
        with pytest.raises(tuning.benchlib.BenchError, match="ngspice ended .* before the end of q"):
            sim.run(["quit"], tmp_path / "q.log", "q")
    # a deck that does not load: the session fails and its ngspice is ended
    made = []
    real = tuning.subprocess.Popen

    def popen(*a, **k):
        made.append(real(*a, **k))
        return made[-1]

    monkeypatch.setattr(tuning.subprocess, "Popen", popen)
    with pytest.raises(tuning.benchlib.BenchError, match="ngspice failed in load: Command 'source' failed"):
        tuning.Session(tmp_path, "absent.sp", 1.8, tuning.EDGES)
    assert len(made) == 1 and made[0].poll() is not None


# ---------------------------------------------------------------- the configuration of the full curves

def test_curves_config_takes_the_cells_of_bench_tuning(tmp_path):
    import tomllib
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[bench]]\nname = "loop"\ncell = ["a"]\ncommand = "x"\n\n'
                   '[[bench]]\nname = "tuning"\ncell = ["drill_vco", "drill_buf"]\ncommand = "y"\n')
    text = tuning.curves_config(str(cfg))
    data = tomllib.loads(text)
    assert data["include"] == str(cfg)
    assert data["bench"] == [{"name": "tuning_curves", "cell": ["drill_vco", "drill_buf"],
                              "command": "python3 benches/tuning.py --curves", "minutes": tuning.CURVES_MINUTES}]
    # the project's own configuration: the same cells as its bench tuning
    real = tomllib.loads((ROOT / "signoff" / "drill.toml").read_text())
    cells = next(b["cell"] for b in real["bench"] if b["name"] == "tuning")
    assert tomllib.loads(tuning.curves_config())["bench"][0]["cell"] == cells


def test_curves_config_refuses_a_missing_bench_or_file(tmp_path):
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[bench]]\nname = "loop"\ncell = ["a"]\ncommand = "x"\n')
    with pytest.raises(tuning.CurveError, match="0 benches named 'tuning'"):
        tuning.curves_config(str(cfg))
    cfg.write_text('[[bench]]\nname = "tuning"\ncommand = "x"\n')
    with pytest.raises(tuning.CurveError, match="names no cells"):
        tuning.curves_config(str(cfg))
    cfg.write_text('[[bench]\nname = "tuning"\n')
    with pytest.raises(tuning.CurveError, match="can't be read"):
        tuning.curves_config(str(cfg))
    with pytest.raises(tuning.CurveError, match="can't be read"):
        tuning.curves_config(str(tmp_path / "absent.toml"))


# ---------------------------------------------------------------- supply pushing

def test_pushing_known_answer():
    # 1190 MHz at 1.75 V and 1210 MHz at 1.85 V: 200 MHz/V; a falling frequency gives a negative figure
    assert tuning.pushing_mhz_per_v(1190.0, 1210.0, 1.75, 1.85) == pytest.approx(200.0)
    assert tuning.pushing_mhz_per_v(1210.0, 1190.0, 1.75, 1.85) == pytest.approx(-200.0)
    assert tuning.pushing_mhz_per_v(1195.0, 1205.0, 1.75, 1.85) == pytest.approx(100.0)


@pytest.mark.parametrize("args", [
    ("x", 1210.0, 1.75, 1.85), (1190.0, None, 1.75, 1.85), (float("nan"), 1210.0, 1.75, 1.85),
    (1190.0, 1210.0, 1.85, 1.75), (1190.0, 1210.0, 1.8, 1.8), (0.0, 1210.0, 1.75, 1.85),
    (1190.0, float("inf"), 1.75, 1.85)])
def test_pushing_garbled_fails(args):
    with pytest.raises(tuning.CurveError):
        tuning.pushing_mhz_per_v(*args)


def test_pushing_deck_and_commands(tmp_path):
    text = tuning.pushing_deck_text(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice")
    assert "Vc vcs 0 DC" in text and "Rc vcs vctrl 1k" in text
    assert "Bc vcs" not in text and "Vtc1" not in text
    the_plan = tuning.pushing_plan(0.83)
    assert the_plan["levels"][0][1] == pytest.approx(tuning.PUSH_START_NS * 1e-9)
    assert the_plan["tstop"] == pytest.approx((tuning.PUSH_START_NS + tuning.PUSH_PERIODS / 1.2) * 1e-9)
    lines = tuning.pushing_commands(13, 0.83, 1.75, the_plan, "w.txt")
    assert "alter vdd dc=1.75" in lines and "alter vddo dc=1.75" in lines
    # band 13 = 1101 (LSB first 1, 0, 1, 1): a 1 bit's source at 0 V, a 0 bit's at vdd
    assert lines[3:7] == ["alter vb0 dc=0", "alter vb1 dc=1.75", "alter vb2 dc=0", "alter vb3 dc=0"]
    assert "alter vc dc=0.830000" in lines
