"""tools/mc_stats.py: the window detector's mismatch statistics over one-seed runs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import mc_stats  # noqa: E402


def log(seed, hi, lo, done=1):
    return (f"Note: noise\nlockdet_mc_seed = {seed}\nlockdet_mc_hi_mv = {hi}\nlockdet_mc_lo_mv = {lo}\n"
            f"lockdet_done = {done}\n")


def test_known_answer():
    # hi 330, 350 (mean 340, sigma sqrt(200) = 14.142); lo -300, -360 (mean -330, sigma 42.426)
    runs = [mc_stats.read_run(log(1, 330, -300)), mc_stats.read_run(log(2, 350, -360))]
    s = mc_stats.stats(runs)
    assert s["hi"] == pytest.approx((340.0, 14.1421), rel=1e-4)
    assert s["lo"] == pytest.approx((-330.0, 42.4264), rel=1e-4)
    # centre 15, -5 (mean 5, sigma 14.142); vw 315, 355 (mean 335, sigma 28.284)
    assert s["centre"] == pytest.approx((5.0, 14.1421), rel=1e-4)
    assert s["vw"] == pytest.approx((335.0, 28.2843), rel=1e-4)
    assert s["hi_3sigma_mv"] == pytest.approx(340 - 3 * 14.1421, rel=1e-4)
    assert s["lo_3sigma_mv"] == pytest.approx(-330 + 3 * 42.4264, rel=1e-4)


def test_order_does_not_matter():
    a, b = mc_stats.read_run(log(1, 300, -340)), mc_stats.read_run(log(2, 360, -320))
    assert mc_stats.stats([a, b]) == mc_stats.stats([b, a])


@pytest.mark.parametrize("text", [
    log(1, 330, -300).replace("lockdet_mc_lo_mv = -300\n", ""),            # a key missing
    log(1, 330, -300) + "lockdet_mc_hi_mv = 331\n",                       # given twice
    log(1, "3x0", -300),                                                  # unparsed value
    log(1, 330, -300, done=0),                                            # not finished
    log(1.5, 330, -300),                                                  # seed not whole
    log(1, "nan", -300),                                                  # not finite
    "",                                                                   # empty
])
def test_garbled_logs_fail(text):
    with pytest.raises(mc_stats.StatsError):
        mc_stats.read_run(text)


def test_too_few_or_repeated_seeds_fail():
    with pytest.raises(mc_stats.StatsError):
        mc_stats.stats([mc_stats.read_run(log(1, 330, -300))])
    with pytest.raises(mc_stats.StatsError):
        mc_stats.stats([mc_stats.read_run(log(1, 330, -300)), mc_stats.read_run(log(1, 340, -310))])


def test_missing_run_folder_fails(tmp_path, capsys):
    assert mc_stats.main([str(tmp_path / "nothing")]) == 1
