"""Bench times of a sign-off run from its run folders: each run folder's span from its first to its last file's
modification time, in minutes, summed by bench, and the total (the core-minutes that CI's budget counts, each
bench running one simulator at a time).

    python3 tools/run_times.py build/signoff/drill [build/signoff/ring ...]

A run folder is one that holds sign-off's command.log.cmd (a bench's run at a corner or sample): its span is
from its first to its last file. Elsewhere each tool run that sign-off logs as X.log.cmd beside X.log (a DRC, LVS
or extraction step, a fault's patch or its command on a clean copy) counts from the one file to the other, but
for a folder of the same name beside it (a fault's run.log.cmd, the whole sign-off run of its copy in run/,
whose run folders count themselves), and the folder is read on. The times move with
the machine's load (a simulator sharing a core runs longer), so a figure names the run and how many ran at once.
Exits 1 on a folder that does not exist or holds no run.
"""

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path


class RunTimesError(Exception):
    pass


def is_run_folder(files):
    return "command.log.cmd" in files


def span_minutes(folder):
    """First to last file modification time under `folder` (minutes)."""
    times = []
    for dirpath, _, files in os.walk(folder):
        for name in files:
            times.append(os.path.getmtime(os.path.join(dirpath, name)))
    if not times:
        raise RunTimesError(f"{folder}: no file")
    return (max(times) - min(times)) / 60.0


def run_times(root):
    """{bench key: [(run name, minutes)]} for every run folder under root; the key is the folder's path from
    root less its last part (spec/loop, faults/NAME/run/spec/model, ...)."""
    root = Path(root)
    if not root.is_dir():
        raise RunTimesError(f"{root}: no such folder")
    out = defaultdict(list)
    for dirpath, dirs, files in os.walk(root):
        rel = Path(dirpath).relative_to(root)
        if is_run_folder(files):
            if rel == Path("."):
                raise RunTimesError(f"{root} is itself a run folder: give the sign-off folder above it")
            out[str(rel.parent)].append((rel.name, span_minutes(dirpath)))
            dirs[:] = []
            continue
        for name in sorted(files):
            if name.endswith(".log.cmd") and name[:-4] in files and name[:-8] not in dirs:
                t0 = os.path.getmtime(os.path.join(dirpath, name))
                t1 = os.path.getmtime(os.path.join(dirpath, name[:-4]))
                out[str(rel)].append((name[:-8], max(0.0, t1 - t0) / 60.0))
    if not out:
        raise RunTimesError(f"{root}: no run folder (no command.log.cmd)")
    return dict(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("roots", nargs="+")
    args = ap.parse_args(argv)
    total = 0.0
    try:
        for root in args.roots:
            for key, runs in sorted(run_times(root).items()):
                s = sum(m for _, m in runs)
                total += s
                print(f"{Path(root).name}/{key}: {s:.1f} min  (" + ", ".join(f"{n} {m:.1f}" for n, m in sorted(runs)) + ")")
    except RunTimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"total: {total:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
