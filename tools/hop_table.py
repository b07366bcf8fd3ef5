"""Writes the datasheet's hop-time table from bench model's hop runs (the logic closed around the real-number model,
a hop between every two channels 16..30, each way: 210 hops a corner).

usage: python3 tools/hop_table.py --commit REV CORNER=HOPS_LOG [CORNER=HOPS_LOG ...] [--file docs/datasheet.md]

Each HOPS_LOG is the rtl_model/hops.log of one corner's bench model run (build/signoff/drill/spec/model/CORNER/
rtl_model/hops.log), read by the bench's own parser (benches/rtl_model.py: a garbled or unfinished run fails).
The hops are put in classes by how far they go (1, 2..4, 5..9 and 10..14 channels), which way (up or down) and
whether the logic's band table gives the two channels the same band. For each class the table gives the count a
corner, the median and the worst time from the channel write until the model's sub-sampling lock has settled
(settle_us: what the row hop_time takes the worst of), each corner's and the worst over the corners with its
pair, and the worst time to the logic's lock flag (lock_us). The table goes between `<!-- hops:begin -->` and
`<!-- hops:end -->` of the file, under a line that names the commit, the corners and says that these are the
model's figures. Generated text: edit this script, not the table.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rtl_model  # noqa: E402

BEGIN, END = "<!-- hops:begin -->", "<!-- hops:end -->"
DISTANCES = ((1, 1), (2, 4), (5, 9), (10, 14))


class HopTableError(Exception):
    pass


def hop_class(src, dst, table):
    """(distance class, direction, same band) of a hop from channel src to dst under the band table."""
    d = abs(dst - src)
    if d == 0:
        raise HopTableError(f"a hop from channel {src} to itself")
    dist = next((f"{a}" if a == b else f"{a}..{b}" for a, b in DISTANCES if a <= d <= b), None)
    if dist is None:
        raise HopTableError(f"a hop of {d} channels ({src} -> {dst}) is outside 16..30")
    try:
        same = table[src][0] == table[dst][0]
    except KeyError:
        raise HopTableError(f"the band table has no channel {src} or {dst}") from None
    return dist, "up" if dst > src else "down", same


def read_run(path):
    """The hops and band table of one hops.log (rtl_model.parse); fails on a run with no hops or no table."""
    path = Path(path)
    if not path.is_file():
        raise HopTableError(f"no hop log {path}")
    try:
        res = rtl_model.parse(path.read_text(), path.name)
    except rtl_model.RunError as error:
        raise HopTableError(str(error)) from None
    if not res.hops or not res.table:
        raise HopTableError(f"{path}: no hop or no band table")
    return res


def classes(runs):
    """{class: {corner: [hops]}} over every corner's run (runs: {corner: CaseResult})."""
    out = {}
    for corner, res in runs.items():
        for h in res.hops:
            out.setdefault(hop_class(h.src, h.dst, res.table), {}).setdefault(corner, []).append(h)
    return out


def class_key(c):
    dist, direction, same = c
    return ([f"{a}" if a == b else f"{a}..{b}" for a, b in DISTANCES].index(dist), direction != "up", not same)


def table_text(runs, commit):
    corners = list(runs)
    grouped = classes(runs)
    head = (f"| hop | hops ({' / '.join(corners)}) | " + " | ".join(f"settled {c}: median / worst (us)" for c in corners)
            + " | worst settled (us), its pair and corner | worst to the lock flag (us) |")
    lines = [head, "|" + "---|" * (4 + len(corners))]
    for cls in sorted(grouped, key=class_key):
        dist, direction, same = cls
        by = grouped[cls]
        counts = [len(by.get(c, [])) for c in corners]
        cells = []
        for c in corners:
            hops = by.get(c, [])
            cells.append(f"{statistics.median(h.settle_us for h in hops):.2f} / {max(h.settle_us for h in hops):.2f}"
                         if hops else "none")
        worst_c, worst = max(((c, h) for c, hs in by.items() for h in hs), key=lambda x: x[1].settle_us)
        lock = max(h.lock_us for hs in by.values() for h in hs)
        name = f"{dist} channel{'' if dist == '1' else 's'} {direction}, {'same band' if same else 'band change'}"
        lines.append(f"| {name} | {' / '.join(str(n) for n in counts)} | " + " | ".join(cells)
                     + f" | {worst.settle_us:.2f} ({worst.src} -> {worst.dst}, {worst_c}) | {lock:.2f} |")
    total = {c: len(r.hops) for c, r in runs.items()}
    worst_all = max((h.settle_us, c) for c, r in runs.items() for h in r.hops)
    intro = (f"The model's hop times (bench model's hop runs at commit {commit}: the logic closed around the real-number "
             f"model on each corner's own block measurements, {', '.join(f'{n} hops at {c}' for c, n in total.items())}; "
             f"settled: from the channel write until the sub-sampling lock has settled, the row hop_time's figure, "
             f"worst {worst_all[0]:.2f} us at {worst_all[1]}). Written by tools/hop_table.py from the runs' hop logs.")
    return "\n".join([BEGIN, intro, "", *lines, END])


def put(text, path):
    path = Path(path)
    body = path.read_text()
    if body.count(BEGIN) != 1 or body.count(END) != 1 or body.index(BEGIN) > body.index(END):
        raise HopTableError(f"{path}: one {BEGIN} before one {END} due")
    a, b = body.index(BEGIN), body.index(END) + len(END)
    path.write_text(body[:a] + text + body[b:])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--commit", required=True)
    ap.add_argument("--file", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("runs", nargs="+", help="CORNER=HOPS_LOG")
    args = ap.parse_args(argv)
    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise HopTableError(f"--commit {args.commit!r} is no commit")
        runs = {}
        for item in args.runs:
            corner, sep, path = item.partition("=")
            if not sep or not corner or corner in runs:
                raise HopTableError(f"{item!r}: CORNER=HOPS_LOG due, each corner once")
            runs[corner] = read_run(path)
        put(table_text(runs, args.commit), args.file)
    except HopTableError as error:
        print(f"hop_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
