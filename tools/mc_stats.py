#!/usr/bin/env python3
"""mc_stats: the window detector's mismatch statistics from the unit bench's one-seed runs.

usage: tools/mc_stats.py RUN_DIR...   (each RUN_DIR holds the ngspice log of one run of
benches/unit/drill_lockdet_tb.sp in its mismatch mode, `MC_SEED=N tools/devsim CORNER DECK RUN_DIR > RUN_DIR/log.txt`)

Each log must give lockdet_mc_seed, lockdet_mc_hi_mv, lockdet_mc_lo_mv once and lockdet_done = 1. Over the runs it
prints the mean and the sample standard deviation (n - 1) of the HI and LO thresholds, of the centre (hi + lo) / 2
and of V_w (hi - lo) / 2, and each side's mean - 3 sigma distance from zero (the narrowest 3-sigma side). A missing
log, a key missing or given twice, an unparsed value, a repeated seed or fewer than two runs is an error (exit 1).
"""
import math
import re
import sys
from pathlib import Path

KEYS = ("lockdet_mc_seed", "lockdet_mc_hi_mv", "lockdet_mc_lo_mv", "lockdet_done")
LINE = re.compile(r"^(lockdet_\w+)\s*=\s*(\S+)\s*$")


class StatsError(Exception):
    pass


def read_run(text, name="log"):
    """(seed, hi_mv, lo_mv) of one run's log."""
    got = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m or m.group(1) not in KEYS:
            continue
        if m.group(1) in got:
            raise StatsError(f"{name}: {m.group(1)} given twice")
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            raise StatsError(f"{name}: {m.group(1)} = {m.group(2)} is not a number") from None
    missing = [k for k in KEYS if k not in got]
    if missing:
        raise StatsError(f"{name}: no {', '.join(missing)}")
    if got["lockdet_done"] != 1:
        raise StatsError(f"{name}: lockdet_done is not 1")
    if not all(math.isfinite(v) for v in got.values()):
        raise StatsError(f"{name}: a value that is not finite")
    seed = got["lockdet_mc_seed"]
    if seed != int(seed) or seed < 1:
        raise StatsError(f"{name}: seed {seed} is not a positive whole number")
    return int(seed), got["lockdet_mc_hi_mv"], got["lockdet_mc_lo_mv"]


def mean_sigma(xs):
    m = sum(xs) / len(xs)
    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def stats(runs):
    """The statistics over (seed, hi, lo) runs: a dict of (mean, sigma) and the 3-sigma sides."""
    if len(runs) < 2:
        raise StatsError(f"{len(runs)} run(s): at least two are needed for a standard deviation")
    seeds = [r[0] for r in runs]
    if len(set(seeds)) != len(seeds):
        raise StatsError(f"a seed repeated among {sorted(seeds)}")
    hi = [r[1] for r in runs]
    lo = [r[2] for r in runs]
    out = {"hi": mean_sigma(hi), "lo": mean_sigma(lo),
           "centre": mean_sigma([(h + l) / 2 for h, l in zip(hi, lo)]),
           "vw": mean_sigma([(h - l) / 2 for h, l in zip(hi, lo)])}
    out["hi_3sigma_mv"] = out["hi"][0] - 3 * out["hi"][1]       # the HI threshold's lowest 3-sigma value
    out["lo_3sigma_mv"] = out["lo"][0] + 3 * out["lo"][1]       # the LO threshold's highest (nearest zero)
    return out


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        runs = []
        for d in argv:
            log = Path(d) / "log.txt"
            if not log.is_file():
                raise StatsError(f"{log}: no log")
            runs.append(read_run(log.read_text(errors="replace"), str(log)))
        s = stats(runs)
    except StatsError as e:
        print(f"mc_stats: {e}", file=sys.stderr)
        return 1
    print(f"lockdet_mc_runs = {len(runs)} (seeds {' '.join(str(r[0]) for r in sorted(runs))})")
    for seed, hi, lo in sorted(runs):
        print(f"lockdet_mc_s{seed} hi {hi:.1f} mV lo {lo:.1f} mV")
    for k in ("hi", "lo", "centre", "vw"):
        print(f"lockdet_mc_mean_{k}_mv = {s[k][0]:.2f}")
        print(f"lockdet_mc_sigma_{k}_mv = {s[k][1]:.2f}")
    print(f"lockdet_mc_hi_3sigma_mv = {s['hi_3sigma_mv']:.1f}")
    print(f"lockdet_mc_lo_3sigma_mv = {s['lo_3sigma_mv']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
